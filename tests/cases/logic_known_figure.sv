// Bench stand-in that fails seven checks
module sequencer_tb;
  initial begin
    $display("mismatch at 3800 ns, burst cycle 20, got sel[0] 0, s1 1");
    $display("window 5 at 15150 ns reads 1.044646 V, row 5 at 1e-10 A gives 1.015000 V");
    $display("failures = 7");
    $finish;
  end
endmodule
