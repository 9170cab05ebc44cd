`timescale 1ns / 1ps

// Unknown outputs of the column model through reset, its release and a reset during a burst
module reset_tb;

  // settling, rows 0 to 14, and row 15 up to the fall of busy
  localparam int BurstCycles = 20 + 15 * 18 + 25;

  logic clk = 1'b0;
  logic rst_n;
  logic wake_req;
  logic toggling = 1'b0;
  real  iph[16];
  real  vrdrl = 2.2;
  real  out;
  real  vrst = 4.5;
  real  vrdrh = 5.0;
  supply1 vdd, vddl;
  supply0 vss;
  logic valid;
  logic busy;

  int unknowns = 0;

  logic clock_runs = 1'b1;

  always #50 clk = clock_runs ? ~clk : 1'b0;

  // The toggle period is not a multiple of the clock's, so the request changes at many clock phases.
  always #37 if (toggling) wake_req = !wake_req;

  burstpixelcolumn dut (
      .vdd     (vdd),
      .vss     (vss),
      .vddl    (vddl),
      .vrst    (vrst),
      .vrdrh   (vrdrh),
      .vrdrl   (vrdrl),
      .pd      (iph),
      .out     (out),
      .clk     (clk),
      .rst_n   (rst_n),
      .wake_req(wake_req),
      .valid   (valid),
      .busy    (busy)
  );

  initial for (int row = 0; row < 16; row++) iph[row] = 1.0e-12 * 10.0 ** (0.4 * row);

  // Samples
  // Every output is read 1 ns after each clock edge and after each change of rst_n or wake_req.
  function automatic int unknown_bits(input logic [27:0] bits);
    int count = 0;
    for (int k = 0; k < $bits(bits); k++) if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample();
    int count;
    logic out_unknown;

    count = unknown_bits({dut.sequencer.en, dut.sequencer.sel, dut.sequencer.rdr, dut.sequencer.s1,
                          dut.sequencer.s2, dut.sequencer.rs, dut.sequencer.rr, dut.sequencer.rz,
                          dut.sequencer.cl, dut.sequencer.valid, dut.sequencer.busy, valid, busy});
    // NaN and infinity are the only values for which out - out is not 0.
    out_unknown = out - out != 0.0;
    if (count > 0 || out_unknown) begin
      $display("unknown at %t: %0d output bits, out %g", $realtime, count, out);
      unknowns += count + out_unknown;
    end
  endtask

  always @(clk) #1 sample();

  always @(rst_n) #1 sample();

  always @(wake_req) #1 sample();

  // Stimulus
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset from time 0 with the request unknown, then low
    rst_n = 1'b0;
    wake_req = 1'bx;
    cycles(4);
    wake_req = 1'b0;
    cycles(2);
    #30 rst_n = 1'b1;
    cycles(5);
    wake_req = 1'b1;
    cycles(4);
    wake_req = 1'b0;
    cycles(BurstCycles + 10);

    // Request high through reset and its release
    #20 rst_n = 1'b0;
    wake_req = 1'b1;
    cycles(5);
    rst_n = 1'b1;
    cycles(BurstCycles + 10);
    wake_req = 1'b0;
    cycles(5);

    // Request toggling through reset and its release
    rst_n = 1'b0;
    toggling = 1'b1;
    cycles(5);
    #10 rst_n = 1'b1;
    cycles(20);
    toggling = 1'b0;
    wake_req = 1'b0;
    cycles(BurstCycles + 10);

    // Reset in row 5, held with the request toggling, then a full burst
    wake_req = 1'b1;
    cycles(4);
    wake_req = 1'b0;
    cycles(20 + 5 * 18 + 9);
    #30 rst_n = 1'b0;
    toggling = 1'b1;
    cycles(6);
    toggling = 1'b0;
    wake_req = 1'b0;
    rst_n = 1'b1;
    cycles(5);
    wake_req = 1'b1;
    cycles(4);
    wake_req = 1'b0;
    cycles(BurstCycles + 10);

    // Reset asserted and released with the clock stopped, a request before it restarts
    clock_runs = 1'b0;
    #200 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #130 wake_req = 1'b1;
    #40 wake_req = 1'b0;
    #300 clock_runs = 1'b1;
    cycles(BurstCycles + 10);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
