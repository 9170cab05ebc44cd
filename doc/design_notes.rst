Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench
and corner of the run that showed them, on the schematic unless the entry names the drawn core.
The drawn configuration that older entries call ``signoff/core.toml`` is ``signoff/drawn.toml`` now.

Swing bench at ss_cold read 173 mV
----------------------------------

The first swing run at ss_cold (``signoff sim signoff/burstpixelcolumn.toml swing --corner ss_cold``)
printed ``corrected_swing_mv = 173.4`` against the 250 mV limit, although the held samples on Cs and
Cr differed by 0.809 V at 1 pA and 0.426 V at 1 uA, which is about 0.36 V of swing after the chain
gain.

Two causes were found in the waveforms. The bench released en at 6.5 us, before row 1's valid window
closed, so the 1 uA reading was taken with the OTA off. The second cause was in the row table. RR
opened two cycles before valid and left ota_in floating on about 13 fF. With ota_in near 0.8 V the
PMOS halves of RR and of its dummy are off, and the half-size NMOS dummy, turning on as rr_b rises,
drew about 1.7 fC from ota_in. out dropped by 165 mV before valid rose, and the drop depends on the
reference level.

The bench now holds en to the end of the last window. RR now stays closed through the valid window and
opens at cycle 8 of the next row period, together with cl and rz, so ota_in is driven by Cr (1 pF)
whenever out is read. The same run then gave 366 mV at ss_cold, 414 mV at tt and 461 mV at ff_hot,
before the gmin change below, which raised them to 402, 448 and 489 mV.

Row 0 read 2.5 mV off the other rows
------------------------------------

The first wake run at tt (``signoff sim signoff/burstpixelcolumn.toml wake --corner tt``) printed
``row0_error_mv`` of 2.48 mV (capacitors started at 0 V) and 2.72 mV (started at vdd) against the
2 mV budget, so the first valid sample within 2 mV of row 15 was row 1's, at 6.15 us.

The clamp output floats in power-down and had drifted to 4.43 V when the burst began. At cycle 8 of
row 0, cl closed and pulled out to vcl, which kicked the OTA output by 2.2 V through Cc. The OTA was
still slewing back when rz opened at cycle 9, and its input capacitance pulled the floating ota_in
190 mV above vrdrl. RS then shared 1.3 % of that error onto Cs. Later rows see only the step from
the previous reading to vcl, about 0.7 V, and a proportionally smaller error.

cl is now also closed during the 20-cycle wait, together with s1, s2 and rz, so out starts every
burst at vcl. The same bench then gave 0.20 mV for both starting levels and a first valid sample
4.35 us after the request.

The 1 pA row was reading about 4 pA
-----------------------------------

In a by-hand operating point of one pixel at tt the sense node moved only 7.8 mV between 0 and 1 pA.
ngspice puts its gmin (1 pS by default) across every junction, and at 3.3 V on the sense node that
is 3.3 pA, three times the 1 pA test point. The configuration now sets ``gmin=1e-15`` for every
simulation. The sense node then moves 124 mV between 0 and 1 pA at tt and 39 mV at ff_hot, where
the kit's own junction leakage (about 0.4 pA) takes over, and the column bench's dark row reads
30.7 mV above the 1 pA row at ff_hot.

OTA loop gain and current
-------------------------

With the NMOS mirror and output devices at L = 0.5 um the OTA's loop gain was 54 dB (49 dB at
ff_hot). They are now 1 um long, for 85 to 90 dB. With the bias PMOS at L = 2 um channel-length
modulation raised the supply current to 32 uA at ff_hot. L = 3 um brings it to 25.7 uA.

The first version of the OTA bench printed 320.8 deg for the planted fault, because that loop's
phase rises from DC and was unwrapped upwards. The bench now folds the margin into -180 to 180 deg.
Two candidate faults were too weak to plant: a shorted nulling resistor left 64 deg, and a tenth of
the Miller capacitor 52.7 deg at ff_hot only. The planted slip returns the nulling resistor to the
mirror's diode node instead, which gives about -39 deg at every corner.

Bias start-up
-------------

Sensing the start-up on the PMOS side fired too early during a 1 us supply ramp at ss_cold, because
the PMOS gate lags vdd by about a threshold, and the core then crept up from leakage for over 6 us.
The latch is now set by an NMOS copy of the core's NMOS diode. With a 0.42/8 pull-up the latch
settled with the kick half on and the sink at 48 uA, so the sense device is now 40/1 against a
stack of two 0.42/20 PMOS, setting the latch at about 0.3 uA, 2.1 times below the least working
current. On a fast ramp at ss_cold the latch powered up set through the gate coupling of its long
PMOS. The stack's gates now go to vss through a small switch, a MOS capacitor slows ``start`` and its
pull-up is a weaker three-device stack.

The bias bench first showed the sink current flipping by 2.5 % on every time step with all nodes
settled, which was trapezoidal ringing on the en nodes. The bench now uses Gear integration.

Level shifter at the slow crossing
----------------------------------

With 1 um pull-downs the shifter did not flip at ss, -20 C and vddl = 1.62 V against vdd = 5.5 V.
2 um pull-downs with 0.42/2 cross-coupled PMOS flip there in at most 4.6 ns.

Gate-level sequencer and a coarse time step
-------------------------------------------

A transistor-level run of the synthesised sequencer with a running clock and ngspice's default time
step control took 400 ps steps across the 2 ns clock edges, and the cycle counter jumped from 3 to 0.
The same netlist is correct with ``.option trtol=1``, with a 2 ns step or with 0.2 ns edges, so this
is a numerical error. The powerdown bench stops the clock and is not affected. Any deck that clocks
the gate netlist must limit its step.

Synthesis steps in the wrong order
----------------------------------

Yosys's ``check -assert`` first flagged every sequencer output as undriven, because the Liberty file
was read after the design. ``read_liberty -lib`` now comes first. ``insbuf`` placed before
``opt_clean -purge`` inserted 51 buffers. Placed after it, only the merged en and busy net gets one.

Bias bench printed extra figures
--------------------------------

The first bias bench took its values with ``.meas``, whose result lines signoff also reads as
``name = number`` figures. The bench now takes sample means over short windows with ``let`` and
prints only its figures.

A row lost in one mismatch run
------------------------------

``make check`` on a clean clone of commit 5041e9d failed: in the tt sample 5 run of the mc bench,
row 4 at 1 uA held 0 V on Cs, so that sample printed a residual FPN of 23 % and a reduction of
59 %. The same deck, run again four times by hand, and the same sample in the two earlier
``make check`` runs, read the row correctly.

The row's select never rose. ngspice's d_cosim keeps its last outputs in event memory that it
allocates without initialising, and the Verilator shim that vlnggen compiles reports an output bit
only when it differs from the shim's own record, which starts at 0. Where the new memory happened to
hold a ONE, the first rising edge of that bit matched it and was never sent. Whether it does depends
on the heap's history, which changes with file paths and the environment. The shim also frees its
VerilatedContext as soon as its setup returns.

The Makefile now builds the co-simulation library from a copy of ngspice's shim in build/shim,
patched so that it keeps its context and reports every output once at the start of each run. That
first report writes the event memory. tests/test_cosim_memory.py runs the cosim_walk deck with
every byte that realloc adds filled with ONE. With the shim as ngspice installs it, this gives 1894
wrong bits and no burst. With the patched copy it gives 0 wrong bits and one burst.

Load error read at the consumer's own switch
--------------------------------------------

The first swing run with a switched sampling load (``signoff sim signoff/burstpixelcolumn.toml
swing --corner tt``) printed ``load_error_mv = 16.6``. The waveforms showed out settled within
0.02 mV of the unloaded run 150 ns after valid rose, and the difference came from the instant of the
reading. It was taken at valid's falling crossing, where the bench's own sampling switch opens and
kicks out by its channel charge, loaded or not. A consumer holds what its capacitor had just before
its switch opened, so the figure is now read 20 ns before valid falls, like the corrected level.
The same run then gave 0.015 mV.

Probes into the drawn core
--------------------------

The first column and wake runs on extraction stopped at ngspice's ``.ic`` line. The decks named
``xcol.xcore.xsampler.cs``, and the core's extraction is flat, so the node is
``xcol.xcore.xsampler_cs``. signoff renames such references only where the listed cell is
instantiated at the top level of the deck, and the core sat inside the ``column`` subcircuit. The
column netlist (cells/column.sp) is now included at the top level of the testbenches instead of
being a subcircuit, and the decks name ``xcore.xsampler.cs``, which signoff renames for the
extraction.

Core supplies shorted in LVS
----------------------------

The first LVS of the core reported vdd and vss shorted. The met3 line that brings vss under the
pixel crossed the top of the vdd track in the left channel. vss now runs above the end of the vdd
track.

Layout rules met while drawing
------------------------------

A few kit rules decided the drawing. Implant boxes of neighbouring devices less than 0.63 um apart
fail the nsdm and psdm spacing rules, so the sampler's switch rows carry one implant box each. via2
must stay 0.1 um clear of capm and unrelated met3 1.34 um clear of it, so every MIM bottom plate is
contacted beyond its capacitor. A source or drain li strip ends 0.06 um from its gate strap, so an
li wire that leaves it past the strap must step out to keep the li spacing.

The OTA's input pair, mirror and output device are drawn as fingers (two, two and eight). The
schematic now gives the same nf, because the models treat two fingers of 1.5 um differently from one
device of 3 um (25 mV on the tail node at tt).

MIM capacitance counted twice by extraction
-------------------------------------------

Magic's SKY130 tech file keeps the MIM layers out of the plane order, so the capacitor plate does
not shield and met4 over met3 inside capm is extracted as wiring capacitance (about 84 aF/um2) on
top of the MIM device. Every extracted netlist therefore holds about 40 fF more on each of Cs and
Cr (4.5 %), 47 fF across Cc and 13 fF across the OTA's Cm. The excess is alike on Cs and Cr and
raises Cc's share of the clamp node, so it moves the swing by well under 1 % and the FPN not at all.
It is left as extracted.

Sense node couplings
--------------------

The sense node of the drawn pixel is M1's source, the follower's gate, an li run under the vrst
line and the met1 pad where the photodiode connects. Its extracted wiring capacitance, the same in
the pixel alone and in the core (``signoff run signoff/core.toml``):

.. list-table::
   :header-rows: 1

   * - Net
     - Coupling to the sense node (fF)
   * - vss
     - 0.50
   * - vrst
     - 0.21
   * - vdd
     - 0.031
   * - follower source
     - 0.028
   * - rdr
     - 0.0034
   * - sel, col and every other net of the core
     - none

Most of the coupling to vrst is the gate strap's own overlap with M1's source strip. rdr, the only
net on this list that steps while the node holds its level, moves a 1 pA row by well under 1 mV.

Supply dip during a burst
-------------------------

The bias start-up latch is cleared only while en is low, so a supply dip during a burst that stops
the core but leaves the latch set would not be restarted until the next burst. We dropped vdd to
levels between 0 and 4 V in 100 ns, held it for 1 us and brought it back in 100 ns, with en following
vdd (by-hand ngspice runs of the bias bench's circuit at tt, ss_cold and ff_hot). The sink current was
back within 5 % of its normal value at most 0.19 us after vdd returned, at every depth and corner.
Holds of up to 10 ms and return ramps of up to 100 us recovered as well. The core comes back without
the kick, because the NMOS gates keep their charge through the dip (vn is still about 0.53 V after
1 us at 0 V), and because below the PMOS threshold the core pulls vp to ground, so the PMOS mirror is
fully on when vdd returns. Only dips under about 0.5 V let the latch clear. The bias bench now dips
vdd to 1 V, where the core current falls far below the sense threshold while the latch stays set,
and the row dip_restart holds the recovery to 2 us.

The stopped state itself is still stable. With vn forced to 0 V at full supply and the latch set,
the core did not start within 2 ms at tt and ss_cold, and took 504 us at ff_hot. A disturbance that
empties vn during a burst, rather than a supply dip, would therefore not be repaired until the next
burst. No such disturbance is known, and the start-up was left as it is.

Model fit at low photocurrent
-----------------------------

The first fit of the model (``signoff sim signoff/burstpixelcolumn.toml model --corner tt``) met its
row with 5.3 mV, but gave a dark current of 0.41 pA at 25 C, far above the junction leakage of the
sense node there. Two effects in the fit data bend the low end of the curve. Each row's sense node
is pulled down by about 6.3 mV at tt when its sel rises (from the node's level before sel to its
level at the signal sample). A row under about 100 pA cannot recover before s1 opens, while one above
about 10 nA has recovered fully. The extracted wiring couplings onto the node account for well under
1 mV of this, so most of it is the follower's own gate capacitance as its source is pulled down to
carry the sink current. The kit's M1 also shows a smaller slope per decade below 10 pA (61 mV against
90 mV in the middle of the range) even before sel rises. The source law with a constant n takes both
into its dark current, which is therefore kept as a fitted parameter that stands for both. Its
residual is a wave of about +-7 mV on the sense node, which the chain gain of 0.82 brings to 5 mV or
less at the check photocurrents at every corner. The kick is in the fit because the fit reads the
column's own sequence, so the model is only valid at the row timing of a 10 MHz clock.

Noise of the kit's 5 V NMOS in .noise
-------------------------------------

The first noise runs gave nan or far too little thermal noise for M1, the select device and the
switches. On one transistor, a fully-on 5 V NMOS read nan, one in triode with about 2 V of gate
drive read about 0.57 of 4kT/R, and one in weak inversion read 0.2 to 0.7 of 2qI. So the trap
reaches beyond fully-on switches, and M1 falls under it in both of its states. The noise bench now
puts a 0 A test current across each such device, drops the device's own thermal noise and adds 4kT/R
(or 2qI for M1 in its log state) through the transfer of that test current.

The first version of the bench also took the signal and reference samples as 400 ns apart, reading
s1 as opening at cycle 8, where it opens at cycle 7. The flicker noise that the double sampling
leaves grows with the spacing, so the estimate at tt rose from 0.87 to 0.88 mV with the correct
500 ns (``make noise`` at commits 0c02f41 and 5398327).

Row 0 read 3 to 4 mV off the others at ss_hot
---------------------------------------------

With the slow-hot corner added, the wake bench (``signoff sim signoff/burstpixelcolumn.toml wake
--corner ss_hot``, commit ecbc42b) printed ``row0_error_mv`` of 3.09 to 3.76 mV against 2 mV, and the
first sample within 2 mV of row 15 was row 1's, at 6.15 us against 5 us.

A copy of the deck that saved the sampler's nodes showed the cause. In the wait, s1 and s2 were
closed with no row selected, so the sink pulled the column line, Cs and Cr to about 0.06 V. Row 0's
Cr then had to rise 0.8 V in the 200 ns of s2, while later rows start near the previous row's
reference. The pixel follower (0.42/0.5) runs in strong inversion at the sink current, and with the
column line and Cr it settles with a time constant of about 42 ns at ss_hot. Row 0's Cr stood 7.8 mV
below row 1's when s2 opened.

A first change only shared Cs and Cr in the wait, to about 1.1 V. Row 0 then read 3.5 mV low
instead of 4.4 mV high, because rz closing while rr is still closed kicks Cr up by about 9 % of its
distance to vrdrl, and row 0's Cr began its track from 1.20 V where later rows begin from 0.99 V.
Two changes together fixed it. s2 now closes at cycle 9, together with rz opening, which gives the
reference 300 ns (about seven time constants) instead of 200 ns, and the wait primes both
capacitors: Cs is emptied onto the idle column line while Cr is held at vrdrl, rs and rr share them,
and row 0 is selected early so that Cs tracks its own signal for 900 ns. In the same deck row 0 then
read 0.3 mV below row 1.

The full wake runs then showed that row 15 was the outlier, reading 0.7 to 1.1 mV above rows 1 to
14 at every corner. The column line's step onto the next row's signal level, while rr is closed,
couples into Cr through 0.53 fF of extracted wiring (col to the sampler's cr), and row 15 had no next
row. The period after row 15 now selects row 0 as if it were the next row. Rows 1 to 15 then agree
within 0.2 mV, and row 0 lies 0.14 to 0.62 mV from row 15 at ss_hot and ff_hot
(``row0_error_mv``), with the first valid sample at 4.35 us. A row of our own, ``row0_offset``,
holds row 0 to 1 mV from the median of rows 1 to 14.

Out driver: offset, overshoot and power-down
--------------------------------------------

The class-AB out driver that replaced the second OTA copy (``cells/driver.sp``) went through four
failures on the schematic, each seen in the swing and OTA benches
(``signoff sim signoff/burstpixelcolumn.toml swing|ota --corner C --schematic``).

The first cut had a 10 mV systematic offset. The PMOS copy that feeds the NMOS reference stack saw
2.9 V across it where the source into pg sees 1.1 V, so the two 2 uA sources differed by 13 %. A
cascode (XMfeed_c) now holds the copy's drain at the level of xtop, and the offset fell below 0.5 mV.

With the whole Miller capacitance on ng, a 1 pF load switched on from 0 V pulled pg down through the
output stage, pg came back only on its 2 uA source, and out overshot by 0.7 V. The capacitance is now
split between both output gates (XCm_n and XCm_p, each with its own zero resistor). An early sizing
then gave 49.6 deg with 1 pF at ff_hot, mended with longer zero resistors and larger Miller
capacitors (69 deg in the end).

The settling search first ran up to valid's fall and read 16.7 mV at tt, because the bench's own
load switch kicks out about 2 ns before valid crosses half swing. The search now stops at the point
where the load error is read, 20 ns before valid falls.

Once the driver was drawn, the swing at ss_cold on the extracted core fell from 406 to 275 mV
(``signoff run signoff/core.toml``). The operating point failed gmin and source stepping there and
fell back to a transient start, which left the 1 pA sense node 0.17 V low, since it needs about a
millisecond to settle. With en low the driver's NMOS gates (ng, nbot and the nodes behind them) were
held by leakage alone. An inverter and two minimum-size pull-downs now hold ng and nbot at vss in
power-down, so out floats with both output devices off, and the operating point converges at every
corner (406.7 mV at ss_cold again).

Model bench at the wrong supply
-------------------------------

The model bench assembled its deck with the corner's header first and ``benches/model.sp``'s own
``.param vdd=5 vddl=1.8`` after it, and ngspice keeps the last definition, so ss_cold and ff_hot were
fitted at 5.0 V and 1.8 V. The deck now sets neither, and ``benches/model.py`` fails if the deck sets
any parameter of the header again. With the corner's supply, IACTIVE at ss_cold came out 50.9 uA
instead of 55.8 uA. The new settling period then broke the TBIAS fit: the capacitors switch from
cycle 14 of the wait, inside the window that the fit took as the settled current, and TBIAS read
1.95 us at tt. The settled level is now taken within 1.3 us of en, which gives 0.26 us again.

Checkerboard read
-----------------

With 1 pA and 1 uA in alternate rows, each row reads about 1.1 mV away from the same row in a
uniform read at tt on the extracted core (0.47 mV on the schematic). Two effects of about 0.5 mV
add. The column line's step onto the next row's level couples into Cr and ota_in through the drawn
wiring while rr is closed (about 0.6 mV). And rz resets ota_in for one cycle only while the OTA is
still slewing about 1.3 V up from the previous row's reference, so ota_in floats from cycle 9 to 10
with an error of 36 to 39 mV that depends on the previous row, and rs passes about 1.3 % of it onto
Cs. Both are inside the 2 mV of the ``checkerboard`` row, so neither was changed.

A start built by a transient
----------------------------

Twice an operating point failed without any figure saying so, and ngspice built the start from a
short transient instead. Every transient bench now prints how far its slowest nodes move before the
first stimulus (``start_drift_mv``, or ``start_drift_na`` for a current), and a row of our own holds
it at every corner. To see that the figure catches such a start, ``tests/cases/column_transient_start.patch``
was applied to a copy of the project at commit 66423c1 with this build's benches and run with
``signoff sim signoff/burstpixelcolumn.toml column --corner tt``. Its ``optran 0 0 0`` skips the
Newton iteration, gmin stepping and source stepping, as a failed operating point does. The column
bench then printed ``start_drift_mv = 3.44`` against 2e-7 mV without the patch and against the
row's 0.1 mV, and the dark row read 240.6 mV above row 0 at 1 pA instead of 100.9 mV (core and
pixels extracted, the other leaves as schematics).

Model bench fell back to a transient start at ss_cold
-----------------------------------------------------

The first model bench on the extracted column (``signoff sim signoff/burstpixelcolumn.toml model
--corner tt,ss_cold,ff_hot,ss_hot``, before commit 7c0c25d) printed ``start_drift_mv = 2.93`` at
ss_cold against 0.1 mV, and the fit put IDARK at 128 pA there against 0.49 pA at tt. Its log held
the three "stepping failed" lines, "Transient op started", and a warning that the nodes of the deck's
``.ic`` do not exist. The model bench assembles its own deck, and signoff renames node references
into an extracted cell only in plain decks, so ``v(xcolumn.xcore.xsampler.cs)`` missed the flat
``xcolumn.xcore_xsampler_cs``. Without the ``.ic``, Cs, Cr and the OTA input float in sleep on
leakage alone, and the operating point failed as it had in one mismatch sample before.

``benches/model.py`` now renames an ``.ic`` reference into a cell that the netlist holds flat. The
same run then gave a drift of 2e-7 mV, IDARK of 0.01 fA and a worst check error of 5.18 mV at
ss_cold.

Fan lines notched in DRC
------------------------

The first DRC of the whole column (``signoff run signoff/drawn.toml --only drc``) failed met2 and met3
spacing at (-8.5, 98.7) in both decks. The s2_b line leaves its shifter at y 99.015 and enters the
core at y 98.4, so its two via pads sat 0.6 um apart on one 0.3 um line, with a notch between them
that the spacing rules see. A fan line whose ends lie closer than 1.5 um is now filled to pad width.

Bias start-up read 6 us with trapezoidal integration
----------------------------------------------------

The bench of the bias alone (``benches/bias_alone.sp``) first ran with the default integration. Its
metered sink-branch current alternated by tens of percent from one time point to the next, so the
current never stayed within 5 % and ``start_us`` read 6 us. Gear integration, as in the column's
bias bench, gives 0.23 us at tt.

Row 0 at 1 uA reads 1.2 mV off the other rows at ss_hot
-------------------------------------------------------

The wake bench's uniform read at 1 uA, added for row 0 against rows 1 to 14, printed
``row0_offset_1u_mv`` of 1.17 mV at ss_hot and 0.70 mV at tt against 1 mV (clean-clone ``.ci/run``
of commit 7c0c25d), while every other row lies within 0.3 mV of the median and the 1 nA and 1 pA
reads stay within 0.7 mV. A probe of Cs, Cr, ota_in, the clamp node and col through rows 0 to 2 (a
scratch copy of the wake deck, ``signoff sim`` at ss_hot and tt, not kept) shows two parts.

- Cr. Row 0's Cr enters its reference sample at 1.215 V, the level shared in the settling period,
  while the later rows' Cr enters at 0.951 V (ss_hot). That is the previous row's reference of
  0.799 V raised by about 150 mV where rr opens on the same edge on which rz closes. The follower
  settles Cr with a time constant of about 47 ns there, so after the 300 ns of tracking row 0's Cr
  stands 0.42 mV above the others'. At tt the same difference is 0.02 mV.
- The readout chain. At tt Cs, Cr and col agree to 0.02 mV between rows 0 and 1 at their sample
  instants, yet row 0 reads 0.70 mV off. Attempt 1 below rules out the clamp's history, and attempt
  2 shows that Cr's starting level sets the offset at tt as well, so it acts there through a path
  that the probe did not follow.

Three changes of the settling period were tried, each in a scratch copy of the project with the
sequencer rebuilt and the wake bench's 1 uA read alone (``signoff sim`` at tt and ss_hot), none kept:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Row 0 against rows 1 to 14 at 1 uA, tt / ss_hot (mV)
   * - none (this build)
     - -0.70 / -1.17
   * - 1: cl opened three cycles before row 0, so row 0's clamp closes from a readout as in later rows
     - -0.70 / -1.18
   * - 2: Cs emptied and shared with Cr a second time, so Cr enters row 0 at about 0.55 V
     - +1.87 / +1.69
   * - 3: three shares with Cs at 0 V, vrdrl and 0 V, so Cr enters row 0 at about 0.83 V (settling
       period 25 cycles)
     - +0.94 / +0.30

So the offset follows the level that Cr carries into row 0, and a level near 0.9 V puts it under
1 mV at both corners, while the clamp's history does not matter. Attempt 3 lengthens the settling
period by five cycles, which moves the first valid sample from 4.35 to 4.85 us against the 5 us
limit, and its 1 nA and 1 pA reads, the other corners, the sequencer benches and the flow were not
run. The row ``row0_offset_bright`` stays in ``signoff/pending`` with its figure until a settling
period that leaves Cr near 0.9 V within the present 20 cycles, or with the margin of the wake time
kept, is built and run whole.

Two mismatch samples at ss_cold started from a transient
--------------------------------------------------------

The first clean-clone ``.ci/run`` of commit 7c0c25d, with the column extracted whole, failed
``fpn_residual_1p`` (3.50 % and 3.30 %) and ``fpn_reduction_1p`` (53 % and 31 %) in mismatch samples
1 and 3 at ss_cold, and ``powerdown_start`` (0.61 mV) at ss_cold. Both mismatch samples printed a
start drift of 0.99 mV, and every log showed gmin and source stepping failing before a transient
start. In sleep the clamp node, the OTA output, out and the column line have nothing but leakage to
set them, and with gmin at 1 fS the Newton iteration found no solution. The deck of sample 1 with
those four nodes given a starting level by ``.ic`` converged by gmin stepping, and so did sample 3
and the powerdown deck. A ``.nodeset`` of the same nodes, which lets them go before the solution,
still failed in sample 3.

Starting the column line at 0 V gave a run at ff_hot that moved row 0's sense node by 0.07 mV
before the wake request (``column_start`` and ``wake_start``, at 0.1 mV), because the released line
leaks upward there. Only the clamp node, the OTA output and out get an ``.ic`` now. That set
converged in all three failing decks at ss_cold and left the drift at ff_hot at 4e-9 V (single runs of
the decks of that run with their control section cut to the quiet stretch).

Start rows that signoff did not judge
-------------------------------------

In the first clean-clone ``.ci/run`` of commit 7c0c25d, ``bias_start`` was not measured: signoff read
its tiny figure (4.5e-6 nA against 1 nA) as a likely unit slip and asked for ``as_printed``, as it had
for ``wake_start`` in a single-bench run on the extraction. ``mc_start`` gave samples but no
``corners`` list, so it was judged at tt alone and missed the two failing samples at ss_cold. Every
start figure is now ``as_printed`` in its bench, and ``mc_start`` names the four corners.

Crossing and noise runs on the drawn column
-------------------------------------------

``make crossings`` on the drawn column (at commit be4dc7c) found that at ss, -20 C, vdd 5.5 V and vddl
1.62 V the class-AB driver leaves out 134 mV off 280 ns after a 0.5 pF load precharged to vdd is
switched on, so the swing bench gives no figure there. ``make noise`` stopped on the driver's enable
NMOS, fully on with no current, whose thermal noise the kit gives as negative in ``.noise``. Neither
is mended yet. Both stand in ``signoff/pending``.

Kit cells that Magic's rules refuse
-----------------------------------

The first macro drawn on the routed sequencer passed the kit's KLayout deck but failed Magic's full
rules with 54 marks of licon.8a (poly overlap of a poly contact), two at the same place in each of
the 27 output buffers, all sky130_fd_sc_hd__clkdlybuf4s15_1, which the flow had chosen to meet hold
on the outputs. With that cell on the flow's don't-use list the resizer picked clkdlybuf4s25_1, and
the next macro had one mark left, in the one a2111oi_0. With both on the list the macro passes both
decks (``signoff run signoff/drawn.toml``).

A delay cell that leaks at ss
-----------------------------

Hold repair in the flow had inserted sky130_fd_sc_hd__dlygate4sd3_1. The kit's ss model gives the
cell's 0.42 x 0.5 um high-threshold PFET a negative Dsub and Pclm, and ngspice then leaks about
390 nA through it at ss_hot, twice the power-down limit. The cell is on the flow's don't-use list,
and the routed sequencer alone draws 0.4 nA at ss_hot.

The gated sequencer on transistors lost clock edges
---------------------------------------------------

With the clock gate in the routed sequencer, the macro bench failed at two of three corners (a
50 ns valid window at tt, no swing at ff_hot), and the model bench's run of the sequencer alone
found the first rdr 900 ns late at tt, although the RTL and the flow's timing were clean. Traced on
the sequencer alone at tt: its cycle counter stalled at 17 for one edge and later fell from 7 to 0.
The clock root and all four leaves crossed half vddl at the same instant in the saved waveform, so
the solver had stepped across the clock edge and the flip-flops' outputs together, and some
flip-flops took their new input. The run was right with a maximum step of 0.5 ns and wrong with
1 ns, with or without KLU, and worse with gear integration at the default tolerance. With
``trtol=1`` (default 7) the same run resolves the tree (root to leaf 90 ps) and counts correctly, in
6 min for 3.6 us of the sequencer alone. The ungated routed sequencer had passed the macro bench
before at tt with 5 ns steps, which this shows to have been luck.

``trtol=1`` with the trapezoidal rule was still not enough at ff_hot: in the first whole run with
it, the model bench's logic run put the first rdr 100 ns early there, while the other corners and
the macro bench at every corner were right. Run again with the signoff's own ngspice settings and
the counter's flip-flops saved, bit 0 rose at the falling edge of the clock, 2.1011 us, while its
leaf clock was still high: the solver had taken a 0.22 ns and a 0.14 ns step across the gated
clock's 0.2 ns fall and settled that flip-flop's slave latch on its new input, so the count went
from 8 to 9 between two rising edges. On the same deck, gear integration with ``trtol=1`` counted
every edge (894 s for 6 us, against 761 s with the trapezoidal rule), and so did the trapezoidal
rule with ``reltol=1e-4`` (1131 s); gear at the default tolerance miscounted from the first cycles.
Every deck that holds the sequencer on transistors (macro, power-down, the model bench's logic run)
now sets ``trtol=1 method=gear``. A miscount stops the model bench, whose logic run must put the
first rdr where the co-simulated column has it, and shows in the macro bench as a first valid window
away from 4.35 us or a number of windows other than two, which stops its measurement.

Pin access of the LEF abstract
------------------------------

A small top through the stock flow (``make chip_top``) refused the first LEF abstract of the macro
at global routing with "no access point for pd[0]". The obstructions left only the minimum spacing
round each pin, and because they are wider than 3 um the router applied the wide-metal spacing and
found no room for an access wire. The pin shapes also ran far into the macro (the supply bus 236 um,
out 171 um), so global routing aimed deep inside the blocked outline, and the GDS's origin lay
84.33 um left of and 168.1 um below the outline's corner, so the flow's merge put the macro's layout
off its placed outline. The LEF now declares each obstruction at its layer's minimum width
(DESIGNRULEWIDTH), keeps each pin's metal within 2 um of its edge, and the macro's outline starts at
the origin. The small top then routes with no violation and no shape over the macro.

Sleep with the clock running
----------------------------

The sequencer as first synthesised clocked every flip-flop in sleep, and vddl drew 3.39 uA at tt and
5.52 uA at ff_hot with the clock running (power-down bench, schematic column). The second attempt
gates the clock with the kit's sky130_fd_sc_hd__dlclkp_1 and catches the request on a flip-flop
clocked by wake_req, so in sleep only the clock gate sees clk. On the extracted macro with the
sequencer on transistors and gear integration, vddl then draws 198.7 nA at ff_hot with 0.2 ns clock
edges and 364 nA with 2 ns edges; all supplies draw 201.6 and 367 nA, of which 31.6 nA is leakage
with the clock stopped (power-down bench at four corners, commit 8b91d5b's benches). The first runs
with the trapezoidal rule gave 146 nA at ff_hot with 2 ns edges; the kit's Liberty puts the cell's
clock-pin internal energy at ff, 1.95 V, 100 C near 0.084 pJ a cycle at a 1.5 ns transition, which is
430 nA at 10 MHz, so the gear figure is the one to believe. The cell's latch and its clock inverter
switch on every clk edge, so no clock gate of the kit does better alone.

The third attempt puts the kit's sky130_fd_sc_hd__or2b_1 in front of the gate: its output is clk OR
NOT enable, so in sleep it holds the gate's clock input high, the gate's latch stays shut and only
the OR's own clk input switches. The enable falls on a gated edge while clk is high, where the OR's
output is high already, so the gated clock then rests high until the next request lets it fall. A
reset that clears busy while clk is low raises the gated clock once while every flip-flop is held in
reset, which the logic bench now allows. With it the macro draws 33.3 nA from all supplies at ff_hot
with 0.2 ns clock edges and 32.6 nA with 2 ns edges, against 32.4 nA with the clock stopped
(power-down bench at four corners, commit 3206c11), and the row is
met.

A model that never left reset
-----------------------------

With the OR in front of the clock gate the model bench's Icarus run of the model gave no valid
window at any corner, and busy ended unknown. Its testbench set rst_n to 0 in its declaration, so no
falling edge ever reached the sequencer's asynchronous resets; before, the gated clock ran in reset
and every flip-flop took its reset value on a clock edge, but now the clock is held and nothing did.
The testbench now lets rst_n fall at time 0, and the datasheet asks the same of a chip testbench.
The transistor-level benches and the co-simulated RTL were not affected: their flip-flops start from
a DC solution and from Verilator's zero state.

A resampled supply current
--------------------------

The first macro runs gave a vddl current during the burst of 0.05 to 6.7 uA from corner to corner.
The deck resampled every waveform to 5 ns before writing it, and the sequencer's supply current is a
train of clock-edge spikes a few nanoseconds wide, so the mean of the resampled current depended on
where the samples fell. The macro decks now integrate the vddl current on ngspice's own time points
(``integ``) before resampling, and the readout takes the mean from that charge: 26.1 uA at tt in the
run of commit f7e9d34. The same runs' sleep figure before the request also held reset's release, so
the macro bench no longer prints it; the power-down bench gives sleep current.
