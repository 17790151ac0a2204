`timescale 1ns / 1ps

module wake_sequence_tb;

    logic clk = 1'b0;
    logic pd;
    logic ph1, ph2, clear, hold, ready;

    sequencer sequencer (.clk, .pd, .ph1, .ph2, .clear, .hold, .ready);

    real pd_fall_ns, stop_ns;
    string table_path;
    integer file;

    // PD rises from unknown at time zero, as it does with the supplies, and the registers start
    // unknown; clock and PD fall then follow the whole-circuit benches (first rising edge at 1 us)
    initial begin
        pd = 1'b1;
        if (!$value$plusargs("pd_fall_ns=%f", pd_fall_ns) || !$value$plusargs("stop_ns=%f", stop_ns) ||
            !$value$plusargs("table=%s", table_path))
            $fatal(1, "wake_sequence_tb: needs +pd_fall_ns +stop_ns +table");
        file = $fopen(table_path, "w");
        if (file == 0) $fatal(1, "wake_sequence_tb: cannot write %s", table_path);
        $fdisplay(file, "time clk pd clear ph1 hold ph2 ready");
        fork
            #(pd_fall_ns) pd = 1'b0;
            begin
                #1000.0;
                forever begin
                    clk = 1'b1;
                    #2500.0;
                    clk = 1'b0;
                    #2500.0;
                end
            end
            begin
                #(stop_ns);
                $fclose(file);
                $finish;
            end
        join
    end

    // one line at time zero and after every change, with x and z written as they are
    initial begin
        #0.001;
        forever begin
            $fdisplay(file, "%.6e %b %b %b %b %b %b %b", $realtime * 1e-9, clk, pd, clear, ph1, hold, ph2, ready);
            @(clk or pd or clear or ph1 or hold or ph2 or ready);
            #0.001;
        end
    end

endmodule
