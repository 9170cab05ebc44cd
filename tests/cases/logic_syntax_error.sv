// Bench stand-in that does not compile
module sequencer_tb;
  initial $display("failures = 0")
endmodule
