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

    // each phase is the AND of a rising-edge and a falling-edge register, which never change
    // together, so it cannot glitch; period[1] alone separates the two phases from any state
    assign ph1 = active && !period[1] && ph1_late;
    assign ph2 = active &&  period[1] && ph2_late;

endmodule
