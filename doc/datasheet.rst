burstpixelcolumn datasheet
==========================

burstpixelcolumn is one readout column of sixteen logarithmic 3T pixels with reset-drain double
sampling. Each pixel's reset gate sits at vrst, so its sense node settles where the reset transistor
M1 carries the photocurrent, about 60 mV lower for each decade at room temperature. A burst reads
the source follower twice, once at that level (vs) and once while the pixel's reset drain is pulled
to vrdrl, which clamps the sense node near vrdrl (vr). The difference vs - vr no longer holds the
offsets of the follower, the select switch or the column. A clamp turns it into a level against
vrdrl, and a unity-gain driver presents it on ``out`` as vrdrl - out = k (vs - vr).

The core (one pixel, the sampler, the OTA, the clamp and the out driver) is drawn, and the column
uses the drawn pixel for all sixteen rows. Unless a figure says otherwise it comes from the
extracted core and pixels, with the column sink, the bias, the level shifters and the RDR drivers
as schematics. A real-number SystemVerilog model of the macro (``model/burstpixelcolumn.sv``) serves
chip-level simulation.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Use
   * - vdd, vss
     - 4.5 to 5.5 V, 0
     - readout, drivers, bias
   * - vddl
     - 1.62 to 1.98 V
     - sequencer and level-shifter inputs
   * - vrst
     - 4.5 V fixed
     - reset gate of every pixel
   * - vrdrh
     - equal to vdd
     - RDR high level, carries the photocurrent
   * - vrdrl
     - 2.2 V fixed
     - RDR low level, clamp reference and OTA-input reset level
   * - pd[15:0]
     -
     - sense nodes, where the photodiodes connect
   * - clk, rst_n, wake_req
     - vddl
     - 10 MHz clock, asynchronous reset (low), burst request
   * - out
     - 1.2 to 2.2 V
     - corrected sample, read as vrdrl - out while valid is high. Driven by the out driver during a
       burst, which settles a sampling load of 0.5 pF switched on at valid's rise from either rail
       to within 1 mV before valid falls. High impedance in sleep, where it keeps whatever its load
       holds.
   * - valid, busy
     - vddl
     - out is valid, a burst is running

vrst and vrdrl are fixed levels that do not follow vdd. vrdrl = 2.2 V lies 0.45 V below the sense
node at 1 uA at ss_cold (2.65 V), and the column line at the reference sample stays at 0.87 V or
more there, 0.37 V above the level down to which the column sink holds its current (swing bench,
extracted core, in the run named under Characteristics).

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
     - 4.5 V
   * - vrdrl
     - 2.2 V
   * - clk
     - 10 MHz, the row timing below assumes it
   * - Photocurrent of a pixel
     - 1 pA to 1 uA, on a photodiode of 35 fF
   * - Load on out
     - up to 0.5 pF, switched on at valid's rise from either rail
   * - Interval between bursts
     - at least 5 ms where pixels sit near 1 pA (see Pixel recovery)

The corners of every figure below are tt (5.0 V, 1.8 V, 25 C), ss_cold (ss, 4.5 V, 1.62 V, -20 C,
resistors and capacitors high) and ff_hot (ff, 5.5 V, 1.98 V, 85 C, resistors and capacitors low).

Operation
---------

A burst starts on a rising edge of wake_req, which is synchronised in two flip-flops. The request
must stay high until busy rises, and it must be seen low again before another burst can start, so a
request held high gives one burst and no more. en and busy rise two clock cycles after the edge is
caught. For 20 cycles the bias and the OTA settle while s1, s2, rz and cl are closed with no row
selected, so Cs, Cr, the OTA input and the clamp node start every burst from known levels. Rows 0
to 15 follow, 18 cycles each, and one more period completes row 15. en and busy fall one cycle
after the last valid window closes, and every output of the sequencer is then 0.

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
     - rz low
   * - 10
     - rs high (OTA follows Cs), s2 high (Cr tracks the reference)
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
no other strobe switches. A consumer can therefore sample out anywhere in the window or on valid's
falling edge. The first valid sample comes 43 cycles after the clock edge that catches the request,
and each further one 18 cycles later.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Corrected swing, 1 pA to 1 uA
     - 455 mV
     - 407 mV
     - 504 mV
     - at least 250 mV
   * - Residual FPN, worst of 1 pA, 1 nA and 1 uA, worst of 6 samples
     - 0.33 %
     - 0.37 %
     - 0.30 %
     - at most 1.5 % (0.6 % stretch)
   * - FPN reduction, least of 6 samples
     - 86.2 %
     - 86.1 %
     - 85.9 %
     - at least 75 %
   * - Wake request to first valid sample
     - 4.35 us
     - 4.35 us
     - 4.35 us
     - at most 5 us
   * - Row interval
     - 1.80 us
     - 1.80 us
     - 1.80 us
     - at most 2 us
   * - Bias start-up to 95 %
     - 0.22 us
     - 0.23 us
     - 0.20 us
     - at most 2 us
   * - Column sink current
     - 8.0 uA
     - 6.1 uA
     - 11.3 uA
     -
   * - Active current (vdd, vrdrh, vrdrl, vrst), photocurrent excluded
     - 70.4 uA
     - 50.7 uA
     - 99.2 uA
     - at most 80 uA at tt
   * - Power-down current, all five supplies, dark, clock stopped
     -
     -
     - 16.8 nA
     - at most 200 nA at ff_hot
   * - Phase margin, worst of the OTA (clamp load, ota_in at 0.8 and 2.2 V) and the out driver
       (0.5 pF and no load, input at 1.15 and 2.35 V)
     - 78.1 deg
     - 79.6 deg
     - 78.1 deg
     - at least 55 deg
   * - Unity-gain frequency, OTA with the clamp load
     - 11.3 MHz
     - 9.1 MHz
     - 14.1 MHz
     -
   * - Unity-gain frequency, out driver with 0.5 pF
     - 13.5 MHz
     - 11.0 MHz
     - 17.0 MHz
     -
   * - out with 0.5 pF switched on at valid's rise from either rail, against no load, read 20 ns
       before valid falls
     - 0.010 mV
     - 0.019 mV
     - 0.026 mV
     - at most 1 mV
   * - Row 0 against row 15, equal photocurrent, worst of 1 nA (capacitors from either rail) and
       1 pA
     - 0.27 mV
     - 0.68 mV
     - 0.43 mV
     - at most 2 mV

Every figure of the table but the bias start-up and the sink current (bias bench, schematics
alone) comes from the extracted core and pixels, with the sink, the bias, the level shifters and
the RDR drivers as schematics, in ``.ci/run`` (``make check``) on a clean clone
of commit 4b1c18a. They are read from its row table or, for the sink current, the unity-gain
frequencies and the active current away from tt, from the logs of its bias, OTA and column benches.
The drawn core is 64.9 x 143.4 um, with the pixel at a 15 um pitch (``doc/core.png``).

Pixel recovery and burst interval
---------------------------------

Pulling RDR low discharges the sense node to vrdrl, and after the pulse M1 recharges it toward its
logarithmic level with a current that falls as the node approaches it. A pixel at 1 pA is within
10 mV of its level 1.6 ms after the pulse, within 5 mV after 2.3 ms and within 1 mV after 4.1 ms
(pixel with 35 fF on pd at tt, by-hand ngspice transient of 20 ms). At 10 pA these times are ten
times shorter. Bursts should therefore be at least 5 ms apart where the scene holds pixels near
1 pA, or the darkest rows read high.

Sense-node leakage
------------------

M1's source is the only diffusion on the sense node, also in the drawn pixel, so its leakage stays
below the 1 pA test point. In the column bench at ff_hot a dark row reads 31.6 mV above the same
row at 1 pA (extracted, in the run named under Characteristics), and in a by-hand operating point of
one schematic pixel at ff, 85 C the sense node moves 39 mV between 0 and 1 pA, which corresponds to
about 0.4 pA of leakage. ngspice's default gmin of 1 pS would add 3 pA at the
sense node, so every simulation of this macro runs with gmin = 1 fS.

Layout
------

The core is drawn by ``layout/core_layout.py`` and passes the kit's KLayout DRC deck, Magic's full
DRC and netgen LVS for each of its cells and for the whole (``signoff run signoff/core.toml``). The
cells are stacked with the pixel on top, so pixels 1 to 15 continue the column line upward at the
same 15 um pitch. The row lines (rdr, vrst, sel) run across the pixel on met1 and enter the core at
its left edge, like every strobe, bias and enable pin. vdd, vss, vrdrl and en run up a met3 channel
along the left edge and are pinned at its foot, out is pinned at the bottom edge and col and pd at
the pixel.

The pixel's sense node lies between the vrst line and the vss line. Its extracted wiring
capacitance is 0.50 fF to vss, 0.21 fF to vrst and under 0.04 fF to every other net, with none to
sel, col or any net of the readout, so row 0 inside the core reads like the other rows.
