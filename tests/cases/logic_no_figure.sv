// Bench stand-in that stops before its figure line
module sequencer_tb;
  initial begin
    $display("mismatch at 3800 ns, burst cycle 20, got sel[0] 0, s1 1");
    $finish;
  end
endmodule
