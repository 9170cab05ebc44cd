// Burst sequencer of the pixel column. A rising edge of wake_req sets a request
// flop clocked by wake_req itself, whose output opens the clock gate and passes
// through a two-flop synchroniser to start one burst: 20 cycles of bias and OTA
// settling, in which the sample capacitors are brought to the levels that a
// previous row would have left, then one 18-cycle period per row and one more
// period that finishes row 15, after which every output returns to 0 and the
// gate stops the clock. busy holds the request flop clear, so a request that is
// still high at the end of a burst starts nothing until it has been low.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wake_req,
    output logic        en,
    output logic [15:0] sel,
    output logic        rdr,
    output logic        s1,
    output logic        s2,
    output logic        rs,
    output logic        rr,
    output logic        rz,
    output logic        cl,
    output logic        valid,
    output logic        busy
);

  localparam int unsigned SettleCycles = 20;
  localparam int unsigned RowCycles = 18;
  localparam int unsigned Rows = 16;

  // Cycle numbers within a row period
  // sel[row] rises at cycle 0 of its period. rr, valid and the burst's end
  // count in the following period. rr stays closed through the valid window
  // and opens with the next row's cl and rz, because a floating ota_in would
  // take the switch's charge injection into out. valid falls two cycles
  // before that, on an edge on which no other strobe switches, so a consumer
  // that samples on valid's fall sees a settled out.
  localparam int unsigned S1On = 4, S1Off = 7, RdrOn = 8, RzOff = 9;
  localparam int unsigned S2On = 9, RsOn = 10, S2Off = 12, RdrOff = 13, ClOff = 14, RsOff = 15;
  localparam int unsigned RrOn = 16, RrOff = 8, ValidOn = 3, ValidOff = 6;

  // The extra period ends one cycle after valid falls, so out is still driven
  // while the last sample is read. Row 0 is selected in it as if it were the
  // next row, because the column line's step onto the next row's level couples
  // into Cr while rr is closed, and row 15 must see that step like the others.
  localparam int unsigned LastCycle = ValidOff;

  // Cycles of the settling period
  // The reference follower settles slowly from below at the hot slow corner,
  // so row 0 must not start its samples from the empty capacitors. Cs is
  // emptied to the idle column line and Cr charged to vrdrl, rs and rr then
  // share them to about a reference level, and row 0 is selected early so
  // that Cs tracks its signal for longer than in a later row.
  localparam int unsigned FlushOff = 14, ShareOn = 15, ShareOff = 17;
  localparam int unsigned PrimeSelect = 17, PrimeTrack = 18;

  // Request flop
  // It is held clear in reset and through the burst, so only an edge that comes
  // after reset is released and outside a burst is a request.
  logic wake_clear_n, wake_caught;

  assign wake_clear_n = rst_n && !busy;

  always_ff @(posedge wake_req or negedge wake_clear_n) begin
    if (!wake_clear_n) wake_caught <= 1'b0;
    else wake_caught <= 1'b1;
  end

  // Clock gate
  // The enable rises asynchronously to clk when a request comes, so the gate's
  // latch can go metastable and pass a runt or late edge. In sleep every flop
  // except wake_meta already holds its next state, so such an edge can only move
  // the request into the synchroniser. Synthesis and the flow get the kit's
  // latch-based gate, and simulators the same latch and AND written out.
  //
  // In sleep the gate's own latch and clock inverter would still switch on every
  // edge of clk, about 170 nA at 10 MHz at the fast hot corner. An OR in front
  // holds the gate's clock input high while the enable is low, so that only one
  // input of the OR sees clk. The enable rises at any phase of clk, which can
  // only shorten a low phase of clk_held (the argument above covers it), and
  // falls on a gated edge while clk is high, where the OR's output is already
  // high. The gate's latch then keeps the enable it held, and clk_gated stays
  // high until the next request lets clk_held fall again.
  logic clock_enable;
  wire  clk_held, clk_gated;

  assign clock_enable = wake_caught || busy;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__or2b_1 clock_hold (
      .A  (clk),
      .B_N(clock_enable),
      .X  (clk_held)
  );

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk_held),
      .GATE(clock_enable),
      .GCLK(clk_gated)
  );
`else
  logic enable_latched;

  assign clk_held = clk || !clock_enable;

  always_latch if (!clk_held) enable_latched = clock_enable;

  assign clk_gated = clk_held && enable_latched;
`endif

  // Request synchroniser
  logic wake_meta, wake_sync;

  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= wake_caught;
      wake_sync <= wake_meta;
    end
  end

  // State and counters
  // busy doubles as the awake flag, and row reaches Rows in the extra period.
  logic       settling, settling_next;
  logic       awake_next;
  logic [4:0] cycle, cycle_next;
  logic [4:0] row, row_next;

  always_comb begin
    awake_next    = busy;
    settling_next = settling;
    cycle_next    = cycle + 5'd1;
    row_next      = row;

    if (!busy) begin
      cycle_next = '0;
      if (wake_sync) begin
        awake_next    = 1'b1;
        settling_next = 1'b1;
      end
    end else if (settling) begin
      if (cycle == 5'(SettleCycles - 1)) begin
        settling_next = 1'b0;
        cycle_next    = '0;
      end
    end else if (row == 5'(Rows) && cycle == 5'(LastCycle)) begin
      awake_next = 1'b0;
      cycle_next = '0;
      row_next   = '0;
    end else if (cycle == 5'(RowCycles - 1)) begin
      cycle_next = '0;
      row_next   = row + 5'd1;
    end
  end

  // Output decode of the next state
  // Decoding the next state into flops keeps every output glitch-free and
  // aligned with the state it belongs to.
  logic        reading, finishing, flushing, sharing, priming;
  logic        en_next, rdr_next, s1_next, s2_next, rs_next, rr_next;
  logic        rz_next, cl_next, valid_next;
  logic [15:0] sel_next;

  always_comb begin
    reading   = awake_next && !settling_next && row_next < 5'(Rows);
    finishing = awake_next && !settling_next && row_next != '0;
    flushing  = awake_next && settling_next && cycle_next < 5'(FlushOff);
    sharing   = awake_next && settling_next && cycle_next >= 5'(ShareOn) && cycle_next < 5'(ShareOff);
    priming   = awake_next && settling_next && cycle_next >= 5'(PrimeSelect);

    en_next    = awake_next;
    sel_next   = '0;
    if (reading && cycle_next < 5'(RdrOff))
      sel_next[row_next[3:0]] = 1'b1;
    if (priming || (finishing && !reading))
      sel_next[0] = 1'b1;
    s1_next    = flushing
               || (priming && cycle_next >= 5'(PrimeTrack))
               || (reading && row_next == '0 && cycle_next < 5'(S1Off))
               || (reading && cycle_next >= 5'(S1On) && cycle_next < 5'(S1Off));
    s2_next    = reading && cycle_next >= 5'(S2On) && cycle_next < 5'(S2Off);
    rz_next    = flushing
               || (reading && cycle_next >= 5'(RdrOn) && cycle_next < 5'(RzOff));
    rdr_next   = reading && cycle_next >= 5'(RdrOn) && cycle_next < 5'(RdrOff);
    cl_next    = (awake_next && settling_next)
               || (reading && cycle_next >= 5'(RdrOn) && cycle_next < 5'(ClOff));
    rs_next    = sharing
               || (reading && cycle_next >= 5'(RsOn) && cycle_next < 5'(RsOff));
    rr_next    = (awake_next && settling_next)
               || (reading && cycle_next >= 5'(RrOn))
               || (awake_next && !settling_next && cycle_next < 5'(RrOff));
    valid_next = finishing && cycle_next >= 5'(ValidOn) && cycle_next < 5'(ValidOff);
  end

  // Registers
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      settling <= 1'b0;
      cycle    <= '0;
      row      <= '0;
      busy     <= 1'b0;
      en       <= 1'b0;
      sel      <= '0;
      rdr      <= 1'b0;
      s1       <= 1'b0;
      s2       <= 1'b0;
      rs       <= 1'b0;
      rr       <= 1'b0;
      rz       <= 1'b0;
      cl       <= 1'b0;
      valid    <= 1'b0;
    end else begin
      settling <= settling_next;
      cycle    <= cycle_next;
      row      <= row_next;
      busy     <= awake_next;
      en       <= en_next;
      sel      <= sel_next;
      rdr      <= rdr_next;
      s1       <= s1_next;
      s2       <= s2_next;
      rs       <= rs_next;
      rr       <= rr_next;
      rz       <= rz_next;
      cl       <= cl_next;
      valid    <= valid_next;
    end
  end

endmodule
