// Real-number model of the burst pixel column for chip-level simulation, with the macro's own pins. The
// sequencer inside is the RTL itself, so every strobe and valid window is cycle-exact. Each row's signal
// sample is the sense node given by the EKV source law of the reset transistor M1, its reference sample is
// vrdrl less the photocurrent times M1's on-resistance, and the readout chain scales their difference onto
// out. The parameters default to the model bench's fit at the typical corner, which burstpixelcolumn_fit.svh
// holds with the fits of the other corners; the bench refits them at each corner from the transistor column.
`timescale 1ns / 1ps
`include "burstpixelcolumn_fit.svh"

module burstpixelcolumn #(
    // sense node at the signal sample
    parameter real VP      = `BURSTPIXELCOLUMN_TT_VP,  // pinch-off voltage of M1 with its gate at vrst (V)
    parameter real N       = `BURSTPIXELCOLUMN_TT_N,   // slope factor of M1
    parameter real IS      = `BURSTPIXELCOLUMN_TT_IS,  // specific current of M1 (A)
    parameter real IDARK   = `BURSTPIXELCOLUMN_TT_IDARK, // sense-node leakage, and the bend of M1's slope at low current (A)
    parameter real TEMP_C  = `BURSTPIXELCOLUMN_TT_TEMP_C, // temperature of the fit (C)

    // sense node at the reference sample
    parameter real VREF    = `BURSTPIXELCOLUMN_TT_VREF, // offset from vrdrl with no photocurrent (V)
    parameter real RON     = `BURSTPIXELCOLUMN_TT_RON, // on-resistance of M1 with RDR low (ohm)

    // readout chain, corrected = GAIN (signal - reference) + VOFF
    parameter real GAIN    = `BURSTPIXELCOLUMN_TT_GAIN,
    parameter real VOFF    = `BURSTPIXELCOLUMN_TT_VOFF, // (V)

    // out before the first burst (V)
    parameter real VIDLE   = `BURSTPIXELCOLUMN_TT_VIDLE,

    // wake and supply, photocurrents excluded
    parameter real TBIAS   = `BURSTPIXELCOLUMN_TT_TBIAS, // en to a settled readout current (s)
    parameter real IACTIVE = `BURSTPIXELCOLUMN_TT_IACTIVE, // column, mean of vdd, vrst, vrdrh and vrdrl while en is high (A)
    parameter real IACTIVE_VDDL = `BURSTPIXELCOLUMN_TT_IACTIVE_VDDL, // column, mean vddl of its level shifters while en is high (A)
    parameter real ILOGIC_ACTIVE = `BURSTPIXELCOLUMN_TT_ILOGIC_ACTIVE, // sequencer, mean vddl while en is high (A)
    parameter real ILOGIC_SLEEP = `BURSTPIXELCOLUMN_TT_ILOGIC_SLEEP, // sequencer, vddl in sleep with the clock running (A)
    parameter real ISLEEP  = `BURSTPIXELCOLUMN_TT_ISLEEP // column in power-down, every supply (A)
) (
    inout  wire  vdd,
    inout  wire  vss,
    inout  wire  vddl,
    input  real  vrst,
    input  real  vrdrh,
    input  real  vrdrl,      // RDR low level and clamp reference (V)
    input  real  pd[16],     // current that each photodiode draws from its sense node (A)
    output real  out,
    input  logic clk,
    input  logic rst_n,
    input  logic wake_req,
    output logic valid,
    output logic busy
);

  localparam real Boltzmann = 1.380649e-23;
  localparam real Charge = 1.602176634e-19;
  localparam real ThermalVoltage = Boltzmann * (TEMP_C + 273.15) / Charge;

  // Pixel and chain laws
  function automatic real sense_signal(input real photocurrent);
    real root;
    root = $sqrt((photocurrent + IDARK) / IS);
    return VP - 2.0 * N * ThermalVoltage * $ln($exp(root) - 1.0);
  endfunction

  function automatic real sense_reference(input real photocurrent, input real low);
    return low + VREF - photocurrent * RON;
  endfunction

  // vrdrl - out, the column's corrected output
  function automatic real corrected(input real signal, input real reference);
    return GAIN * (signal - reference) + VOFF;
  endfunction

  // Sequencer
  logic        en, rdr, s1, s2, rs, rr, rz, cl;
  logic [15:0] sel;

  sequencer sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .wake_req(wake_req),
      .en      (en),
      .sel     (sel),
      .rdr     (rdr),
      .s1      (s1),
      .s2      (s2),
      .rs      (rs),
      .rr      (rr),
      .rz      (rz),
      .cl      (cl),
      .valid   (valid),
      .busy    (busy)
  );

  // Supply current
  // Benches read idd hierarchically. The fit holds vrst at 4.5 V and vrdrh at vdd, so the model does not
  // follow either level.
  real idd;

  assign idd = en ? IACTIVE + IACTIVE_VDDL + ILOGIC_ACTIVE : ISLEEP + ILOGIC_SLEEP;

  // Bias start-up
  // A row sampled before the readout current has settled reads wrong on the transistors, which
  // only happens with a clock well above 10 MHz. The model then reports it and outputs vrdrl.
  realtime en_rise;

  always @(posedge en) en_rise = $realtime;

  function automatic logic settled();
    return en && ($realtime - en_rise) >= TBIAS * 1.0e9;
  endfunction

  // Samples
  // The signal is taken as s1 opens and the reference as s2 opens, each with the photocurrent
  // of that moment. sel is still high when s2 opens.
  real    signal_sample, reference_sample, difference;
  logic   sampled_early;
  integer row;

  always @(negedge s1) begin
    sampled_early = !settled();
    signal_sample = sense_signal(pd[row_of(sel)]);
  end

  always @(negedge s2) begin
    if (sel != '0) begin
      row = row_of(sel);
      reference_sample = sense_reference(pd[row], vrdrl);
      difference = corrected(signal_sample, reference_sample);
      if (sampled_early) begin
        $warning("burstpixelcolumn: row %0d sampled %0.3f us after en, before the bias settled",
                 row, ($realtime - en_rise) * 1.0e-3);
        difference = 0.0;
      end
    end
  end

  // Output
  // out sits at vrdrl while the clamp is reset (cl, from the start of the settling period and from cycle 8
  // of each row period) and takes the row's difference when rr closes. After the last window it floats,
  // holding its level, through sleep.
  logic clamped = 1'b0;
  logic fresh = 1'b0;

  initial out = VIDLE;

  always @(posedge cl) begin
    clamped = 1'b1;
    fresh = 1'b0;
    out = vrdrl;
  end

  always @(vrdrl) if (clamped) out = vrdrl;

  always @(negedge en) clamped = 1'b0;

  always @(negedge s2) if (sel != '0) fresh = 1'b1;

  always @(posedge rr)
    if (fresh) begin
      clamped = 1'b0;
      fresh = 1'b0;
      out = vrdrl - difference;
    end

  function automatic integer row_of(input logic [15:0] select);
    for (int k = 0; k < 16; k++) if (select[k]) return k;
    return 0;
  endfunction

endmodule
