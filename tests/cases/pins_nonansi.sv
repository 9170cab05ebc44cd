module tiny (vdd, vss, a, b, y);
  inout vdd, vss;
  input a;
  input [1:0] b;
  output y;
endmodule
