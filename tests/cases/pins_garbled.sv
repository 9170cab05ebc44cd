module tiny (
    inout  wire  vdd,
    inout  wire  vss,
    input  logic a,
    input  real  b[2,
    output real  y
;
endmodule
