Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and
recomputing its budgets. The table keeps each fault that was shown with a failing case, what was
done about it, and the run that now covers it. Results are from the schematic, at the corners named,
by the runs given in the last column (``signoff sim signoff/burstpixelcolumn.toml BENCH --corner C``
unless stated).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - DR1
     - Before row 0 the OTA input and Cr keep whatever they held through sleep, so row 0 reads tens
       of millivolts off, moves the first valid sample past 5 us and spoils the FPN of its sample.
     - blocking
     - rz resets ota_in to vrdrl before every read of Cs. During the 20-cycle wait s1, s2, rz and
       (since the first wake run) cl are closed with no row selected. ota_in is 1.3 % of Cs.
     - wake and column benches run twice, with Cs, Cr and ota_in started at 0 V and at vdd.
       ``row0_error_mv`` 0.20 mV at tt, 0.11 mV at ss_cold, 0.39 mV at ff_hot against 2 mV, first valid sample 4.35 us at every corner (``make check``, commit a6f9abf). The first wake run read 2.5 to 2.7 mV, fixed by closing cl in the wait (design notes).
   * - DR2
     - The corrected swing was budgeted at 85 mV a decade; with the reset gate fixed the sense node
       moves by UT ln 10 a decade, and estimates at ss_cold fell to 0.22 to 0.28 V against 250 mV.
     - blocking
     - M1 long and narrow (2/10) so that 1 uA is in strong inversion, vrdrl at 2.2 V for a low
       on-resistance at the reference, k above 0.95 and ota_in under 2 % of Cs.
     - swing bench at ss_cold, run first: 173 mV at first, from a bench and row-table fault (design notes), then 402 mV at ss_cold, 448 mV at tt and 489 mV at ff_hot (``make check``, commit a6f9abf). The plan's levers were not needed.
   * - DR3
     - A 40-bit co-simulated output vector is misread above bit 31 by ngspice's Verilator shim.
     - blocking
     - RDR is gated per row in the 5 V domain, so the sequencer drives 26 outputs in one vector.
     - cosim_walk bench, every output walked high and low, two runs through alterparam:
       0 wrong bits, 26 outputs each seen high and low (``make check``, commit a6f9abf).
   * - DR4
     - A straight log line through the corrected output misses the transistors by 16 mV or more,
       since M1 leaves weak inversion near 1 uA.
     - serious
     - The model is to use the EKV source law with the reference's Iph Ron, fitted per corner.
     - model bench at every corner, fitted on sixteen photocurrents from 1 pA to 1 uA and checked in
       Icarus at 3 pA, 50 pA, 2 nA, 70 nA and 600 nA, each in three row positions:
       ``max_error_mv`` 5.32 (tt), 5.07 (ss_cold) and 4.13 (ff_hot) against 10 mV, and at most 6.8 mV
       at the fitted points (``make check``, commit 0c02f41). A straight log line was not tried.
   * - DR5
     - A kit photodiode junction on the sense node leaks about 24 pA at 85 C, so the 1 pA point
       would read as 25 pA.
     - serious
     - The photodiode is a bench current source with 35 fF. M1's source is the only diffusion on
       the sense node. The simulator's gmin is set to 1 fS, because its default of 1 pS adds 3 pA
       at the sense node.
     - column bench, a third run with row 0 dark: ``dark_step_mv`` 30.7 mV at ff_hot, 98.1 mV at tt, 94.3 mV at ss_cold, against 15 mV (``make check``, commit a6f9abf).
   * - DR6
     - A bias that just meets 95 % in 2 us still moves the sink current 3 % between row 0's two
       samples, and a slow supply ramp can leave the beta multiplier unstarted.
     - serious
     - 20-cycle wait. The bias settles within 0.5 % in about 0.3 us. Start-up latch sensed on the
       NMOS diode.
     - bias bench at every corner: start-up 0.18 to 0.21 us, sink step between row 0's samples below 1e-8 %, end of a 1 ms ramp within 0.001 % of the normal current (``make check``, commit a6f9abf).
   * - DR7
     - FPN reduction is a ratio of two 16-pixel deviations taken as the worst of six samples, so
       it misses 75 % in many seed sets with a large follower.
     - serious
     - M2 fixed at 0.42/0.5 and M1 at 20 um2. The 0.6 % stretch is reported, not promised.
     - ``make mc SEED=...`` with three further seeds at tt, outside CI: worst residual 0.383, 0.359 and 0.364 %, least reduction 87.8, 85.9 and 82.9 % for seeds 8, 9 and 10, every sample met (doc/budget.rst). Repeated on the extracted core and pixels at commit 4b1c18a: 0.375, 0.365 and 0.397 %, least reduction 89.6, 82.0 and 85.5 %.
   * - DR8
     - mc is 18 runs of three co-simulated transients, and a fault aimed at an FPN row would rerun
       all of them.
     - serious
     - mc transients end once row 15's window has closed. The planted fault aims at the OTA bench.
     - one whole ``make check`` on 8 cores: 10 min 55 s wall, 82 CPU minutes, fault phase included (doc/budget.rst).
   * - DR9
     - valid rose on the edge on which rr opened, so out still carried the switch's charge
       injection.
     - minor
     - rr now stays closed through the valid window and opens with the next row's cl and rz
       (cycle 8), after the first swing run showed a 165 mV shift from that injection.
     - column bench, ``valid_droop_mv`` between 20 ns after valid rises and 20 ns before it
       falls: at most 0.043 mV at ff_hot against 1 mV (``make check``, commit a6f9abf).
   * - SR1
     - A wake_req held high until busy falls would start a second burst at once, reading every
       pixel about 32 us after its last RDR pulse, when a 1 pA pixel is still about 90 mV from
       equilibrium. A request left high would keep the column awake for good.
     - serious
     - A burst starts only on a synchronised rising edge of wake_req, which must be seen low
       before the sequencer re-arms.
     - cosim_walk bench, second run with the request held high past the end of the burst:
       one burst, 0 wrong bits, in ``make check`` at commit a6f9abf. A scratch copy of the sequencer that starts on the level instead of the edge gave two bursts and 253 wrong bits in the same bench.

Review of the first build
-------------------------

The schematic column of the first build was read against the specification by one reviewer, who
looked for faults that no row would show, and the revised plan (out driver, valid timing, drawn
core) by a second. Each case below was found by reading. The runs in the last column are on the
drawn core and pixel from extraction, with the other blocks as schematics, in ``make check`` at
commit 4b1c18a unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - RR1
     - out was only the clamp capacitor's top plate, so a consumer's sampling capacitor switched
       onto it shared charge (about 60 mV for 50 fF from 0 V). A second OTA on the core's one
       ibias pin would have halved both amplifiers' current.
     - serious
     - A unity-gain out driver (the ota cell again) between the clamp node and out, with its own
       2 uA branch in the bias cell (iref_driver) and off with en. out floats in sleep. The
       driver's phase margin is judged by ota_phase_margin, with 0.5 pF and with no load.
     - swing bench, three runs: no load, 0.5 pF precharged to 0 V and to vdd, switched on at
       valid's rise. ``load_error_mv`` 0.010 mV at tt, 0.019 mV at ss_cold and 0.026 mV at ff_hot against 1 mV. Driver phase margin 81.1 to 95.1 deg over both loads, both input levels and every corner.
       Active current 70.4 uA at tt against 80 uA.
   * - RR2
     - valid fell on the edge on which cl closed and rr opened, so a consumer sampling on valid's
       fall caught out moving.
     - serious
     - valid falls at cycle 6 of the next row period, two cycles before cl closes, on an edge on
       which no other strobe switches. Row time and first valid sample are unchanged.
     - cosim_walk checks the new row table (``wrong_bits`` 0). column bench: ``valid_droop_mv``,
       now from 20 ns after valid rises to 10 ns after it falls, 0.15 (tt), 0.12 (ss_cold) and 0.18 (ff_hot) mV against 1 mV.
   * - RR3
     - Row 0 sat in the core beside nets that rows 1 to 15 lack, and rows 1 to 15 were schematics.
       At 1 pA a coupled kick stays for about 1 ms, so one such outlier adds about 0.5 % of swing
       to the residual FPN, and ``row0_error``, read at 1 nA, would miss it.
     - serious
     - Every row is the extracted pixel. The core is simulated from its flat extraction, so its
       wiring comes from the layout. Only vrst, vss, vdd, sel, rdr and col reach the pixel, and
       the extracted sense node of the core's pixel couples to none of the core's own nets.
     - wake bench with a third run at 1 pA: ``row0_error_mv`` 0.27 (tt), 0.68 (ss_cold) and 0.22 (ff_hot) at 1 pA, and at most 0.46 mV at 1 nA from either rail mV against 2 mV.
   * - RR4
     - The sense node keeps any coupling between sel's rise and s1. 0.1 fF from a 5 V step moves
       a 1 pA row by about 10 mV. It is the same in every pixel, so no FPN row sees it, but it
       bends the transfer that the model must fit.
     - serious
     - The sense node runs under the vrst line, next to the vss line, with M1's drain and the rdr
       line on the far side of M1 and sel and col at the other end of the cell.
     - Extracted wiring capacitance onto the sense node: 0.50 fF to vss, 0.21 fF to vrst,
       0.031 fF to vdd, 0.028 fF to the follower's source, 0.0034 fF to rdr, none to sel or col
       (``signoff run signoff/core.toml``, netlist of the core). Design notes, "Sense node
       couplings". The model bench reads each row's sense node before sel rises and at s1: a dim
       row loses about 6.3 mV at tt when sel rises, most of it through the follower's own
       gate capacitance, and the fit includes it (design notes, "Model fit at low photocurrent").
   * - RR5
     - The swing bench left cl open during the wait while the sequencer closes it. The OTA bench
       judged one input level with an ideal bias. The level table in the budget gave 163 mV of
       swing where the bench gave 402 mV.
     - minor
     - The swing bench now runs the co-simulated sequencer, so its strobes are the row table's.
       The OTA bench biases both amplifiers from the bias cell and judges the OTA at 0.8 and
       2.2 V and the driver at 1.15 and 2.35 V. The level table is regenerated from the swing
       bench, which prints every level.
     - ota bench: least phase margin 78.1 deg (the OTA at ff_hot, ota_in at 2.2 V). Level table in
       doc/budget.rst from the swing bench of the same run. Its column levels at ss_cold now give
       0.965 x 422 mV = 407 mV, as the swing row does. The old table gave 1.486 V for the column
       at the 1 pA signal sample, where the bench now reads 1.745 V. The old by-hand reading was
       not repeated.

Review of the specification as built
------------------------------------

The build in which every row of the specification was met at three corners was read against the
specification, and runs at the temperature ends with the opposite process found the first row off
at the hot end. A slow-hot corner, ss_hot (ss, 85 C, 4.5 V, 1.62 V, resistors and capacitors high),
was added to the locked corners and to ``signoff/core.toml``. Runs in the last column are from
``.ci/run`` on a clean clone of commit d7d9d9d (the extracted core and pixels, the other blocks as
schematics) unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - SB1
     - With 0.5 pF switched onto out at valid's rise from 0 V, out was 379 mV off its unloaded
       level 100 ns later and 28 mV off at 150 ns at ss_cold, and 1 pF needed 250 ns, while the
       datasheet let a consumer sample anywhere in the window.
     - serious
     - The out driver is a cell of its own (``cells/driver.sp``), a two-stage amplifier with a
       floating class-AB output stage and the Miller capacitance split between both output gates,
       drawn in the core. Its quiescent current is 19.4 uA at tt against 26.5 uA for the OTA copy.
     - swing bench, 0.5 pF and 1 pF from both rails: ``settle_ns`` 70.3 (tt), 91.6 (ss_cold), 63.7 (ff_hot) and 84.8 (ss_hot) ns against 150 ns
       (row ``out_settling``). ota bench: driver phase margin 71.9 (tt), 74.2 (ss_cold), 69.0 (ff_hot) and 72.4 (ss_hot) deg with 1 pF and no load at
       1.15 and 2.35 V (row ``driver_phase_margin``). Active current 64.5 uA at tt.
   * - SB2
     - The model bench's own ``.param vdd=5 vddl=1.8`` followed the corner's header, so ss_cold
       and ff_hot were fitted at 5.0 V and 1.8 V.
     - serious
     - The deck sets no corner parameter, and the bench fails if it sets one of the header's
       again. The bench prints the model's mean idd over the check burst beside the column's
       active current in the same burst.
     - tests/test_model.py assembles the deck with a 5.5 V header and reads vdd back from
       ngspice. model bench: ``active_mismatch_pct`` 0.05 % at most against 1 % (row
       ``model_current_match``), IACTIVE 64.5 (tt), 46.0 (ss_cold), 90.3 (ff_hot) and 59.1 (ss_hot) uA, each equal to the column's own to 0.1 uA.
   * - SB3
     - With the clock running in sleep the sequencer draws about 3.5 uA from vddl.
     - serious
     - Fixed. The sequencer gates its own clock with the kit's dlclkp_1 behind an or2b_1 that
       holds the gate's clock input high in sleep, and a flip-flop clocked by wake_req catches the
       request without the clock and is held clear while busy is high. The logic bench checks that
       the gated clock has no edge in sleep, that a request with the clock stopped is caught, and
       one burst per held request. Without the OR the gate alone drew 201.6 nA at ff_hot (design
       notes).
     - powerdown bench on the extracted macro with 0.2 ns clock edges: ``sleep_clock_vddl_na``
       30.4 and ``sleep_clock_current_na`` 33.3 nA at ff_hot against 200 nA (rows ``sleep_clock_vddl``
       and ``sleep_clock_current``, all four corners), 32.6 nA with 2 ns edges; clock stopped 32.4 nA
       (row ``power_down``). vddl from busy's rise to the end of row 1: macro bench 26.1 uA at tt.
   * - SB4
     - out's stated range, vrst and vrdrl tolerance, the model's out between windows and its
       ISLEEP and idd, and the sink's gate in power-down.
     - minor
     - Fixed, apart from the sink. The datasheet gives out's range from the swing bench, vrst and
       vrdrl at 4.5 V and 2.2 V with at most 1 kohm of source impedance, which every column bench
       now has. The model's out goes to vrdrl when cl closes and takes the row's level when rr
       closes, ISLEEP is the power-down state's current from a run that never wakes, and idd
       counts vddl (level shifters and sequencer), the sequencer's part from its netlist without
       wiring, about 11 uA below the extracted macro's at tt (``signoff/pending``). The sink keeps no gate pull-down: in
       power-down its enable switch opens the column line and its mirror gate falls with the
       bias's, which the datasheet states. Tolerances on vrst and vrdrl are not characterised.
     - model bench at four corners: ``max_error_mv`` 5.11 mV at most against 10 mV, shipped model
       4.89 mV at tt; datasheet.
   * - SB5
     - Row 0 read 3.1 to 3.8 mV off row 15 at ss_hot, so ``row0_error`` missed 2 mV and the first
       valid sample moved to 6.15 us (wake bench at ss_hot, commit ecbc42b).
     - serious
     - s2 tracks for 300 ns from cycle 9, the settling period primes Cs and Cr (flush, share,
       row 0 selected early), and the period after row 15 selects row 0 again, so row 15 sees the
       column step like the others (design notes).
     - wake bench at four corners: ``row0_error_mv`` 0.65 (tt), 0.28 (ss_cold), 0.51 (ff_hot) and 0.63 (ss_hot) against 2 mV, ``row0_offset_mv``
       at most 0.64 against 1 mV (row ``row0_offset``), first valid sample 4.35 us.

Review of the plan after the specification
------------------------------------------

The plan for the drawn column, the hard macro and the linear-logarithmic mode was read against the
built project. MR5 and MR7 belong to the build of repairs and are closed here. The other cases
belong to the builds that draw the column (MR9), assemble the hard macro (MR1, MR3, MR4, MR6, MR10)
and add the second mode (MR2, MR8). The macro's cases are closed below, and MR2 and MR8 stay open
until the second mode is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - MR5
     - The planted layout faults patched the one layout script that was to be split.
     - serious
     - layout/ holds one drawing file per cell (pixel, sampler, ota, clamp, driver), one module of
       helpers (draw.py) and the core's assembly (core.py). The split drew every cell
       identically (layer-by-layer XOR of all five cells against the old script: no difference).
       Both layout patches were re-cut. The bias fault still patches only the schematic, because
       the bias is not drawn yet.
     - faults of both configurations in the same run: ota_phase_margin caught (phase margin far below 55 deg at every corner),
       driver_enable_open caught by LVS of the core, bias_resistor_length caught by
       model_active_current (model.active_ua above 80 uA at tt).
   * - MR7
     - Every bench read monotonic or uniform photocurrents, so an error that depends on the
       neighbouring rows was never seen.
     - minor
     - A checkerboard read (1 pA and 1 uA in alternate rows) against uniform reads in the column
       bench. Its error comes from the column step coupling into Cr and from ota_in's short
       reset (design notes); both are inside the row, so neither was changed.
     - column bench: ``checker_error_mv`` 1.08 (tt), 0.62 (ss_cold), 0.76 (ff_hot) and 0.56 (ss_hot) against 2 mV (row ``checkerboard``).
   * - MR1
     - A LEF whose obstructions cover only the drawn shapes lets the chip route met5 over the MIM
       top plates. One met5 wire across Cs couples about 6 fF, 11 mV for a 1.8 V edge.
     - serious
     - Fixed. The LEF covers the whole outline with OBS on li1 and met1 to met5 apart from the
       pins at the edge, and the datasheet states the keep-out. No met5 shield is drawn. The run
       with a met5 line toggled over Cs was not made.
     - signoff's lef check in ``signoff run signoff/drawn.toml``: 3 of 3 items passed, macro included; ``scripts/write_lef.py``
       fails unless OBS covers the outline on every layer.
   * - MR3
     - A transistor-level burst of the macro with the routed sequencer was estimated at 15 to 30
       minutes single-threaded, 40 to 55 minutes of CI.
     - serious
     - Fixed. ``make macro_burst`` runs the whole burst outside CI. CI runs the same fixture to the
       end of row 1's valid window at tt, in ``signoff/drawn.toml``, which ``make check`` starts
       beside the other configuration.
     - macro bench: ``swing_mv`` 456.79 mV at least against 250 mV, ``first_valid_us`` 4.35 us against
       5 us; whole burst 124 CPU minutes at tt, outside CI (doc/budget.rst); ``.ci/run`` 34 min 18 s
       on 8 cores, about 110 to 135 minutes on 2, which is open (``signoff/pending``).
   * - MR4
     - The Liberty had only the logic pins and the model's ports were not the macro's.
     - serious
     - Fixed. Both Liberty files declare every LEF pin, analog pins with direction and
       capacitance and the supplies as pg_pins. The model's ports are exactly the macro's, with
       ``pd[16]`` as real photocurrents.
     - ``tests/test_pins.py``: GDS labels, LEF, both Liberty files and the model agree on 28 pins
       and their directions (passed in ``make test`` of the run named in the README).
   * - MR6
     - Each RDR edge moves about 51 fC on vrst, and through 100 kohm rows 1 to 15 read 4 to 5 mV
       off row 0 at 1 nA.
     - minor
     - Fixed. The datasheet allows at most 1 kohm on vrst and vrdrl, and every bench that reads
       the column (column, wake, mc, model, macro) feeds both through 1 kohm.
     - wake bench: ``row0_offset_mv`` 0.63 mV at most against 1 mV; mc bench: residual FPN 0.397 %
       at most. Through 1 kohm the open row with every pixel at 1 uA moved from 1.17 to 1.32 mV at
       ss_hot and from 0.66 to 1.29 mV at ss_cold, and row 0 against row 15 from 0.60 to 1.23 mV at
       ss_cold (limit 2 mV).
   * - MR10
     - Capacitance-only extraction with one ideal ground shows no substrate coupling, the LEF
       needs antenna data, and the flow's netlist must be built.
     - minor
     - Fixed. The datasheet says what the extraction shows, the LEF carries the gate area of
       clk, rst_n and wake_req, and ``make routed`` builds the netlist from the flow's results.
     - lef check as for MR1; ``build/sequencer_routed.sp`` is built in every ``.ci/run``.
   * - VW1
     - Fast Liberty view carried the slow corner's clk arcs and 1.60 V; both views counted the
       output load twice.
     - serious
     - Fixed: one timing-model run per corner, without the constraints' load.
     - views bench: arcs within 0.1 ps, headers right.
   * - MR2, MR8
     - See the plan's review.
     - serious and minor
     - Open, for the linear-logarithmic mode.
     - none yet

Review of the repairs as built
------------------------------

The build of repairs was read again before the column was drawn whole. The five cases below were
mended first, and the rest of the column was then drawn and every transistor row rerun on its
extraction. The covering runs are ``.ci/run`` (``make check``) on a clean clone of commit be4dc7c
unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - RB1
     - The shipped model's defaults and the datasheet's model table were older than the out driver,
       the primed first row and the supply fix (IACTIVE 70.40 uA against 64.5 uA), and only the
       copy that the bench refits every run was judged.
     - serious
     - The model bench writes each corner's fit, ``python3 benches/model.py collect``
       (``make model_fit``) gathers them into the generated ``model/burstpixelcolumn_fit.svh``, the
       model's defaults are its tt values and ``python3 benches/model.py table`` writes the
       datasheet's table from it. The bench also runs the shipped model, not refitted.
     - rows ``model_shipped`` and ``model_shipped_current`` at tt: 4.89 mV against 10 mV
       and 0.16 % against 1 % (the fit file of that commit came from a run before the benches' last change of starting levels;
       regenerated from this run, ``signoff sim`` of the model bench at tt reads 0.00 %). With the old defaults the same bench read 5.06 mV and
       8.8 % (``signoff sim`` at tt before commit 7c0c25d), so a stale file fails.
   * - RB2
     - No bench showed that its transient started from the DC solution; a failed operating point
       twice left the 1 pA sense nodes about 0.17 V low unnoticed.
     - serious
     - Every transient bench prints the largest movement of its slowest nodes before its first
       stimulus, with a row of our own at every corner (column, wake, mc, swing, model, powerdown,
       bias and, in the drawn configuration, column_swing, bias_alone, shifter, rdr_line). The
       cosim_walk bench already checks every output low from its first sample. The column benches
       now also start the clamp node, the OTA output and out at 0 V (design notes).
     - worst 0.0014 mV against 0.1 mV. A forced transient start read 3.44 mV
       (``tests/cases/column_transient_start.patch``, design notes). The rows caught two real
       failures while this build was made: the model bench at ss_cold and, in the first clean-clone
       run of commit 7c0c25d, two mismatch samples at ss_cold (0.99 mV, residual FPN 3.5 %) and the
       powerdown bench at ss_cold (0.61 mV).
   * - RB3
     - A clean-clone ``.ci/run`` took 33 min 22 s and 227 CPU minutes on 8 cores with 117 full-burst
       transients, too much for a 2-core machine once the column is extracted.
     - serious
     - ``.option klu`` in every transient deck (none in the noise bench). The column bench keeps
       its ramp read and the dark row. The wake bench reads 1 nA from vdd and 1 pA, 1 uA and the
       checkerboard from 0 V, so no burst is run twice. The model bench fits and checks on one
       burst. Samples and corners are unchanged.
     - 103 full-burst transients (25 us or more), 19 min 30 s and 137 CPU minutes on
       8 cores (``doc/budget.rst``).
   * - RB4
     - The datasheet did not state the clock rule in sleep, its plots, the noise estimate and the
       crossings predated the driver, power-down was given twice with two values, and the
       README's diagram called the out driver an OTA.
     - minor
     - Datasheet, README and budget from the run named above, plots redrawn from its folders, the
       clock rule and vddl's current with the clock running stated, power-down given once (18.4 nA),
       the diagram mended.
     - ``make crossings`` rerun (``doc/budget.rst``): ss_cold_5v5 fails to settle a 0.5 pF load
       from vdd and is listed. ``make noise`` now stops on the out driver's enable device, so the
       noise estimate stays the older one and is listed. Both are open in ``signoff/pending``.
   * - RB5
     - row0_offset was read at 1 nA and 1 pA only. At 1 uA row 0's Cr starts far from its
       reference level.
     - minor
     - The wake bench reads a uniform 1 uA image, and its row 0 against rows 1 to 14 is a row of
       its own (``row0_offset_bright``). out at sleep entry is stated from the column bench.
     - Open: ``row0_offset_bright`` reads 1.17 mV at ss_hot against 1 mV (0.70 at tt, 0.66 at ss_cold, 0.14 at ff_hot), and stands
       in ``signoff/pending``. The 1 nA and 1 pA rows stay met (0.67 mV at most). Three recorded
       attempts on the settling period (design notes) show that the level Cr carries into row 0
       sets it; the best gave 0.94 mV at tt and 0.30 mV at ss_hot and is not built whole yet.
   * - MR5 (bias)
     - The bias fault patched only the schematic, while the model bench would read the drawn bias.
     - serious
     - ``tests/faults/bias_resistor_length.patch`` halves Rset in ``cells/bias.sp`` and
       ``layout/bias.py`` alike, with ``make gds`` as its build step, and the column bench
       reads the column's extraction, which holds the drawn bias.
     - fault caught by the specification's ``active_current`` at tt (column.active_ua 118.9 uA
       against 80 uA, ``signoff sim`` of the column bench at tt on a patched copy).
   * - MR9
     - A row slice holds 14 devices and its switching wiring, and the sel route to row 15 was
       estimated at 60 to 70 fF against the flow's 20 fF output load.
     - minor
     - The row slices abut their pixels, so each sel input is a short met2 line from the column's
       left edge. The loads come from the drawing.
     - extraction of the column: 8.2 fF of wiring on each sel input, 5.5 fF on sel_h and 59 fF on
       the rdr strobe line, under the flow's 20 fF for the sequencer's outputs. The sequencer's
       own routes to the column belong to the hard macro.
