burstpixelcolumn datasheet
==========================

burstpixelcolumn is one readout column of sixteen logarithmic 3T pixels with reset-drain double
sampling. Each pixel's reset gate sits at vrst, so its sense node settles where the reset transistor
M1 carries the photocurrent, about 60 mV lower for each decade at room temperature. A burst reads
the source follower twice, once at that level (vs) and once while the pixel's reset drain is pulled
to vrdrl, which clamps the sense node near vrdrl (vr). The difference vs - vr no longer holds the
offsets of the follower, the select switch or the column. A clamp turns it into a level against
vrdrl, and a unity-gain driver presents it on ``out`` as vrdrl - out = k (vs - vr).

The whole column is drawn as one cell: the sixteen pixels with their row slices, the readout core,
the switch shifters, the bias and the column sink. Unless a figure says otherwise it comes from the
extracted column, with the sequencer co-simulated as RTL. A real-number SystemVerilog model of the
column (``model/burstpixelcolumn.sv``) serves chip-level simulation.

Pins
----

The macro is one cell, ``burstpixelcolumn``, 149.8 um wide and 558.8 um tall (83 722 um2). Every pin
is a label on metal at the outline's edge, under the name that ``cells/burstpixelcolumn.sp`` gives it.
Positions are the label's, from the macro's lower-left corner, read from the built GDS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Layer, side
     - Position (um)
     - Use
   * - vrdrl, vrst, vrdrh, vddl, vdd, vss
     - see below
     - met3, top
     - x 41.83, 43.33, 44.83, 46.33, 47.83, 49.33
     - supply bus, 0.8 um lines
   * - vdd, vss
     - 4.5 to 5.5 V, 0
     -
     -
     - readout, drivers, bias; vss also grounds the sequencer and its tap ring
   * - vddl
     - 1.62 to 1.98 V
     -
     -
     - sequencer and level-shifter inputs
   * - vrst
     - 4.5 V
     -
     -
     - reset gate of every pixel
   * - vrdrh
     - equal to vdd
     -
     -
     - RDR high level, carries the photocurrent
   * - vrdrl
     - 2.2 V
     -
     -
     - RDR low level, clamp reference and OTA-input reset level
   * - pd[0] to pd[15]
     -
     - met1, right
     - y 309.735 + 15 k for pd[k]
     - sense nodes, where the photodiodes connect
   * - clk, rst_n, wake_req
     - vddl
     - met2, bottom
     - x 28.25, 32.39, 36.53
     - 10 MHz clock, asynchronous reset (low), burst request
   * - valid, busy
     - vddl
     - met2, bottom
     - x 40.67, 44.81
     - out is valid, a burst is running
   * - out
     - 1.19 to 2.2 V
     - met2, bottom
     - x 125.33
     - corrected sample, read as vrdrl - out while valid is high. Driven by the class-AB out
       driver during a burst, which at the four corners settles a sampling load of up to 1 pF
       switched on at valid's rise from either rail to within 1 mV in 92 ns at most (not at
       every crossing: see Load on out). High impedance in sleep, where it keeps whatever its
       load holds.

vrst and vrdrl are fixed levels that do not follow vdd. vrdrl = 2.2 V lies 0.45 V below the sense
node at 1 uA at ss_cold (2.65 V), and the column line at the reference sample stays at 0.87 V or
more there, 0.37 V above the level down to which the column sink holds its current (swing bench,
extracted cells, in the run named under Characteristics). In the swing bench's runs of that run out
spans 1.198 V (1 pA at ff_hot) to 1.776 V (1 uA at ss_cold), and it returns to vrdrl between valid windows.

Each RDR edge moves about 51 fC on vrst and the row's photocurrent flows out of vrdrl, so both must
come from a low impedance. Every bench that reads the column feeds vrst and vrdrl through 1 kohm, the
largest source impedance that this datasheet allows, and every row below is met there except row 0
against rows 1 to 14 with every pixel at 1 uA, which is open from ideal sources too. The design
review (MR6) found that through 100 kohm rows 1 to 15 read 4 to 5 mV off row 0 at 1 nA.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdd and vrdrh
     - 4.5 to 5.5 V
   * - vddl
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - vrst
     - 4.5 V, source impedance at most 1 kohm
   * - vrdrl
     - 2.2 V, source impedance at most 1 kohm
   * - clk
     - 10 MHz, the row timing below assumes it
   * - Photocurrent of a pixel
     - 1 pA to 1 uA, on a photodiode of 35 fF
   * - Load on out
     - up to 1 pF, switched on at valid's rise from either rail. At ss, -20 C, vdd 5.5 V, vddl
       1.62 V (``make crossings``) out is still 134 mV off 280 ns after valid's rise with 0.5 pF
       precharged to vdd, so it does not settle such a load within the valid window there; open
   * - Interval between bursts
     - at least 5 ms where pixels sit near 1 pA (see Pixel recovery)
   * - clk in sleep
     - running or stopped (see Sleep and the clock)

The corners of every figure below are tt (5.0 V, 1.8 V, 25 C), ss_cold (ss, 4.5 V, 1.62 V, -20 C,
resistors and capacitors high), ff_hot (ff, 5.5 V, 1.98 V, 85 C, resistors and capacitors low) and
ss_hot (ss, 4.5 V, 1.62 V, 85 C, resistors and capacitors high).

Operation
---------

A burst starts on a rising edge of wake_req. The edge sets a flip-flop clocked by the request
itself, so it is caught whether clk runs or not, and that flip-flop opens the sequencer's clock gate
and is synchronised in two flip-flops on the gated clock. busy holds it clear, so a request held
high gives one burst and no more, and a new burst needs a new rising edge after busy has fallen. A
request must therefore rise after rst_n is released, because one that is already high then starts
nothing. en and busy rise on the third clock edge after the request, counting the first edge that
the opened gate passes. For 20 cycles the bias and the OTA settle, and the sample capacitors are brought to the
levels that a previous row would have left on them. Cs is emptied onto the idle column line while
Cr and the OTA input are held at vrdrl (cycles 0 to 13), rs and rr then share the two capacitors to
about 1.1 V, near a reference level (cycles 15 and 16), and row 0 is selected from cycle 17 with s1
closed from cycle 18, so Cs tracks row 0's signal until cycle 7 of its own period. cl is closed
throughout, so out starts every burst at vrdrl. Rows 0 to 15 follow, 18 cycles each, and one more
period completes row 15, in which row 0 is selected again as if it were the next row. en and busy
fall one cycle after the last valid window closes, and every output of the sequencer is then 0.

.. list-table:: Row timing, cycle numbers within the 18-cycle period of row i
   :header-rows: 1

   * - Cycle
     - Action
   * - 0
     - sel[i] high
   * - 4 to 7
     - s1 high, Cs tracks the signal level
   * - 8
     - rdr high (row i's RDR line to vrdrl), cl high (clamp node to vrdrl), rz high (ota_in to
       vrdrl)
   * - 9
     - rz low, s2 high (Cr tracks the reference)
   * - 10
     - rs high (OTA follows Cs)
   * - 12
     - s2 low
   * - 13
     - rdr low, sel[i] low
   * - 14
     - cl low, the clamp node holds vrdrl with the OTA at vs
   * - 15
     - rs low
   * - 16
     - rr high, the clamp node and out move by k (vr - vs)
   * - 21 (cycle 3 of the next period)
     - valid high
   * - 24 (cycle 6 of the next period)
     - valid low
   * - 26 (cycle 8 of the next period)
     - rr low, and the next row's cl and rz high

valid is high for three cycles (300 ns). rr stays closed until two cycles after valid falls, so out
is driven from Cr through both amplifiers for the whole window, and valid falls on an edge on which
no other strobe switches. With a sampling load of up to 1 pF switched on at valid's rise from either
rail, out settles to 1 mV within 92 ns at each of the four corners (swing bench), so there a
consumer can sample out anywhere from 150 ns after valid's rise to valid's falling edge; at the
crossing named under Load on out it does not settle. The first valid sample comes 43 cycles after the first clock edge that the opened gate passes,
and each further one 18 cycles later.

Characteristics
---------------

Minimum and maximum are taken over tt, ss_cold, ff_hot and ss_hot, with the corner that gives them.
The source says what was simulated. "Extracted" is the whole drawn column from its extraction, with
the sequencer co-simulated as RTL, and "cell" one drawn cell alone from its extraction. Every figure
comes from ``.ci/run`` (``make check``) on a clean clone of commit be4dc7c with an empty HOME and
the locked files beside it, except the noise estimate, which comes from ``make noise
CORNER=tt|ss|ff`` at the same commit, and the power-down and sleep rows, which come from a run of
commit f7e9d34 on the extracted macro. In that run the column benches fed vrst
and vrdrl through 1 kohm, and the rows they measure moved by up to 0.6 mV (row 0 against row 15 at
ss_cold 1.23 mV, row 0 against rows 1 to 14 at 1 uA 1.32 mV at ss_hot); the README's results table
holds the figures of the run that it names, and this table is not yet redrawn from them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 12 14 19

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Corrected swing, 1 pA to 1 uA (mV)
     - 407 (ss_cold)
     - 455
     - 503 (ff_hot)
     - at least 250
     - extracted, swing bench
   * - Corrected swing of the drawn column, row 0 at 1 pA against row 1 at 1 uA (mV)
     - 408 (ss_cold)
     - 458
     - 506 (ff_hot)
     - at least 250 (own row)
     - extracted, column_swing bench
   * - Residual FPN, worst of 1 pA, 1 nA and 1 uA and of 6 samples (% of swing)
     - 0.32 (ff_hot)
     - 0.36
     - 0.40 (ss_cold)
     - at most 1.5 (0.6 stretch)
     - extracted, mc bench
   * - FPN reduction, least of 1 pA, 1 nA and 1 uA and of 6 samples (%)
     - 83.9 (ss_hot)
     - 84.0
     - 84.2 (ss_cold)
     - at least 75
     - extracted, mc bench
   * - Temporal noise of one corrected sample, estimate (mV rms)
     - 0.77 (ss_cold, 1 uA)
     - 0.88
     - 1.00 (ff_hot, 1 nA)
     -
     - extracted core with schematic sink and bias, noise bench at commit 5398327 with an OTA copy as out driver, not rerun
   * - Wake request edge to first valid sample (us)
     - 4.35
     - 4.35
     - 4.35
     - at most 5
     - extracted, wake bench
   * - Interval of further valid samples (us)
     - 1.80
     - 1.80
     - 1.80
     - at most 2
     - extracted, wake bench
   * - Bias start-up to 95 %, power-down release or supply ramp (us)
     - 0.23 (ff_hot)
     - 0.25
     - 0.29 (ss_hot)
     - at most 2
     - cells (bias and sink), bias bench
   * - Bias alone, start-up to 95 % (us)
     - 0.21 (ff_hot)
     - 0.23
     - 0.26 (ss_hot)
     - at most 2 (own row)
     - cell, bias_alone bench
   * - Sink current back within 5 % after a 1 us dip of vdd to 1 V with en high (us)
     - 0.18 (ff_hot)
     - 0.20
     - 0.23 (ss_hot)
     - at most 2
     - cells, bias bench
   * - Column sink current (uA)
     - 6.1 (ss_cold)
     - 8.0
     - 11.2 (ff_hot)
     -
     - cells, bias bench
   * - Column sink current lost from col 1.9 V down to 0.7 V (%)
     - 0.11 (ss_cold)
     - 0.13
     - 0.16 (ff_hot)
     - at most 2 (own row)
     - cell, sink bench
   * - Level shifter delay into 200 fF, worse of the corner's supplies and vddl 1.62 V with vdd 5.5 V (ns)
     - 5.0 (ff_hot)
     - 5.5
     - 7.4 (ss_hot)
     - at most 20 (own row)
     - cell, shifter bench
   * - Selected RDR line against vrdrl with 1 uA on it (mV)
     - 1.85 (ss_cold)
     - 1.98
     - 2.67 (ss_hot)
     - at most 10 (own row)
     - cell, rdr_line bench
   * - Active current of vdd, vrdrh, vrdrl and vrst, photocurrent excluded (uA)
     - 45.6 (ss_cold)
     - 63.4
     - 88.7 (ff_hot)
     - at most 80 at tt
     - extracted, column bench
   * - Power-down current, all five supplies, dark, clock stopped (nA)
     - 0.18 (ss_cold)
     - 0.66
     - 32.4 (ff_hot)
     - at most 200 at ff_hot
     - extracted macro, sequencer's routed kit cells on transistors, powerdown bench
   * - Current of all supplies in sleep with the 10 MHz clock running, 0.2 ns edges (nA)
     - 0.06 (ss_cold)
     - 0.74
     - 33.3 (ff_hot)
     - at most 200 (own row)
     - as above, second run
   * - Phase margin, worst of the OTA (clamp load, ota_in at 0.8 and 2.2 V) and the out driver (no load and 0.5 pF, input at 1.15 and 2.35 V) (deg)
     - 78.0 (ff_hot)
     - 78.2
     - 81.3 (ss_hot)
     - at least 55
     - extracted OTA and driver, extracted bias, ota bench
   * - Phase margin, out driver with 1 pF and no load, input at 1.15 and 2.35 V (deg)
     - 68.9 (ff_hot)
     - 71.9
     - 74.3 (ss_cold)
     - at least 55 (own row)
     - as above
   * - Unity-gain frequency, OTA with the clamp load (MHz)
     - 8.7 (ss_hot)
     - 11.3
     - 14.1 (ff_hot)
     -
     - as above
   * - Unity-gain frequency, out driver, no load to 1 pF (MHz)
     - 8.1 (ss_hot)
     - 10.7
     - 13.8 (ff_hot)
     -
     - as above
   * - Settling of out to 1 mV after 0.5 pF or 1 pF is switched on at valid's rise from either rail (ns)
     - 63.9 (ff_hot)
     - 70.2
     - 91.1 (ss_cold)
     - at most 150 (own row)
     - extracted, swing bench
   * - out with 0.5 pF switched on at valid's rise from either rail, against no load, 20 ns before valid falls (mV)
     - 0.007 (ss_cold)
     - 0.020
     - 0.020 (tt)
     - at most 1
     - extracted, swing bench
   * - Row 0 against row 15 at equal photocurrent, worst of 1 nA (capacitors from vdd), 1 pA and 1 uA (mV)
     - 0.26 (ff_hot)
     - 0.63
     - 1.11 (ss_hot)
     - at most 2
     - extracted, wake bench
   * - Row 0 against the median of rows 1 to 14, 1 nA and 1 pA (mV)
     - 0.26 (ff_hot)
     - 0.42
     - 0.67 (ss_hot)
     - at most 1 (own row)
     - extracted, wake bench
   * - Row 0 against the median of rows 1 to 14, 1 uA (mV)
     - 0.14 (ff_hot)
     - 0.70
     - 1.17 (ss_hot)
     - at most 1 (own row, open)
     - extracted, wake bench
   * - Checkerboard (1 pA and 1 uA in alternate rows) against uniform reads, worst row (mV)
     - 0.57 (ss_hot)
     - 1.07
     - 1.07 (tt)
     - at most 2 (own row)
     - extracted, wake bench
   * - Model against transistors, worst of the five check photocurrents (mV)
     - 4.1 (ss_hot)
     - 4.9
     - 5.2 (ss_cold)
     - at most 10
     - model against extracted, model bench

Where tt is itself the extreme, the minimum or maximum repeats its value. The active current at
ss_cold and ff_hot, the sink current, the unity-gain frequencies and vddl's current with the clock
running are read from the logs of their benches in the same run; every other figure is in its row
table. The row of row 0 against rows 1 to 14 at 1 uA misses its 1 mV at ss_hot and stands open in
``signoff/pending`` (design notes). The temporal-noise estimate is about 0.19 % of the corrected
swing at tt, against a residual FPN of 0.36 %, so the fixed pattern is still the larger error of a
single corrected sample. Cell sizes are under Layout.

.. image:: transfer.png

The corrected output of every row against its photocurrent at the four corners, from the model
bench's burst of the extracted column (the eleven rows of the fit and the five check photocurrents),
with the fitted model as a line.

.. image:: fpn.png

Each pixel's deviation from the column mean before correction (the signal sample held on Cs) and
after it (vrdrl - out), in the first mismatch sample at tt.

.. image:: burst.png

One burst of the column bench at tt: out, and below it wake_req, busy and valid. out is first set to
vrdrl by the clamp while the bias settles, and each valid window then carries one row, from 1 pA in
row 0 to 1 uA in row 15.


Temporal noise
--------------

The figures of this section come from ``make noise`` at commit 5398327, with an OTA copy as the out
driver and the core alone extracted. The bench was run again on the drawn column and stopped: the
class-AB driver's enable inverter holds its NMOS fully on with no current, whose thermal noise the
kit gives as negative in ``.noise``, and no test current of the bench stands in for it yet. The item
is open in ``signoff/pending``.

A corrected sample carries about 0.88 mV rms of temporal noise at tt, 0.79 mV at ss_cold and
1.00 mV at ff_hot, nearly the same from 1 pA to 1 uA. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate from ``.noise`` runs of the extracted
core with the sink and bias. Each run holds the switch drives of one instant that fixes part of a
sample (s1, s2 and cl opening, and a consumer's sample of out as valid falls). Noise that two of
these samples share cancels below about 1/(500 ns) and 1/(1 us). The kit's 5 V NMOS gives wrong
thermal noise in ``.noise`` when it is fully on, in triode or weakly inverted, so the bench takes the
thermal noise of M1, the select device, the switches and the sink enable out of the summary and puts
in 4kT/R from each device's operating point (2qI for M1 in its log state).

The largest single part at tt (1 nA) is the small pixel follower, mostly its flicker noise, which
the double sampling leaves (0.53 mV). The OTA buffer, which is sampled twice, and the out driver
together add 0.50 mV. The bias cell's resistor and mirrors, whose noise the sink carries onto the
column line, add about 0.39 mV from their largest devices, the sense node 0.25 mV and the sink's own
reference 0.12 mV.
The estimate includes thermal, shot and flicker noise of every transistor and poly resistor in the
pixel, sink, bias, sampler, OTA, clamp and out driver, with 0.5 pF on out. It leaves out the level
shifters, the RDR drivers, the supplies and the consumer's own sampling switch.

Model
-----

``model/burstpixelcolumn.sv`` is a real-number SystemVerilog model of the macro for chip-level
simulation. It runs in Icarus Verilog 13 (``-g2012``), and Verilator 5 reads it without error
(``--lint-only --timing``). It holds the sequencer RTL itself, so every strobe and valid window is
cycle-exact, and reduces the analog chain to its transfer. Its ports are exactly the macro's pins,
with the same directions as in the LEF and the Liberty files.

.. list-table:: Model ports
   :header-rows: 1

   * - Port
     - Type
   * - vdd, vss, vddl
     - ``inout wire``
   * - vrst, vrdrh, vrdrl
     - ``input real`` (V)
   * - pd[0] to pd[15]
     - ``input real pd[16]``, the photocurrent drawn from each sense node (A)
   * - out
     - ``output real`` (V)
   * - clk, rst_n, wake_req
     - ``input logic``
   * - valid, busy
     - ``output logic``

The current that the macro draws, photocurrents excluded, is the internal real ``idd``, which a
testbench reads by its hierarchical name. The sequencer inside resets on rst_n's falling edge, and in
sleep its clock is held, so a testbench must let rst_n fall (from 1 or from unknown) at its start; a
rst_n that is 0 from time zero with no edge leaves the sequencer unknown.

Each row's signal sample is the sense node given by the EKV source law of M1 with its gate at vrst,

    V_S = VP - 2 N UT ln(exp(sqrt((I + IDARK) / IS)) - 1),

taken as s1 opens. The reference sample, taken as s2 opens, is

    V_R = vrdrl + VREF - I RON,

and out is set as rr closes to

    out = vrdrl - (GAIN (V_S - V_R) + VOFF).

idd is IACTIVE + IACTIVE_VDDL + ILOGIC_ACTIVE while en is high and ISLEEP + ILOGIC_SLEEP otherwise.
A row sampled less than TBIAS after en rises, which happens only with a clock well above 10 MHz,
gives a warning and outputs vrdrl. out follows the macro between windows: it goes to vrdrl when cl
closes at each row's cycle 8 (and at en's rise), stays there while the clamp holds, and takes the
next row's level when rr closes. Before the first burst it sits at VIDLE, and in sleep it keeps its
last level, where the macro's out floats. The model leaves out two details of the transistor out,
both read off the model bench's burst at tt: a dip of about 0.25 V for 100 ns at cycle 15 of each
period, and a step of about 24 mV when the driver turns off after the last window.

The parameters are fitted at each corner by the model bench (``make model CORNER=tt|ss|ff``, and
``signoff run`` at every corner), a command bench that simulates the extracted column with the
co-simulated sequencer. One burst reads sixteen rows in photocurrent order. Eleven of them, from
1 pA to 1 uA, serve the fit, and the other five carry the check photocurrents 3 pA, 50 pA, 2 nA,
70 nA and 600 nA, each at least 0.2 decades from every fit row. The source law is fitted to the sense
node at each fit row's signal sample, the reference line to the sense node at its reference sample
and the chain to the corrected outputs, so the fit follows the column's own read sequence, and the
6 mV that each dim row's sense node loses when its sel rises is in the data. TBIAS is the time from
en until the 5 V current stays within 5 % of its level at the end of the 2 us settling period,
IACTIVE the mean current of vdd, vrst, vrdrh and vrdrl from en rising to en falling, and
IACTIVE_VDDL the level shifters' mean vddl current over the same span. ISLEEP is the column's
power-down current from all five supplies, each counted by magnitude, in a second run of the same
fixture that never wakes. The sequencer's vddl currents ILOGIC_ACTIVE (over a burst) and
ILOGIC_SLEEP (clock running, gate closed) come from a short run of the routed sequencer alone on the
kit's cells at the same corner (``benches/model_logic.sp``), whose burst timing must match the
column's. The bench then runs the model in Icarus over the same burst twice, once with the
parameters just fitted and once as shipped with its defaults, and prints the worst difference of
vrdrl - out at the check rows for each.

The fits of every corner are kept in ``model/burstpixelcolumn_fit.svh``, which
``python3 benches/model.py collect`` writes from the model folders of a whole run (``make model_fit``),
and the module's defaults are its tt values. The table below is written from the same file. Compile
the model with ``-I model`` so that it finds the file. Because the bench also runs the shipped
model against the transistors at tt, a fit file that no longer matches the column fails CI.

.. include:: model_fit.rst

.. list-table:: Model against the extracted column, model bench in the run named under Characteristics
   :header-rows: 1

   * - Difference (mV)
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - at 3 pA, 50 pA, 2 nA, 70 nA, 600 nA
     - 0.6, 1.8, 4.9, 4.7, 4.6
     - 3.6, 0.4, 4.8, 5.2, 4.0
     - 3.3, 2.8, 3.6, 3.3, 4.5
     - 3.1, 3.0, 3.7, 3.5, 4.1
   * - worst of the eleven fit rows
     - 8.1
     - 8.0
     - 7.1
     - 7.1
   * - shipped model (tt defaults), worst check row
     - 4.9
     -
     -
     -

The first valid sample of the model lies 0.3 ns from the transistors' at every corner, and its mean
idd over the burst equals the column's active current to 0.01 %.

IDARK stands for the junction leakage of the sense node and for the smaller slope of the kit's M1
below 10 pA, which the law with a constant N cannot follow otherwise, so it is not a leakage figure
(design notes). The model is valid at the 10 MHz row timing, for photocurrents of 1 pA to 1 uA.

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) has its own self-checking testbench in Icarus around the model
(``make logic``). It checks every output against the row table above on every cycle through a burst,
a request held past the end of a burst, requests during a burst, a reset in the middle of one,
requests with the clock stopped low or high, and each valid window's vrdrl - out against the model's
transfer for that row's photocurrent. Every edge of the gated clock outside a burst or a pending
request counts as a failure, and pulses forced onto the gated clock in sleep must start nothing. A
reset test drives reset with the request low, high, unknown and toggling, and with the clock
stopped, and counts unknown outputs on every clock and request edge. Both print 0 in the run named
under Characteristics.

``flow/run.sh`` (``make flow``) takes the sequencer through OpenROAD-flow-scripts for sky130hd on a
68 x 68 um die, timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
with a derate of 0.95 early and 1.05 late, 10 MHz and a fifth of the period for the neighbouring
logic on each port. The kit has no Liberty at -20 C or at 1.98 V. At 1.6 V the cells are slower cold
than hot, so the slow view bounds the range, while the fast view stops 30 mV short of its top.
Signals and the clock tree stay on met1 to met3, the supplies come in on met4 stripes, and the pins
sit on met2 at the top edge (the column's strobes and sel lines) and the bottom edge (clk, rst_n,
wake_req, valid, busy). The request flip-flop's clock is wake_req, a clock of its own, and its paths
into the clk domain are held to 10 ns. The routed block has 215 cells with devices (39 flip-flops, the clock gate and
the OR in front of it among them) besides taps and fill, a worst setup slack of 8.05 ns, set by that 10 ns
bound, a worst hold slack of 0.164 ns and no violation after detailed routing. Its final netlist is built from the
flow's results (``make routed``) and never committed.

Sleep and the clock
-------------------

In sleep the sequencer's clock gate (the kit's sky130_fd_sc_hd__dlclkp_1) sees no clock edge: an
OR in front of it (sky130_fd_sc_hd__or2b_1, the only cell on clk) holds its clock input high while
the enable is low, so clk may keep running and only that one OR input switches. The gated clock
rests high after a burst and low after reset until the first request. The request flip-flop sees wake_req without the
clock, and the gate opens until the burst has ended. The power-down bench measures both states on the
extracted macro, with the routed sequencer's kit cells on transistors, dark and long after reset.

.. list-table:: Sleep current, power-down bench in the run named under Characteristics (nA)
   :header-rows: 1

   * - Case
     - Supplies counted
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - clk stopped (the specification's power-down row)
     - all five, each by magnitude
     - 0.66
     - 0.18
     - 32.4
     - 1.29
   * - clk running at 10 MHz, 0.2 ns edges
     - vddl alone
     - 0.68
     - 0.05
     - 30.4
     - 0.60
   * - clk running at 10 MHz, 0.2 ns edges
     - all five, each by magnitude
     - 0.74
     - 0.06
     - 33.3
     - 1.17
   * - clk running at 10 MHz, 2 ns edges
     - all five, each by magnitude
     - 0.78
     - 0.17
     - 32.6
     - 1.29

With the clock running, the sleep current is within a few nanoamperes of the clock-stopped figure
at every corner, with either clock edge: without the OR, the gate's own latch and clock inverter
drew about 170 nA at ff_hot with 0.2 ns edges and 330 nA with 2 ns edges (design notes).

During a burst the sequencer and the level shifters draw 26.1 uA from vddl at tt, the mean from busy's
rise to the end of row 1's valid window in the macro bench, with the sequencer's wiring from the
macro's extraction (26.6 uA over a whole burst in ``make macro_burst``, see the budget). The model's
ILOGIC_ACTIVE comes from the sequencer's netlist without wiring and is 13.3 uA at tt, so the
model's idd is low by about that difference during a burst (``signoff/pending``).

In power-down the bias holds its PMOS sources off, the column sink's enable switch opens the column
line, and the sink's mirror gate (iref_sink) is left to its own diode-connected reference, which
pulls it down as its current dies away. The sink has no separate gate pull-down.

When en falls at the end of a burst the out driver turns off and out floats. In the column bench's
ramp read (0.5 pF on out, 1 uA in row 15) out is first pulled about 32 mV toward vss for about 10 ns
as the driver turns off, then floats and drifts by some tens of millivolts over the next microsecond,
at every corner. valid is low 100 ns before that, so no valid window sees it.

Pixel recovery and burst interval
---------------------------------

Pulling RDR low discharges the sense node to vrdrl, and after the pulse M1 recharges it toward its
logarithmic level with a current that falls as the node approaches it. A pixel at 1 pA is within
10 mV of its level 1.6 ms after the pulse, within 5 mV after 2.3 ms and within 1 mV after 4.1 ms
(pixel with 35 fF on pd at tt, one ngspice transient of 20 ms outside the benches). At 10 pA these times are ten
times shorter. Bursts should therefore be at least 5 ms apart where the scene holds pixels near
1 pA, or the darkest rows read high.

Sense-node leakage
------------------

M1's source is the only diffusion on the sense node, also in the drawn pixel, so its leakage stays
below the 1 pA test point. In the column bench at ff_hot a dark row reads 31.6 mV above the same
row at 1 pA (extracted, in the run named under Characteristics), and in an operating point, outside the benches, of
one schematic pixel at ff, 85 C the sense node moves 39 mV between 0 and 1 pA, which corresponds to
about 0.4 pA of leakage. ngspice's default gmin of 1 pS would add 3 pA at the
sense node, so every simulation of this macro runs with gmin = 1 fS.

Layout
------

Each cell is drawn by its own file in ``layout/`` with the helpers of ``layout/draw.py``. The core
(``layout/core.py``) stacks the out driver, the clamp, the OTA, the sampler and row 0's pixel, and the
column (``layout/column.py``) stacks pixels 1 to 15 on it at the same 15 um pitch, so the column line
runs straight up through every pixel to the column sink above the top row, away from the clamp node.
Each row slice abuts its pixel, and the slice's sel_h, vrst and RDR lines run straight on into the
pixel on met1, with the slice's switching nodes at the side away from it. Left of the core are the
fan of strobe and bias lines on met3 and the stack of eight switch shifters, and the bias sits below
the core. The supplies run up a met3 bus along the left edge, every logic input and sel line enters
at the left edge on met2, out leaves at the bottom edge and each pd is labelled at its pixel. Every
cell and the column pass the kit's KLayout DRC deck, Magic's full DRC and netgen LVS
(``signoff run signoff/drawn.toml``).

The macro (``layout/burstpixelcolumn.py``) places the column at its top and the routed sequencer's
GDS from the flow 26 um below the column's bottom edge (the bias), so the 1.8 V wells keep well
clear of the thick-oxide marker and the logic lies more than 96 um from the sampler and 228 um
from row 0's pixel. A substrate tap ring tied to vss surrounds the sequencer 1 um from its die edge.
The sequencer's strobe and sel outputs leave its top edge on met2 in the order of the column's
inputs, and each runs straight up a channel of met3 lines left of the column's left edge, then
enters the column on met2 at its input, so no wire of the sequencer's crosses the column, its sense
nodes, Cs, Cr, Cc or the clamp node. vddl reaches the sequencer's met4 power stripes through a met5
bar, vss its ground stripes and the tap ring through a met4 bar above it, both from the column's
supply bus. The supplies leave at the top edge, each pd on a met1 line from its pixel to the right
edge (1.5 fF of wiring added to the sense node), and out and the logic pins at the bottom edge. The
macro passes both DRC decks (the rules between the 1.8 V and 5 V wells among them) and LVS against
``cells/burstpixelcolumn.sp``, which holds the column and the flow's netlist on the kit's cells.

.. image:: burstpixelcolumn.png

The macro, sequencer and its tap ring at the bottom, the channel to its upper left, the column above.

The chip must route nothing over the macro, on any layer. Cs, Cr and the clamp node are MIM top
plates on met4 with nothing above them, and one 1.6 um met5 wire across Cs couples about 6 fF, so a
1.8 V edge during the hold would move the held sample by about 11 mV. The LEF abstract
(``build/views/burstpixelcolumn.lef``, written by ``scripts/write_lef.py`` through Magic) therefore
covers the whole outline with obstructions on li1 and met1 to met5, leaving only each pin's shape at
the edge, and carries the gate area of clk, rst_n and wake_req for the antenna check. The Liberty
files (``build/views/burstpixelcolumn_slow.lib`` and ``_fast.lib``, by ``scripts/liberty.py``) take the
timing arcs of clk, rst_n, wake_req, valid and busy from OpenSTA's timing model of the routed
sequencer, written at each of the flow's two corners with that corner's library alone and without
the constraints' output load, so that each view's clk arcs give the delay at its own corner for the
chip's load on the pin, and each view's nom_voltage and vddl are its corner's (1.60 V slow, 1.95 V
fast). The views bench compares the arcs with the routed sequencer timed at each corner alone: at
0.02 pF, clk to busy rises in 3.250 ns slow and 1.060 ns fast and clk to valid in 2.706 and
0.891 ns, each view within 0.1 ps of its corner. The files declare every other pin with its direction and the wiring
capacitance that the macro's extraction gives it (about 210 fF on vrst, 199 fF on vrdrh, 154 fF
on vrdrl, 2.3 fF on each pd and 44 fF on out), with vdd, vddl and vss as pg_pins. ``tests/test_pins.py``
compares the pins and directions of the GDS labels, the LEF, both Liberty files and the model.

The extraction holds capacitance only, with one ideal ground, so it shows the wiring's coupling and
connectivity, and not the coupling of the sequencer's switching into the column through the
substrate. The tap ring and the 26 um gap are there for that, and no figure here measures it.

.. list-table:: Drawn cells
   :header-rows: 1

   * - Cell
     - Size (um)
     - Contents
   * - burstpixelcolumn
     - 149.8 x 558.8
     - the column and the routed sequencer in its tap ring
   * - column
     - 108.5 x 460.7
     - everything below, with the wiring between
   * - core
     - 64.9 x 146.9
     - row 0's pixel, sampler, OTA, clamp, out driver
   * - pixel
     - 15.0 x 15.0
     - M1 (2/10), follower, select
   * - row_slice
     - 21.1 x 15.0
     - one level shifter and one RDR driver
   * - level_shifter
     - 13.55 x 15.0
     - input inverter on vddl, cross-coupled latch, two output buffers
   * - rdr_driver
     - 7.55 x 15.0
     - NAND of sel_h and rdr_h to vrdrh and vrdrl
   * - bias
     - 31.8 x 64.5
     - beta multiplier (1:4 pair in common centroid, Rset one straight res_high_po with dummies),
       start-up latch, outputs
   * - column_sink
     - 33.4 x 16.8
     - cascoded 1:4 mirror, mirror and cascode rows interdigitated with dummies, enable switch
   * - sampler
     - 52.0 x 38.5
     - Cs, Cr and their transmission gates
   * - ota
     - 39.1 x 18.5
     - two-stage Miller OTA
   * - clamp
     - 28.0 x 34.4
     - Cc and the clamp switch
   * - driver
     - 43.4 x 22.0
     - class-AB out driver

The pixel's sense node lies between the vrst line and the vss line. In the column's extraction it has
0.50 fF to vss, 0.21 fF to vrst and under 0.04 fF to every other net, with none to sel, col or any
net of the readout, the same in row 0 inside the core as in row 15. The extraction holds capacitance only, with one
ground, so it shows the wiring's coupling and connectivity and not coupling through the substrate.

.. image:: column.png

The drawn column, bias at the bottom, the core above it with the switch shifters and the supply bus
to its left, then the sixteen rows with their slices and the column sink at the top.

.. image:: core.png

The drawn core, pixel at the top, then the sampler, the OTA, the clamp and the out driver.
