// ctrl with one input and one output vector, for d_cosim in ngspice.

`timescale 1ns / 1ps

module ctrl_cosim (
    input  wire [3:0] pins_in,    // clk, rst_n, range_sel, chop_en
    output wire [2:0] pins_out    // hi_on, lo_off, chop
);

    // d_cosim hands the first bit of a vector to its most significant bit.
    ctrl core (
        .clk       (pins_in[3]),
        .rst_n     (pins_in[2]),
        .range_sel (pins_in[1]),
        .chop_en   (pins_in[0]),
        .hi_on     (pins_out[2]),
        .lo_off    (pins_out[1]),
        .chop      (pins_out[0])
    );

endmodule
