Budgets
=======

The plan's estimates are replaced here by simulated values. Unless a figure says otherwise it comes
from the extracted column, in ``.ci/run`` (``make check``) on a clean clone of commit be4dc7c with an
empty HOME.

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
     - 1.743
     - 1.282
   * - col at the reference sample
     - 0.965
     - 0.920
     - 0.907
     - 0.868
   * - out in the valid window
     - 1.285
     - 1.741
     - 1.369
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
against the 250 mV limit, and 487 mV at ss_hot. Single-bench runs of the swing bench on the
schematic, made after the out driver was added and before the core was drawn (``signoff sim
signoff/burstpixelcolumn.toml swing --corner C``), gave 468, 416 and 518 mV, so extraction costs about
2 to 3 %. The drawn column's own row, row 0 at 1 pA against row 1 at 1 uA through the whole
extracted column, reads 458, 408, 506 and 488 mV.

Currents
--------

Active current is the mean of vdd, vrdrh, vrdrl and vrst from en rising to en falling in the column
bench, less the photocurrents, which return through a separate source. It is 63.4 uA at tt,
45.6 uA at ss_cold, 88.7 uA at ff_hot and 58.9 uA at ss_hot, against 80 uA at tt (64.5 uA at tt
before the leaves were drawn). The
first build drew 43.0 uA at tt (about 25 uA for the OTA with its 2 uA reference, 8 uA for the
column sink, 4 uA for the rest of the bias and 6 uA for the level shifters and RDR drivers while
they switch). The out driver was first a second copy of the OTA (70.4 uA in all at tt). The
class-AB driver that replaced it draws 19.4 uA at tt with its 2 uA reference, against 26.5 uA for
the copy, of which 8.7 uA run in its output stage (``signoff sim signoff/burstpixelcolumn.toml
column --corner tt --schematic``, 63.3 uA in all). A switched load pulls both output gates through
the split Miller capacitance, and one output device then carries up to about 0.6 mA, so 1 pF from
either rail settles within 92 ns at the four corners (not at the crossing ss, -20 C, vdd 5.5 V,
vddl 1.62 V, which is open).

The OTA's rising slew into the 1.2 to 1.3 pF that it sees while cl is closed is 8 to 11 V/us, below
the plan's 15 V/us. Its largest step (about 1.2 V) still settles well within the 600 ns that cl is
closed, and the row figures above include it. The bias current follows the constant-gm law, so the
sink runs at 8.0 uA at tt, 6.1 uA at ss_cold, 11.2 uA at ff_hot and 8.1 uA at ss_hot (bias bench,
drawn bias and sink).

Power-down current at ff_hot, dark, with the clock stopped, on the extracted macro with the routed
sequencer's kit cells on transistors, is 32.4 nA against 200 nA (powerdown bench). The sequencer's
cells take 29.5 nA from vddl, the 5 V readout 2.7 nA from vdd, and vrdrh, vrdrl and vrst together
0.2 nA. With the clock running at 10 MHz in sleep all supplies draw 33.3 nA at ff_hot with 0.2 ns clock
edges and 32.6 nA with 2 ns edges (the same bench's second and third runs), because the OR in front of
the clock gate holds the gate's input in sleep. The first routed sequencer, with no clock gate, drew
3.39 uA from vddl at tt and 5.52 uA at ff_hot with the clock running (power-down bench on the
schematic column, commit be4dc7c).

During a burst the sequencer, with its wiring from the macro's extraction, and the level shifters
draw 26.1 uA from vddl at tt, the mean from busy's rise to the end of row 1's valid window (macro
bench), and 26.6 uA over the whole burst (``make macro_burst``, below). The sequencer's netlist without
wiring draws 13.3 uA in the model bench's logic run at tt, so about half of the burst current goes
into the routed wiring and the shifters' inputs. The 5 V supplies draw 63.3 uA at tt, so the macro's
whole active current comes to about 89.4 uA; the specification's 80 uA counts the 5 V supplies.

Mismatch
--------

Each sample is one column of sixteen pixels read at 1 pA, 1 nA and 1 uA. FPN is the sample
standard deviation over the sixteen pixels, divided by the mean swing of the same sample from 1 pA
to 1 uA. The table gives the worst of six samples for the configuration's own draw at every corner, from the
run named above, and for further draws at tt by ``signoff sim signoff/burstpixelcolumn.toml mc
--corner tt --seed N`` (what ``make mc SEED=N`` runs) outside CI on the clean clone of commit
4b1c18a, before the leaves were drawn, which were not repeated.

.. list-table::
   :header-rows: 1

   * - Draw
     - worst residual FPN (%)
     - least reduction (%)
   * - own draw, extracted column
     - 0.357 (tt), 0.395 (ss_cold), 0.317 (ff_hot), 0.326 (ss_hot)
     - 84.0 (tt), 84.2 (ss_cold), 84.1 (ff_hot), 83.9 (ss_hot)
   * - seed 8, commit 4b1c18a
     - 0.375
     - 89.6
   * - seed 9, commit 4b1c18a
     - 0.365
     - 82.0
   * - seed 10, commit 4b1c18a
     - 0.397
     - 85.5

The 0.6 % stretch row holds in every sample. The own draw's least reduction is 84 % on the whole
extracted column, against 86.9 to 88.8 % in the run of commit d7d9d9d, where the leaves outside the
core were schematics. Every sample's operating point converged, as its start row
shows (largest movement before the wake request at most 0.0014 mV).

Crossings
---------

The shortest bench of each block ran once, outside CI, at the crossings that the specification's
ranges allow, by ``make crossings`` at commit be4dc7c on the extracted column's cells. The swing bench
holds the pixel, the core, the level shifters, the RDR drivers, the sink and the bias with the
co-simulated sequencer.

.. list-table::
   :header-rows: 1

   * - Crossing
     - swing (mV)
     - load error (mV)
     - phase margin, worst (deg)
     - bias start-up (us)
     - sink (uA)
   * - ss, -20 C, vdd 5.5 V, vddl 1.62 V, RC high (ss_cold_5v5)
     - no figure
     - no figure
     - 76.0
     - 0.24
     - 6.73
   * - ff, 85 C, vdd 4.5 V, vddl 1.98 V, RC low (ff_hot_4v5)
     - 487
     - 0.008
     - 67.7
     - 0.25
     - 10.3
   * - ff, 85 C, 5.5 V, RC high (ff_rc_high)
     - 512
     - 0.008
     - 76.2
     - 0.27
     - 8.41
   * - ss, -20 C, 4.5 V, RC low (ss_rc_low)
     - 400
     - 0.011
     - 67.3
     - 0.23
     - 8.22

At ss_cold_5v5 the swing bench gives no figure. With 0.5 pF precharged to vdd (5.5 V) and switched
onto out at row 0's valid rise, out is still 134 mV off its unloaded level 280 ns later, where the
load error is read, so the class-AB driver does not pull that load down in time at the slow, cold
end with the highest supply. The crossing stands in ``signoff/pending`` until the driver is mended,
and every other row that these benches print is met at every crossing. The earlier crossings, with
an OTA copy as the out driver (clean clone of commit 4b1c18a), had held there at 413 mV.

CI cost
-------

CI is budgeted by its count of full-burst transients, every transient of 25 us or more in the run
folders, and by the transistor-level runs of the macro and its sequencer, which cost more than a
burst of the column. Every transient runs on KLU. One ``.ci/run`` on a clean clone of commit 2176226
with an empty HOME took 34 min 18 s of wall time on 8 cores and 231 CPU minutes (user and system
time of the whole run), with 97 full-burst transients (96 in the configurations' benches, one in
the bias fault's column bench).

``signoff run`` queues a configuration's runs in the order in which its rows first name their
benches, the specification's rows first, so a bench whose rows are the project's own starts only
after the mismatch set. The macro bench, the longest single run, therefore sits in
``signoff/drawn.toml`` with its rows first, and ``make check`` starts both configurations at once:
the macro ran from the second minute of ``signoff run`` to the 27th, beside the other benches. With
up to sixteen runs sharing eight cores the CPU time rises: the run of commit a12455f, one
configuration after the other, took 43 min 49 s and 216 CPU minutes for the same benches but the
views bench.

On 2 cores a run would take about 110 to 135 minutes (216 to 265 CPU minutes on two threads: commit 2176226 took 231 and
commit 09dc490, which changed only documents, 265 in its own run, 38 min 39 s),
against CI's 120. That is open. The mismatch set is the largest part and is cut neither in samples
nor in corners; its transients already end once row 15's valid window has closed.

The minutes below are the time from each run's first file to its last in its folder, summed over
the runs of a bench, with up to sixteen runs sharing eight cores. Each run is one ngspice thread
(the model bench runs two, the column's burst beside the sequencer alone), so they stand for CPU
minutes, inflated by the sharing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - mc (6 samples at 4 corners, three bursts each)
     - 24
     - 125.2
   * - model (4 corners: one burst of the column beside the routed sequencer alone for 6 us, two
       Icarus runs; wall time of the longer run)
     - 4
     - 39.3
   * - wake (4 corners, four bursts each)
     - 4
     - 29.4
   * - macro (``signoff/drawn.toml``, tt, extracted macro with its sequencer on transistors to the
       end of row 1, 7.6 us)
     - 1
     - 24.4
   * - powerdown (4 corners, extracted macro, clock stopped and running with 0.2 and 2 ns edges)
     - 4
     - 15.3
   * - column (4 corners, the ramp read and the dark row)
     - 4
     - 11.4
   * - swing, of the column and of the drawn core and column (``signoff/drawn.toml``)
     - 12
     - 12.2
   * - flow and chip_top (the sequencer and the small top through the stock flow)
     - 2
     - 2.7
   * - bias, ota, cosim_walk, logic, views, and the drawn cells' sink, shifter, rdr_line and bias_alone
     - 27
     - 0.5
   * - faults (bias resistor: column bench at tt; OTA phase margin; sequencer count; LVS fault)
     - 4 checks
     - 1.8 of wall time
   * - DRC, LVS and extraction of 13 cells with the macro, and the LEF check
     - 13 cells
     - about 1.2 of wall time

Building the co-simulation library, synthesising and routing the sequencer, drawing every cell,
writing the views and the own tests take about 3 minutes.

Macro
-----

The macro bench (``make macro``) simulates the whole extracted macro, the routed sequencer's kit
cells included, from reset through the wake and rows 0 and 1 to the end of row 1's valid window
(7.6 us), with gear integration at ``trtol=1`` (design notes): 24.4 minutes on one thread at tt in
the run above. At every corner, on commit febfbff before the OR was added in front of the clock
gate (``signoff sim`` of the macro bench at tt, ss_cold, ff_hot and ss_hot), it
read a swing of 456.7, 406.0, 504.3 and 486.8 mV and a first valid sample at 4.35 us, against the
drawn column's 458, 408, 506 and 488 mV with the co-simulated sequencer, in 22 to 24 minutes a
corner with four runs sharing the cores. ``make macro_burst`` runs the same fixture through the
whole burst (34 us), outside CI. At tt on commit f7e9d34 it read row 0 against row 1 at 456.8 mV,
the first valid sample at 4.35 us and rows 2 to 15 all in photocurrent order, and vddl drew 26.6 uA
from busy's rise to its fall. It took 124 CPU minutes (128 minutes of wall time) on one thread,
sharing the machine with a ``.ci/run`` of that commit for its first 70 minutes, against the review's
estimate of 15 to 30 minutes (MR3); its time-out in ``benches/macro_burst.toml`` is 180 minutes.

