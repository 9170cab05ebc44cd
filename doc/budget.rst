Budgets
=======

The plan's estimates are replaced here by simulated values. Unless a figure says otherwise it comes
from the drawn core and pixels from extraction, with the column sink, the bias, the level shifters
and the RDR drivers as schematics, in ``.ci/run`` (``make check``) on a clean clone of commit
4b1c18a. The run of commit 0c02f41 repeated every figure of this page to the precision given.

Levels and swing
----------------

The swing bench reads one pixel at 1 pA (row 0, the core's own pixel) and one at 1 uA (row 1)
through the sink, sampler, OTA, clamp and out driver, strobed by the co-simulated sequencer, and
prints the levels of each row's sense node (SN) and of the column line just before rdr rises (the
signal sample) and just before it falls (the reference sample), and out in the valid window.

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt, 1 pA
     - tt, 1 uA
     - ss_cold, 1 pA
     - ss_cold, 1 uA
   * - SN at the signal sample
     - 3.291
     - 2.679
     - 3.191
     - 2.646
   * - SN at the reference sample
     - 2.200
     - 2.146
     - 2.200
     - 2.154
   * - col at the signal sample
     - 1.891
     - 1.371
     - 1.745
     - 1.284
   * - col at the reference sample
     - 0.966
     - 0.920
     - 0.909
     - 0.870
   * - out in the valid window
     - 1.285
     - 1.741
     - 1.370
     - 1.776

vrdrl is 2.2 V. It lies 0.45 V below the sense node at 1 uA at ss_cold, where the plan asked for at
least 0.25 V, and it keeps the column line at the reference at 0.87 V or more at ss_cold, against the
sink's 0.5 V limit. M1 (2/10) is in strong inversion at 1 uA, which adds swing, and its on-resistance
at the reference takes back about 50 mV at 1 uA (the sense node sits 46 mV below vrdrl at ss_cold).
The difference of the two column samples changes by 474 mV from 1 pA to 1 uA at tt and out by
455 mV, so the chain gain from the column line to vrdrl - out is 0.96 (0.96 at ss_cold too). It is
the charge sharing of Cs and Cr with ota_in times the clamp's k, which is near 0.98 now that the out
driver isolates the clamp node from the load on out. Each row's own level differs from this gain by
a few millivolts of switch injection, which is the same in every row.

The corrected swing from 1 pA to 1 uA is 455 mV at tt, 407 mV at ss_cold and 504 mV at ff_hot,
against the 250 mV limit. Single-bench runs of the swing bench on the schematic, made after the out
driver was added and before the core was drawn (``signoff sim signoff/burstpixelcolumn.toml swing
--corner C``), gave 468, 416 and 518 mV, so extraction costs about 2 to 3 %.

Currents
--------

Active current is the mean of vdd, vrdrh, vrdrl and vrst from en rising to en falling in the column
bench, less the photocurrents, which return through a separate source. It is 64.5 uA at tt,
46.0 uA at ss_cold, 90.3 uA at ff_hot and 59.1 uA at ss_hot, against 80 uA at tt. The
first build drew 43.0 uA at tt (about 25 uA for the OTA with its 2 uA reference, 8 uA for the
column sink, 4 uA for the rest of the bias and 6 uA for the level shifters and RDR drivers while
they switch). The out driver was first a second copy of the OTA (70.4 uA in all at tt). The
class-AB driver that replaced it draws 19.4 uA at tt with its 2 uA reference, against 26.5 uA for
the copy, of which 8.7 uA run in its output stage (``signoff sim signoff/burstpixelcolumn.toml
column --corner tt --schematic``, 63.3 uA in all). A switched load pulls both output gates through
the split Miller capacitance, and one output device then carries up to about 0.6 mA, so 1 pF from
either rail settles within 92 ns.

The OTA's rising slew into the 1.2 to 1.3 pF that it sees while cl is closed is 8 to 11 V/us, below
the plan's 15 V/us. Its largest step (about 1.2 V) still settles well within the 600 ns that cl is
closed, and the row figures above include it. The bias current follows the constant-gm law, so the
sink runs at 8.0 uA at tt, 6.1 uA at ss_cold and 11.3 uA at ff_hot (bias bench).

Power-down current at ff_hot, dark, with the clock stopped and the sequencer as synthesised kit
cells on transistors, is 16.8 nA against 200 nA (powerdown bench). The sequencer's 132 cells take
14.6 nA from vddl, the 5 V readout 2.1 nA from vdd, and vrdrh, vrdrl and vrst together less than
0.1 nA.

Mismatch
--------

Each sample is one column of sixteen pixels read at 1 pA, 1 nA and 1 uA. FPN is the sample
standard deviation over the sixteen pixels, divided by the mean swing of the same sample from 1 pA
to 1 uA. The table gives the worst of six samples for the configuration's own draw, which
``make check`` runs at every corner, and for further draws at tt by ``signoff sim
signoff/burstpixelcolumn.toml mc --corner tt --seed N`` (what ``make mc SEED=N`` runs) outside CI,
all on the clean clone of commit 4b1c18a.

.. list-table::
   :header-rows: 1

   * - Draw
     - worst residual FPN (%)
     - least reduction (%)
   * - own draw
     - 0.330 (tt), 0.366 (ss_cold), 0.298 (ff_hot)
     - 86.2 (tt), 86.1 (ss_cold), 85.9 (ff_hot)
   * - seed 8
     - 0.375
     - 89.6
   * - seed 9
     - 0.365
     - 82.0
   * - seed 10
     - 0.397
     - 85.5

The 0.6 % stretch row holds in every sample of these runs. With the same seeds, the schematic of the
first build gave a worst residual of 0.32 to 0.40 % and a least reduction of 80.7 to 87.8 %.

Crossings
---------

The shortest bench of each block ran once, outside CI, at the crossings that the specification's
ranges allow, by ``make crossings`` on a clean clone of commit 4b1c18a. The swing bench holds the
pixel, sampler, OTA, clamp, out driver, level shifters, RDR drivers, sink and bias with the
co-simulated sequencer, so it shows every shifter flipping too.

.. list-table::
   :header-rows: 1

   * - Crossing
     - swing (mV)
     - load error (mV)
     - phase margin, worst (deg)
     - bias start-up (us)
     - sink (uA)
   * - ss, -20 C, vdd 5.5 V, vddl 1.62 V, RC high (ss_cold_5v5)
     - 413
     - 0.009
     - 79.6
     - 0.21
     - 6.65
   * - ff, 85 C, vdd 4.5 V, vddl 1.98 V, RC low (ff_hot_4v5)
     - 489
     - 0.020
     - 78.3
     - 0.22
     - 10.4
   * - ff, 85 C, 5.5 V, RC high (ff_rc_high)
     - 514
     - 0.018
     - 79.6
     - 0.23
     - 8.50
   * - ss, -20 C, 4.5 V, RC low (ss_rc_low)
     - 400
     - 0.003
     - 78.9
     - 0.20
     - 8.13

Every row that these benches print (swing, load_error, ota_phase_margin, bias_start_up, sink_step
and slow_ramp) is met at every crossing, so no case was added. ``make crossings`` on the clean clone
of commit 0c02f41, whose bias bench also dips vdd to 1 V for 1 us, gave the same figures and a dip
recovery of 0.16 to 0.18 us (dip_restart, at most 2 us). The lowest swing, 400 mV, is at
ss_rc_low, 7 mV below ss_cold.

CI cost
-------

One ``.ci/run`` on a clean clone of commit d7d9d9d, with four corners, the class-AB driver and the
checkerboard reads, took 22 min 6 s of wall time on 8 cores and 150 CPU minutes (the run at commit
081d406 before it took 21 min 4 s and 143 CPU minutes). The column bench now runs six transients,
the three new ones ending once row 15's window has closed and the dark run after row 0's, and took
5.9 min a run at tt; the mc bench runs 24 samples. On 2 cores the same run would take about 75
minutes. The table below is from the earlier three-corner run and was not remeasured bench by bench.

One ``.ci/run`` (``make check``) on a clean clone of commit 0c02f41 with an empty HOME and the
locked files beside it took 18 min 15 s of wall time on 8 cores and 112.5 CPU minutes, and gave the
same transistor figures as the earlier run of commit 4b1c18a (12 min 34 s, 92.5 CPU minutes), to the
precision given here. The run of commit 6f14d10, which changed the noise bench and the documents
only, took 18 min 13 s and 112.6 CPU minutes with the same figures. Building the co-simulation library, synthesising the sequencer, drawing the
core and the own tests take well under a minute of it, and ``signoff run signoff/core.toml`` (DRC,
LVS, extraction, the core's swing row at three corners and its layout fault) about 30 s. The minutes
a run below are the time from each run's deck to its last file in that run's folder, with eight runs
sharing the cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - minutes a run, about
     - CPU minutes
   * - mc (6 samples at 3 corners, three transients each)
     - 18
     - 4.0
     - 72
   * - column (3 corners, three transients each)
     - 3
     - 3.8
     - 11
   * - wake (3 corners, three transients each)
     - 3
     - 4.0
     - 12
   * - model (3 corners, two transients of the column and one Icarus run each)
     - 3
     - 2.9
     - 9
   * - swing (3 corners, three transients each)
     - 3
     - 0.3
     - 1
   * - powerdown (ff_hot)
     - 1
     - 0.5
     - 0.5
   * - flow (sequencer through OpenROAD-flow-scripts on 2 cores)
     - 1
     - 1.5
     - 3
   * - bias, ota, cosim_walk, logic (3 corners each, cosim_walk and logic at tt)
     - 8
     - under 0.1
     - 0.3
   * - faults (bias_resistor_length.patch: model bench at tt; ota_phase_margin.patch with the OTA
       redrawn: OTA bench at 3 corners; sequencer_settle_count.patch: logic bench)
     - 5
     - up to 3
     - 3.5
   * - core.toml (swing at 3 corners, DRC, LVS, extraction, driver_enable_open.patch)
     - 3
     - 0.3
     - 1.5

The mc bench is still about two thirds of the cost. The model, flow and logic benches and the two
new faults added about 6 minutes of wall time, mainly the model bench at three corners and its
fault at tt, which rerun the whole column. CI stays under its 30-minute aim on 8 cores. On 2 cores
the same runs would take about an hour, so mc transients, which already end once row 15's window
has closed, are the first place to shorten if needed, never its samples. The noise bench (``make
noise``, about 10 s a corner) has no row and runs outside CI.
