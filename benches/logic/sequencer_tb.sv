`timescale 1ns / 1ps

// Sequencer strobes and corrected samples of the column model against the row table
module sequencer_tb;

  // Row table
  localparam int SettleCycles = 20;
  localparam int RowCycles = 18;
  localparam int Rows = 16;
  localparam int SelOn = 0, SelOff = 13;
  localparam int S1On = 4, S1Off = 7;
  localparam int RdrOn = 8, RdrOff = 13;
  localparam int RzOn = 8, RzOff = 9;
  localparam int ClOn = 8, ClOff = 14;
  localparam int S2On = 9, S2Off = 12;
  localparam int RsOn = 10, RsOff = 15;
  localparam int RrOn = 16, RrOff = 26;
  localparam int ValidOn = 21, ValidOff = 24;

  // Settling period: Cs and Cr flushed, then shared, then row 0 selected early with Cs tracking it
  localparam int FlushOff = 14, ShareOn = 15, ShareOff = 17, PrimeSelect = 17, PrimeTrack = 18;

  // en and busy fall one cycle after row 15's valid window closes, which also cuts its rr short.
  localparam int BurstCycles = SettleCycles + (Rows - 1) * RowCycles + ValidOff + 1;

  localparam real Tolerance = 1.0e-6;
  localparam int Outputs = 26;

  logic clk = 1'b0;
  logic rst_n;
  logic wake_req;
  real  iph[16];
  real  vrdrl;
  real  out;
  real  idd;
  logic valid;
  logic busy;

  int failures = 0;

  always #50 clk = ~clk;

  burstpixelcolumn dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .wake_req(wake_req),
      .iph     (iph),
      .vrdrl   (vrdrl),
      .out     (out),
      .valid   (valid),
      .busy    (busy),
      .idd     (idd)
  );

  // Sequencer outputs, en first and busy last
  logic [Outputs-1:0] actual;

  assign actual = {dut.sequencer.en, dut.sequencer.sel, dut.sequencer.rdr, dut.sequencer.s1,
                   dut.sequencer.s2, dut.sequencer.rs, dut.sequencer.rr, dut.sequencer.rz,
                   dut.sequencer.cl, dut.sequencer.valid, dut.sequencer.busy};

  function automatic string output_name(input int bit_index);
    string names[10] = '{"busy", "valid", "cl", "rz", "rr", "rs", "s2", "s1", "rdr", "en"};
    if (bit_index >= 9 && bit_index < 25) return $sformatf("sel[%0d]", bit_index - 9);
    return names[bit_index < 9 ? bit_index : 9];
  endfunction

  function automatic logic high_at(input int cycle, input int on, input int off);
    return cycle >= on && cycle < off;
  endfunction

  // Expected outputs at a cycle of the burst
  function automatic logic [Outputs-1:0] expected(input int cycle);
    logic [15:0] sel;
    logic rdr, s1, s2, rs, rr, rz, cl, valid;
    int c;

    sel = '0;
    {rdr, s1, s2, rs, rr, rz, cl, valid} = '0;
    if (cycle >= 0 && cycle < SettleCycles) begin
      {rr, cl} = '1;
      s1 = cycle < FlushOff || cycle >= PrimeTrack;
      rz = cycle < FlushOff;
      rs = high_at(cycle, ShareOn, ShareOff);
      sel[0] = cycle >= PrimeSelect;
    end

    for (int row = 0; row < Rows; row++) begin
      c = cycle - SettleCycles - row * RowCycles;
      sel[row] |= high_at(c, SelOn, SelOff);
      // the period after row 15 selects row 0 again until the burst ends
      if (row == 0) sel[row] |= high_at(c, Rows * RowCycles + SelOn, Rows * RowCycles + SelOff);
      s1    |= high_at(c, S1On, S1Off);
      // row 0 keeps the settling period's s1 and rr until its own strobes take over
      if (row == 0) begin
        s1 |= high_at(c, 0, S1On);
        rr |= high_at(c, 0, RrOff - RowCycles);
      end
      rdr   |= high_at(c, RdrOn, RdrOff);
      rz    |= high_at(c, RzOn, RzOff);
      cl    |= high_at(c, ClOn, ClOff);
      s2    |= high_at(c, S2On, S2Off);
      rs    |= high_at(c, RsOn, RsOff);
      rr    |= high_at(c, RrOn, RrOff);
      valid |= high_at(c, ValidOn, ValidOff);
    end

    return {1'b1, sel, rdr, s1, s2, rs, rr, rz, cl, valid, 1'b1};
  endfunction

  // Reference synchroniser and burst count
  // We keep this apart from the RTL on purpose. It has its own synchroniser and edge flop and counts
  // cycles from the start of the burst, and expected() decodes the count with the table's numbers.
  logic reference_meta, reference_sync, reference_seen;
  logic reference_awake;
  int   reference_cycle;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {reference_meta, reference_sync, reference_seen, reference_awake} = '0;
      reference_cycle = 0;
    end else begin
      if (reference_awake) begin
        reference_cycle++;
        if (reference_cycle == BurstCycles) reference_awake = 1'b0;
      end else if (reference_sync && !reference_seen) begin
        reference_awake = 1'b1;
        reference_cycle = 0;
      end
      reference_seen = reference_sync;
      reference_sync = reference_meta;
      reference_meta = wake_req;
    end
  end

  // Cycle-by-cycle comparison
  // Every wrong output bit at a falling clock edge counts as one failure.
  task automatic compare(input logic [Outputs-1:0] wanted, input string when);
    logic [Outputs-1:0] wrong;
    string names;

    wrong = actual ^ wanted;
    if (wrong === '0) return;
    names = "";
    for (int k = Outputs - 1; k >= 0; k--)
      if (wrong[k] !== 1'b0) begin
        names = {names, names == "" ? "" : ",", $sformatf(" %s %b", output_name(k), actual[k])};
        failures++;
      end
    $display("mismatch at %t, %s, got%s", $realtime, when, names);
  endtask

  always @(negedge clk)
    if (reference_awake)
      compare(expected(reference_cycle), $sformatf("burst cycle %0d", reference_cycle));
    else compare('0, "asleep");

  // Every output falls as soon as reset is asserted.
  always @(negedge rst_n) #1 compare('0, "1 ns after reset");

  // Corrected samples
  // The sample is taken on the last falling clock edge inside the window, half a cycle before
  // valid falls.
  int  window = 0;
  real sample;

  always @(posedge busy) window = 0;

  always @(negedge clk) if (valid === 1'b1) sample = vrdrl - out;

  always @(negedge valid) begin
    if (rst_n === 1'b1) begin
      if (window >= Rows) begin
        $display("extra valid window %0d at %t", window, $realtime);
        failures++;
      end else check_sample(window);
      window++;
    end
  end

  task automatic check_sample(input int row);
    real wanted;
    wanted = dut.corrected(dut.sense_signal(iph[row]), dut.sense_reference(iph[row], vrdrl));
    if (sample - wanted > Tolerance || wanted - sample > Tolerance) begin
      $display("window %0d at %t reads %.6f V, row %0d at %.3g A gives %.6f V", row, $realtime,
               sample, row, iph[row], wanted);
      failures++;
    end
  endtask

  // Burst count and length
  int bursts = 0;
  int busy_cycles;

  always @(posedge busy) begin
    bursts++;
    busy_cycles = 0;
  end

  always @(negedge clk) if (busy === 1'b1) busy_cycles++;

  always @(negedge busy) begin
    if (rst_n === 1'b1) begin
      if (busy_cycles != BurstCycles) begin
        $display("burst ending at %t lasted %0d cycles, not %0d", $realtime, busy_cycles, BurstCycles);
        failures++;
      end
      if (window != Rows) begin
        $display("burst ending at %t gave %0d valid windows, not %0d", $realtime, window, Rows);
        failures++;
      end
    end
  end

  task automatic expect_bursts(input int first, input int count, input string what);
    if (bursts - first != count) begin
      $display("%s gave %0d bursts, not %0d", what, bursts - first, count);
      failures++;
    end
  endtask

  // Stimulus, applied on falling clock edges
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // The request is held until busy has risen.
  task automatic request();
    wake_req = 1'b1;
    cycles(4);
    wake_req = 1'b0;
  endtask

  // Photocurrent of each row in 0.4-decade steps above 1 pA
  int steps[16];

  task automatic set_photocurrents();
    for (int row = 0; row < Rows; row++) iph[row] = 1.0e-12 * 10.0 ** (0.4 * steps[row]);
  endtask

  int first;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b0;
    wake_req = 1'b0;
    vrdrl = 2.2;
    steps = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};
    set_photocurrents();
    cycles(5);
    rst_n = 1'b1;
    cycles(10);

    // One burst from a wake edge
    first = bursts;
    request();
    cycles(BurstCycles + 20);
    expect_bursts(first, 1, "a single request");

    // A request held past the end of the burst, then a new edge
    steps = '{9, 2, 14, 5, 0, 11, 7, 15, 3, 12, 1, 8, 13, 4, 10, 6};
    set_photocurrents();
    first = bursts;
    wake_req = 1'b1;
    cycles(2 * BurstCycles);
    expect_bursts(first, 1, "a request held high");
    wake_req = 1'b0;
    cycles(5);
    request();
    cycles(BurstCycles + 20);
    expect_bursts(first, 2, "a held request and a new edge");

    // New edges in the settling period and in row 6
    first = bursts;
    request();
    cycles(8);
    request();
    cycles(SettleCycles + 6 * RowCycles);
    request();
    cycles(BurstCycles);
    expect_bursts(first, 1, "a burst with two more requests");

    // Reset in row 8, between clock edges, then a full burst
    steps = '{15, 14, 13, 12, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0};
    set_photocurrents();
    request();
    cycles(SettleCycles + 8 * RowCycles + 11);
    #20 rst_n = 1'b0;
    cycles(5);
    rst_n = 1'b1;
    cycles(5);
    first = bursts;
    request();
    cycles(BurstCycles + 20);
    expect_bursts(first, 1, "a request after reset");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
