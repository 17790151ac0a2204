`timescale 1ns / 1ps

module reset_bench;

    localparam real HALF = 2500.0;
    localparam real PERIOD = 2 * HALF;
    localparam real FRAME = 4 * PERIOD;
    localparam real STEP = 100.0;

    logic clk = 1'b0;
    logic pd;
    logic ph1, ph2, clear, hold, ready;
    wire [4:0] outputs = {ph1, ph2, clear, hold, ready};

    sequencer sequencer (.*);

    always #(HALF) clk = ~clk;

    // unknown outputs
    // $isunknown is given one vector, because Icarus 13 flags a known concatenation of three
    // or more signals as unknown
    int unknowns = 0;
    int samples = 0;
    bit counting = 1'b0;

    task automatic sample();
        samples++;
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 10)
                $display("unknown at %.3f us: ph1 ph2 clear hold ready = %b", $realtime / 1000.0, outputs);
        end
    endtask

    initial @(clk) counting = 1'b1;

    always #(STEP) if (counting) sample();
    always @(clk) if (counting) #1ps sample();

    // states visited after PD falls
    bit [3:0] seen_sync, seen_period;
    bit [3:0] seen_frames;
    bit [1:0] seen_active, seen_ready, seen_clear, seen_hold;

    always @(clk) if (counting && !pd) begin
        #1ps;
        seen_sync[sequencer.sync] = 1'b1;
        seen_period[sequencer.period] = 1'b1;
        seen_frames[sequencer.frames] = 1'b1;
        seen_active[sequencer.active] = 1'b1;
        seen_ready[ready] = 1'b1;
        seen_clear[clear] = 1'b1;
        seen_hold[hold] = 1'b1;
    end

    initial begin
        #(100 * FRAME);
        $fatal(1, "time-out: PH1 stopped rising");
    end

    // stimulus
    // PD rises out of the unknown state of a supply ramp before the first clock edge, as the
    // power-on reset drives it. An RTL flip-flop resets only on an edge of PD or of its own
    // clock, so a PD that is high from time zero would leave HOLD unknown until the first
    // falling edge.
    initial begin
        pd = 1'bx;
        #(HALF / 2) pd = 1'b1;
        #(3 * PERIOD + HALF / 3) pd = 1'b0;
        #(6 * FRAME);

        // PD in every half-period of the frame, each time off the clock edges
        for (int half = 0; half < 8; half++) begin
            @(posedge ph1);
            #(half * HALF + HALF / 4) pd = 1'b1;
            #(PERIOD + HALF / 3) pd = 1'b0;
            #(4 * FRAME);
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);

        if (seen_sync != 4'b1011 || seen_period != 4'b1111 || seen_frames != 4'b0111
                || seen_active != 2'b11 || seen_ready != 2'b11 || seen_clear != 2'b11
                || seen_hold != 2'b11)
            $fatal(1, "states not reached: sync %b period %b frames %b active %b ready %b clear %b hold %b",
                   seen_sync, seen_period, seen_frames, seen_active, seen_ready, seen_clear, seen_hold);
        if (samples == 0)
            $fatal(1, "no samples taken");

        $finish;
    end

endmodule
