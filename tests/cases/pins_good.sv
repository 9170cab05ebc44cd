// a model with the tiny macro's ports
`timescale 1ns / 1ps

module other (input logic q);
endmodule

module tiny #(
    parameter real GAIN = 2.0,  // (V/V)
    parameter int  DEPTH = (4 + 4) / 2
) (
    inout  wire  vdd,
    inout  wire  vss,
    input  logic a,       // [not a dimension]
    input  real  b[2],    /* , fake, */
    output real  y
);
  assign y = GAIN * b[0];
endmodule
