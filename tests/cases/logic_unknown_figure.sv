// Bench stand-in whose count is unknown
module sequencer_tb;
  integer failures;
  initial begin
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
