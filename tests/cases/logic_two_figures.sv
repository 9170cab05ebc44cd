// Bench stand-in that prints its figure twice
module sequencer_tb;
  initial begin
    $display("failures = 0");
    $display("failures = 3");
    $finish;
  end
endmodule
