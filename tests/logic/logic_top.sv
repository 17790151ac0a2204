`timescale 1ns / 1ps

module logic_top (
    input logic clk,
    input logic pd
);

    logic ph1, ph2, clear, hold, ready;

    sequencer sequencer (.*);

    narcaz_model model (.ph1, .ph2, .clear, .hold, .pd);

endmodule
