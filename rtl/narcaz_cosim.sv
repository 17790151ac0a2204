`timescale 1ns / 1ps

// one input and one output vector, because the co-simulation maps ports by position
module narcaz_cosim (
    input  logic [1:0] digital_in,
    output logic [4:0] digital_out
);

    sequencer sequencer (
        .clk  (digital_in[0]),
        .pd   (digital_in[1]),
        .ph1  (digital_out[0]),
        .ph2  (digital_out[1]),
        .clear(digital_out[2]),
        .hold (digital_out[3]),
        .ready(digital_out[4])
    );

endmodule
