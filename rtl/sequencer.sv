`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic ph1,
    output logic ph2,
    output logic clear,
    output logic hold,
    output logic ready
);

    logic [1:0] sync;
    logic [1:0] period;
    logic [1:0] frames;
    logic       active;
    logic       ph1_late;
    logic       ph2_late;

    wire run = sync[1];
    wire wrap = run && (period == 2'd3);

    // reset release
    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    // frame counter, rising edge
    // period starts at 2 so that the bias gets two clock periods before the first frame
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            period <= 2'd2;
            active <= 1'b0;
            clear  <= 1'b1;
            frames <= 2'd0;
            ready  <= 1'b0;
        end else if (run) begin
            period <= period + 2'd1;
            if (wrap) begin
                active <= 1'b1;
                clear  <= 1'b0;
                if (active && frames != 2'd2) frames <= frames + 2'd1;
                if (active && frames == 2'd1) ready <= 1'b1;
            end
        end

    // phase ends, falling edge
    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            ph1_late <= 1'b0;
            ph2_late <= 1'b0;
            hold     <= 1'b1;
        end else begin
            ph1_late <= (period == 2'd3) || (period == 2'd0);
            ph2_late <= (period == 2'd1) || (period == 2'd2);
            if (active && period == 2'd1) hold <= 1'b0;
        end

    // each phase is decoded from rising-edge and falling-edge registers, which never change
    // together, and the two end registers always load opposite values, so a phase cannot glitch
    // period[1] keeps the phases apart. With both end registers set (PD low at power-up, or an
    // upset) it would end one phase and start the other on the same rising edge, an overlap of a
    // gate delay in silicon, so each phase also needs the other's end register low. The two are
    // never set together in a normal frame.
    assign ph1 = active && !period[1] && ph1_late && !ph2_late;
    assign ph2 = active &&  period[1] && ph2_late && !ph1_late;

endmodule
