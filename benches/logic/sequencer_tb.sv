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
  real  vrst = 4.5;
  real  vrdrh = 5.0;
  supply1 vdd, vddl;
  supply0 vss;
  logic valid;
  logic busy;

  int failures = 0;

  // The clock can be stopped at either level and restarts on the same 50 ns grid.
  logic clock_runs = 1'b1;
  logic clock_stop_level = 1'b0;

  always #50 clk = clock_runs ? ~clk : clock_stop_level;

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

  // Reference request, synchroniser and burst count
  // We keep this apart from the RTL on purpose. It catches a rising edge of the request outside a
  // burst and after reset, passes it through its own synchroniser and counts cycles from the start
  // of the burst, and expected() decodes the count with the table's numbers.
  logic reference_caught = 1'b0;
  logic reference_meta, reference_sync;
  logic reference_awake;
  int   reference_cycle;

  always @(posedge wake_req) if (rst_n === 1'b1 && !reference_awake) reference_caught = 1'b1;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {reference_caught, reference_meta, reference_sync, reference_awake} = '0;
      reference_cycle = 0;
    end else begin
      if (reference_awake) begin
        reference_cycle++;
        if (reference_cycle == BurstCycles) reference_awake = 1'b0;
      end else if (reference_sync) begin
        reference_awake = 1'b1;
        reference_cycle = 0;
        reference_caught = 1'b0;
      end
      reference_sync = reference_meta;
      reference_meta = reference_caught;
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

  // With the clock stopped there are no clock edges to compare on, so every output is read each 10 ns.
  always #10 if (!clock_runs && !reference_awake) compare('0, "clock stopped");

  // Gated clock
  // An edge is allowed only in a burst or with a request caught. The permission is taken at the
  // falling edge before, so that it does not race the reference at the rising edge. A reset that
  // clears busy while clk is low raises the gated clock at once, which every flop, held in reset,
  // ignores, so an edge while rst_n is low is allowed.
  logic clock_allowed = 1'b0;
  logic forcing_edges = 1'b0;

  always @(negedge clk or posedge reference_caught or negedge rst_n)
    clock_allowed = rst_n === 1'b1 && (reference_awake || reference_caught);

  always @(posedge dut.sequencer.clk_gated)
    if (!clock_allowed && !forcing_edges && rst_n !== 1'b0) begin
      $display("gated clock edge in sleep at %t", $realtime);
      failures++;
    end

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

  // Requests with the clock stopped
  // A pulse shorter than a cycle comes and goes while clk is stopped, and the burst must start on
  // the third rising edge after the clock restarts, as the reference has it.
  task automatic stopped_request(input logic level);
    clock_stop_level = level;
    clock_runs = 1'b0;
    #430;
    wake_req = 1'b1;
    #30;
    wake_req = 1'b0;
    #410;
    clock_runs = 1'b1;
    cycles(BurstCycles + 20);
  endtask

  // Extra edges on the gated clock in sleep
  // Short pulses forced onto the gated clock stand for a runt from the gate's latch. The gated
  // clock rests low or high in sleep, so each pulse is forced low and then high, which gives one
  // rising edge from either level. With no request caught they must leave every output at 0 and
  // start nothing.
  task automatic forced_edges();
    forcing_edges = 1'b1;
    repeat (3) begin
      #14;
      force dut.sequencer.clk_gated = 1'b0;
      #3;
      force dut.sequencer.clk_gated = 1'b1;
      #3;
      release dut.sequencer.clk_gated;
      #1;
      compare('0, "after a forced gated-clock edge");
    end
    forcing_edges = 1'b0;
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

    // Requests with the clock stopped low and high
    first = bursts;
    stopped_request(1'b0);
    stopped_request(1'b1);
    expect_bursts(first, 2, "two requests with the clock stopped");

    // A request raised in row 14 and held past the end of the burst
    first = bursts;
    request();
    cycles(SettleCycles + 14 * RowCycles);
    wake_req = 1'b1;
    cycles(3 * RowCycles + 20);
    wake_req = 1'b0;
    cycles(20);
    expect_bursts(first, 1, "a request raised in the burst and held past its end");

    // Forced gated-clock edges in sleep, with the clock running and stopped
    first = bursts;
    cycles(5);
    forced_edges();
    cycles(5);
    clock_runs = 1'b0;
    #200;
    forced_edges();
    #200;
    clock_runs = 1'b1;
    cycles(30);
    expect_bursts(first, 0, "forced gated-clock edges in sleep");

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
