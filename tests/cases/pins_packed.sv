module tiny (inout vdd, vss, input wire [1:0] b, input a, output var real y);
endmodule
