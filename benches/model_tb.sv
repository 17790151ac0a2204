`timescale 1ns / 1ps

module model_tb;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic ph1, ph2, clear, hold, ready;

    sequencer sequencer (.clk, .pd, .ph1, .ph2, .clear, .hold, .ready);
    narcaz_model model (.ph1, .ph2, .clear, .hold, .pd);

    real clock_ns, pd_fall_ns, stop_ns, sample_ns, supply;
    string table_path;
    integer file;

    initial begin
        if (!$value$plusargs("clock_ns=%f", clock_ns) || !$value$plusargs("pd_fall_ns=%f", pd_fall_ns) ||
            !$value$plusargs("stop_ns=%f", stop_ns) || !$value$plusargs("sample_ns=%f", sample_ns) ||
            !$value$plusargs("supply=%f", supply) || !$value$plusargs("table=%s", table_path))
            $fatal(1, "model_tb: needs +clock_ns +pd_fall_ns +stop_ns +sample_ns +supply +table");
        file = $fopen(table_path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", table_path);
        $fdisplay(file, "time error ready supply ph1 ph2 clear vcn vcnr vcm vcmr");
        fork
            #(pd_fall_ns) pd = 1'b0;
            // first rising edge at 1 us, as in the transistor benches
            begin
                #1000.0;
                forever begin
                    clk = 1'b1;
                    #(clock_ns / 2);
                    clk = 1'b0;
                    #(clock_ns / 2);
                end
            end
            forever begin
                $fdisplay(file, "%.9e %.9e %.6e %.6e %.6e %.6e %.6e %.9e %.9e %.9e %.9e", $realtime * 1e-9, model.error_v,
                          ready * supply, supply, ph1 * supply, ph2 * supply, clear * supply,
                          model.vcn, model.vcnr, model.vcm, model.vcmr);
                #(sample_ns);
            end
            begin
                #(stop_ns);
                $fclose(file);
                $finish;
            end
        join
    end

endmodule
