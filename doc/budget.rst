Budgets
=======

The plan's estimates are replaced here by simulated values, all from the schematic.

Levels and swing
----------------

The levels below were taken at the sample instants of the swing bench, which reads one pixel at
1 pA and one at 1 uA through the sink, sampler, OTA and clamp with bench strobes. They come from a
by-hand ngspice run of the deck that ``signoff sim signoff/burstpixelcolumn.toml swing --corner C``
wrote, with measures of the sense node, the column line and out added to it.

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt, 1 pA
     - tt, 1 uA
     - ss_cold, 1 pA
     - ss_cold, 1 uA
   * - SN at the signal sample
     - 3.290
     - 2.679
     - 3.190
     - 2.646
   * - SN at the reference sample
     - 2.200
     - 2.146
     - 2.200
     - 2.154
   * - col at the signal sample
     - 1.669
     - 1.371
     - 1.486
     - 1.284
   * - col at the reference sample
     - 0.962
     - 0.921
     - 0.903
     - 0.873
   * - out in the valid window
     - 1.313
     - 1.761
     - 1.394
     - 1.795

vrdrl is 2.2 V. It lies 0.45 V below the sense node at 1 uA at ss_cold, where the plan asked for at
least 0.25 V, and it keeps the column line at the reference at 0.87 V or more at ss_cold, against the
sink's 0.5 V limit. M1 (2/10) is in strong inversion at 1 uA, which adds swing, and its on-resistance
at the reference takes back about 50 mV at 1 uA (the sense node sits 46 mV below vrdrl at ss_cold).
The chain gain from the column line to vrdrl - out is 0.94 to 0.95. It is the charge sharing of
Cs and Cr with ota_in (1.3 % of Cs) times the clamp's k. The clamp capacitor is 24 x 24 um (1.17 pF
at the typical corner) rather than 1 pF, because with 1 pF and 50 fF on out k falls to 0.943 at the
low-capacitance corner.

The corrected swing from 1 pA to 1 uA is 448 mV at tt, 402 mV at ss_cold and 489 mV at ff_hot (swing bench in ``make check`` on a clean clone of commit a6f9abf), against the 250 mV limit.

Currents
--------

Active current is the mean of vdd, vrdrh, vrdrl and vrst from en rising to en falling in the column
bench, less the photocurrents, which return through a separate source. In ``make check`` at commit a6f9abf it is 43.0 uA at tt, 31.2 uA at ss_cold and 58.2 uA at ff_hot, against 80 uA at tt. At tt it
splits into about 25 uA for the OTA (including its 2 uA reference), 8 uA for the column sink, 4 uA
for the rest of the bias, and about 6 uA for the level shifters and RDR drivers while they switch.
The OTA's rising slew into the 1.2 to 1.3 pF that it sees while cl is closed is 8 to 11 V/us, below
the plan's 15 V/us. Its largest step (about 1.2 V) still settles well within the 600 ns that cl is
closed, and the row figures above include it.
The bias current follows the constant-gm law, so the sink runs at 6.1 uA at ss_cold and 11.3 uA at
ff_hot (bias bench).

Power-down current at ff_hot, dark, with the clock stopped and the sequencer as synthesised kit
cells on transistors, is 16.2 nA against 200 nA (powerdown bench in ``make check`` at commit a6f9abf). The sequencer's 132 cells take 14.2 nA from vddl, the 5 V readout 2.0 nA from vdd, and vrdrh, vrdrl and vrst together less than 0.1 nA.

Mismatch
--------

Each sample is one column of sixteen pixels read at 1 pA, 1 nA and 1 uA. FPN is the sample
standard deviation over the sixteen pixels, divided by the mean swing of the same sample from 1 pA
to 1 uA. The table gives the worst of six samples at tt for the configuration's own draw, which
``make check`` runs at every corner, and for further draws by ``make mc SEED=N`` outside CI.

.. list-table::
   :header-rows: 1

   * - Draw
     - worst residual FPN (%)
     - least reduction (%)
     - run
   * - own draw
     - 0.360 (tt), 0.402 (ss_cold), 0.322 (ff_hot)
     - 80.7 (tt), 80.9 (ss_cold), 81.0 (ff_hot)
     - ``make check`` at commit a6f9abf
   * - 7
     - 0.331
     - 89.3
     - ``make mc SEED=7``
   * - 8
     - 0.383
     - 87.8
     - ``make mc SEED=8``
   * - 9
     - 0.359
     - 85.9
     - ``make mc SEED=9``
   * - 10
     - 0.364
     - 82.9
     - ``make mc SEED=10``

The 0.6 % stretch row holds in every sample of these runs. The seeded draws ran on the circuits and
benches of commit a6f9abf.

CI cost
-------

One ``make check`` on a clean clone with an empty HOME took 10 min 55 s of wall time on 8 cores
and 82 CPU minutes (commit a6f9abf). The same run at commit 06a4658, beside a copy of the locked
files so that the lock check ran too, took 10 min 51 s, and at commit cb464db 10 min 13 s. Building the co-simulation library, synthesising the sequencer
and the own tests take well under a minute of it. The runs of ``signoff run`` are these. The
minutes a run are estimates: column and wake from single-bench ``signoff sim`` runs at tt (3.2 and
about 1.5 minutes on one thread), mc as the remainder of the 82 CPU minutes shared over its 18 runs,
and the short benches from their logs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes a run, about
     - CPU minutes
   * - mc (6 samples at 3 corners, three transients each)
     - 18
     - 3.5
     - 63
   * - column (3 corners, three transients each)
     - 3
     - 3.2
     - 10
   * - wake (3 corners, two transients each)
     - 3
     - 1.6
     - 5
   * - powerdown (ff_hot)
     - 1
     - 1
     - 1
   * - swing, bias, ota, cosim_walk (3 corners each, cosim_walk at tt)
     - 10
     - under 0.1
     - 0.5
   * - fault phase (ota_phase_margin.patch, the OTA bench at 3 corners)
     - 3
     - under 0.1
     - 0.1

The mc bench is three quarters of the cost. CI stays well under its 30-minute aim on 8 cores. On 2
cores the same runs would take about 45 minutes, so mc transients, which already end once row 15's
window has closed, are the first place to shorten if needed, never its samples.
