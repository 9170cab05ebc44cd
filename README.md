# burstpixelcolumn

burstpixelcolumn is a hard macro for an always-on vision sensor on SKY130: one readout column of
sixteen logarithmic 3T pixels. On a request it wakes its readout from power-down, reads every pixel
twice, once at its logarithmic level and once with the pixel's reset drain (RDR) pulled low as a
reference, and puts the difference on `out` for each row before it sleeps again. Because the pixel
is never reset, correlated double sampling cannot remove its offsets, and the reset-drain reference
does that instead. Circuits run on the kit's 5 V devices (g5v0d10v5) from 4.5 to 5.5 V, and the
sequencer uses sky130_fd_sc_hd cells at 1.8 V.

```
 vrst  vrdrh/vrdrl                    vdd 5 V                                   vddl 1.8 V
   |     |                              |                                           |
 +-v-----v---+ col +---------+ ota_in +-+----------+ drive +-------+ hold +--------+  |
 | pixel x16 |---->| sampler |------->| ota (buf)  |------>| clamp |----->| driver |--> out (read against vrdrl)
 +-----^-----+  |  | Cs  Cr  |        +------^-----+       +---^---+      +--------+  |
       |        |  +----^----+               |                 |      class-AB out   |
 rdr nand x16   column_sink   s1 s2 rs rr rz |             cl  |            +------+----+
 sel shifters x16 <---- switch shifters x8 <-+-----------------+------------| sequencer |<- clk, rst_n, wake_req
       bias (beta multiplier, start-up, en) feeds sink, ota and driver      +-----------+-> valid, busy
```

The whole column is drawn: sixteen pixels at a 15 um pitch, each with its row slice (one sel level
shifter and one RDR driver) abutting it, the readout core (row 0's pixel, the sampler, the OTA, the
clamp and the class-AB out driver), the eight switch shifters, the bias and the column sink. Each
cell is drawn by its own file in `layout/`, and `layout/column.py` places and wires them into one
cell of 108.5 x 460.7 um (`doc/column.png`). Every transistor bench that holds the column simulates
its flat extraction, with only the sequencer co-simulated as RTL.

The hard macro, `burstpixelcolumn` (149.8 x 558.8 um, `doc/burstpixelcolumn.png`), adds the sequencer
below the column: its RTL goes through the stock OpenROAD flow with its pins placed to meet the
column, and `layout/burstpixelcolumn.py` places the flow's GDS 26 um under the column inside a
substrate tap ring and wires its outputs up to the shifters' inputs. The sequencer gates its own
clock in sleep with the kit's clock-gate cell, behind an OR that holds the gate's clock input in
sleep, and catches wake_req on a flip-flop clocked by the
request, so clk may run or stop in sleep. `make views` writes the macro's LEF abstract (obstruction
over the whole outline on li1 to met5, pins at the edge) and its Liberty files at the slow and fast
corners, whose timing arcs come from the routed sequencer; the model in `model/` has the same pins.
The power-down and macro benches simulate the extracted macro with the routed sequencer's kit cells
on transistors.

## Results

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
| --- | --- | --- | --- | --- | --- |
| Rows read in photocurrent order, wake to sleep | at least 16 | 16 | 16 | 16 | 16 |
| Residual FPN at 1 pA, worst of 6 samples (%) | at most 1.5 | 0.358 | 0.397 | 0.317 | 0.327 |
| Residual FPN at 1 nA, worst of 6 samples (%) | at most 1.5 | 0.358 | 0.396 | 0.316 | 0.317 |
| Residual FPN at 1 uA, worst of 6 samples (%) | at most 1.5 | 0.334 | 0.377 | 0.299 | 0.300 |
| Residual FPN, worst current (stretch, %) | at most 0.6 | 0.358 | 0.397 | 0.317 | 0.327 |
| FPN reduction at 1 pA, least of 6 samples (%) | at least 75 | 84.0 | 84.1 | 84.3 | 83.8 |
| FPN reduction at 1 nA, least of 6 samples (%) | at least 75 | 84.0 | 84.1 | 84.4 | 84.1 |
| FPN reduction at 1 uA, least of 6 samples (%) | at least 75 | 85.0 | 84.8 | 85.2 | 85.0 |
| Corrected swing, 1 pA to 1 uA (mV) | at least 250 | 455 | 407 | 503 | 487 |
| Wake edge to first valid sample (us) | at most 5 | 4.35 | 4.35 | 4.35 | 4.35 |
| Further valid samples, interval (us) | at most 2 | 1.80 | 1.80 | 1.80 | 1.80 |
| Bias start-up to 95 % (us) | at most 2 | 0.254 | 0.266 | 0.234 | 0.291 |
| Power-down current, all supplies, clock stopped (nA) | at most 200 |  |  | 32.4 |  |
| Sleep current with the clock running, vddl (nA) | at most 200 | 0.7 | 0.1 | 30.4 | 0.6 |
| Sleep current with the clock running, all supplies (nA) | at most 200 | 0.7 | 0.1 | 33.3 | 1.2 |
| Active current of vdd, vrdrh, vrst and vrdrl, photocurrent excluded (uA; vddl draws a further 26.1 uA during a burst at tt, macro bench) | at most 80 | 63.3 |  |  |  |
| OTA and out driver phase margin, worst case (deg) | at least 55 | 78.2 | 79.8 | 78.0 | 81.3 |
| Model against transistors, worst of five check photocurrents (mV) | at most 10 | 4.89 | 5.11 | 4.50 | 4.15 |
| Shipped model against transistors, same photocurrents (mV) | at most 10 | 4.89 |  |  |  |
| Shipped model's idd against the active current with vddl of the column in the model bench (%) | at most 1 | 0.00 |  |  |  |
| Model idd against the active current with vddl of the column in the model bench (%) | at most 1 | 0.00 | 0.00 | 0.00 | 0.00 |
| Model's active current with vddl (uA; its sequencer current is about 13 uA below the macro's, open, so the macro draws about 89 uA from all supplies at tt) | at most 80 | 76.7 |  |  |  |
| Row 0 against row 15, 1 nA, 1 pA and 1 uA (mV) | at most 2 | 0.59 | 1.23 | 0.38 | 1.26 |
| Row 0 against the median of rows 1 to 14, 1 nA and 1 pA (mV) | at most 1 | 0.47 | 0.36 | 0.38 | 0.63 |
| Row 0 against the median of rows 1 to 14, 1 uA (mV, open) | at most 1 | 0.67 | 1.29 | 0.21 | 1.32 |
| out settled to 1 mV after 1 pF is switched on from either rail (ns) | at most 150 | 70.2 | 91.1 | 63.9 | 84.4 |
| Out driver phase margin, 1 pF and no load (deg) | at least 55 | 71.9 | 74.3 | 68.9 | 72.5 |
| Checkerboard against uniform reads, worst row (mV) | at most 2 | 1.10 | 1.23 | 0.77 | 0.56 |
| Macro, sequencer on transistors: row 0 (1 pA) against row 1 (1 uA) (mV) | at least 250 | 457 |  |  |  |
| Macro, sequencer on transistors: wake edge to first valid sample (us) | at most 5 | 4.35 |  |  |  |
| Sense node movement before the wake request, worst transient bench (mV) | at most 0.1 | 0.0200 | 0.0000 | 0.0007 | 0.0000 |
| Drawn column alone: swing of row 0 (1 pA) against row 1 (1 uA) (mV) | at least 250 | 457 | 406 | 505 | 487 |
| Column sink: current lost from col 1.9 V to 0.7 V (%) | at most 2 | 0.13 | 0.11 | 0.16 | 0.13 |
| Bias alone: start-up to 95 % (us) | at most 2 | 0.230 | 0.244 | 0.210 | 0.262 |
| Level shifter delay into 200 fF, worst with vddl 1.62 V and vdd 5.5 V (ns) | at most 20 | 5.46 | 6.18 | 5.04 | 7.40 |
| RDR line against vrdrl with 1 uA (mV) | at most 10 | 1.98 | 1.85 | 2.45 | 2.67 |
| Sequencer bench failures, unknown outputs after reset | at most 0 each | 0, 0 | | | |
| Sequencer flow: setup slack, hold slack (ns), route violations | at least 0, at least 0, at most 0 | 8.05, 0.164, 0 | | | |
| Small top through the macro's views: route violations, intrusions, setup slack slow, hold slack fast (ns) | at most 0, at most 0, at least 0, at least 0 | 0, 0, 76.8, 0.157 | | | |
| Liberty views against the routed sequencer at their own corners: clk arcs slow, fast (ns), nom_voltage and vddl (V) | at most 0.05, at most 0.05, at most 0.005 | 0.0000, 0.0001, 0 | | | |

Source: the whole column from its flat extraction, with the sequencer co-simulated as RTL. In
`values.csv` of a models configuration signoff marks such rows "configured" (every listed cell from
its layout), and its table reports them as met or missed without "on the schematic". The power-down,
sleep and macro rows simulate the whole extracted macro, the sequencer's routed kit cells included,
on transistors; the macro rows run at tt in CI, and `doc/budget.rst` gives the other corners. The
rows of the drawn cells alone and the macro rows are in `signoff/drawn.toml`, which also holds every
drawn cell and the macro to DRC in both decks, LVS, extraction and the LEF check. The model rows compare the model in
Icarus with the transistor column at each corner, the refitted copy at every corner and the shipped
one at tt. The sequencer rows come from the RTL in Icarus and from the block routed by the stock
OpenROAD flow, timed at its slow and fast Liberty corners with a 5 % derate, and the small top's rows
from the stock flow placing the macro from its LEF, Liberty and GDS.

Run: `.ci/run` (`make check`) on a clean clone of commit 2176226 with an empty HOME and the locked
files beside it, 8 cores, 34 min 18 s and 231 CPU minutes with both configurations at once, and 97
full-burst transients (budget in `doc/budget.rst`; on 2 cores it would take about 110 to 135
minutes against CI's 120, which is open). Its
verdicts are SIGNOFF OPEN for `signoff/burstpixelcolumn.toml`, with its three planted faults caught
and one row open, and SIGNOFF PASS for `signoff/drawn.toml`, with its planted layout fault caught.
The open row, one of our own, is row 0 against rows 1 to 14 with every pixel at 1 uA, which reads
1.32 mV at ss_hot against 1 mV. It stands in `signoff/pending` with the model's sequencer current,
which comes from the netlist without wiring, CI's cost on 2 cores, the noise estimate, a crossing at
which the out driver does not settle its load, and the two pieces of later work that the
specification names. Every row of the specification is met at the four corners; at the crossing
ss, -20 C, vdd 5.5 V, vddl 1.62 V out fails to settle its load within the valid window.

Rows of our own from the design reviews are in `doc/design_review.rst` and the two configurations:
the co-simulated output walk, one burst per request, row 0 against row 15 and against rows 1 to 14,
the dark row, valid-window droop, out with a switched sampling load and its settling, the driver's
phase margin with 1 pF, the checkerboard read, sink step, slow supply ramp, supply dip, the model's
active current, its idd against the column and the shipped model, sleep current with the clock running, the
macro's row 0 and row 1 read with its sequencer on transistors, the small top's routing and timing
through the macro's views, each Liberty view's clk arcs and header against the routed sequencer at
the view's own corner, and in every transient bench the
movement of its slowest nodes before the first stimulus, which shows that the run started from the
DC solution.

`doc/datasheet.rst` gives pins, timing, operating conditions and every characteristic with its
minimum, typical and maximum, the model's equations and fitted parameters, the cell sizes, and a
temporal-noise estimate from `.noise` (about 0.88 mV rms for one corrected sample at tt, an
estimate, from `make noise` at commit 5398327, before the class-AB driver; the bench stops on the
driver's enable device now and was not rerun, see `signoff/pending`). Its plots are drawn by `doc/plots.py` from the folders of the
run above: the corrected output against photocurrent at the four corners with the model over it
(`doc/transfer.png`), FPN before and after correction per pixel (`doc/fpn.png`) and one burst from
the wake edge (`doc/burst.png`). `doc/column.png` is the drawn column, rendered from the GDS by
`layout/render.py`.

## Running it

On a machine with the tools listed below and `PDK_ROOT` pointing at a folder that holds sky130A:

    make column CORNER=tt     # builds the sequencer and runs one wake, sixteen rows and one sleep
    make check                # builds everything, runs the own tests, then signoff run on each configuration

Other targets: `make mc SEED=7` (the fixed-seed mismatch set at tt, FPN before and after
correction at 1 pA, 1 nA and 1 uA), `make wake CORNER=ss` (wake edge to the first valid sample),
`make gds` (draws every cell into build/gds), `make layout` (draws every cell, runs DRC, LVS,
extraction and the drawn cells' own rows by `signoff run signoff/drawn.toml`, then reruns the swing,
OTA, wake and column benches on the extraction), `make crossings` (the short benches at the crossings of the supply, temperature and
passive ranges, outside CI), `make model` (fits the real-number model to the extracted column at
one corner, runs it in Icarus and prints its parameters and its errors at 3 pA, 50 pA, 2 nA, 70 nA
and 600 nA, as fitted and as shipped), `make model_fit RUN=build/signoff/burstpixelcolumn
SOURCE="..."` (writes `model/burstpixelcolumn_fit.svh` and the datasheet's model table from the
model folders of a whole run), `make logic` (the sequencer's self-checking bench and reset test in Icarus),
`make flow` (the sequencer through the stock OpenROAD flow into build/flow), `make routed` (the
flow's final netlist on the kit's cells as SPICE), `make views` (the macro's LEF and Liberty files
into build/views), `make macro` (the extracted macro with its sequencer on transistors up to the end
of row 1's valid window, as in CI), `make macro_burst` (the same deck through a whole burst, outside
CI, see `doc/budget.rst`), `make chip_top` (the small top that places the macro), `make noise` (the
temporal-noise estimate, outside CI), and `make swing`, `make bias`, `make ota`, `make powerdown`
and `make cosim_walk`. Targets that simulate transistors take `CORNER=` tt (the default), ss
(ss_cold) or ff (ff_hot).

A chip-level simulation uses `model/burstpixelcolumn.sv` with `rtl/sequencer.sv`, for example
`iverilog -g2012 -I model model/burstpixelcolumn.sv rtl/sequencer.sv top.sv`. The model has the
macro's pins: supplies as inout wires, vrst, vrdrh, vrdrl and the sixteen photocurrents as
real inputs (pd[0] to pd[15] each the current that a photodiode draws), out as a real output, and clk, rst_n, wake_req, valid and busy as logic. Its parameters default
to the tt fit in the generated `model/burstpixelcolumn_fit.svh`, which holds the fit of every corner;
the datasheet lists them.

## Tools

The project needs `signoff`, the sign-off command that judges it. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`. Besides it: ngspice 45 with XSPICE and `vlnggen`, Verilator,
Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts with OpenROAD (named by
`FLOW_HOME`), Magic and netgen (which signoff runs for DRC, LVS and extraction), gcc,
GNU make, Python 3 (standard library only, plus matplotlib for `doc/plots.py`) and a Python with
the klayout module for the layout script, named by `PYTHON_EXE` (`.ci/run` installs the module
from PyPI where that Python lacks it).

The co-simulation library is built from a copy of ngspice's Verilator shim in `build/shim`,
patched by the Makefile, because the shim as installed can drop the first rising edge of an output
(see `doc/design_notes.rst`). Nothing of ngspice's is kept in the repository.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit per block, with row_slice.sp, core.sp and column.sp above the leaves |
| layout/ | one klayout.db drawing file per cell (pixel, sampler, ota, clamp, driver, column_sink, bias, level_shifter, rdr_driver), the drawing helpers in `draw.py`, the assemblies in `row_slice.py`, `core.py`, `column.py` and `burstpixelcolumn.py` (the macro, with its pin list in `burstpixelcolumn_pins.tsv`), and `render.py`, which draws the PNG files in doc/ from the GDS |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the real-number SystemVerilog model of the column and its generated fit file |
| flow/ | the script, configuration, pin placement, power grid and constraints that take the sequencer through the stock OpenROAD flow, and in `flow/chip_top/` a small top that places the macro from its views, and in `flow/views/` the check of the Liberty views against the routed sequencer at each view's corner |
| benches/ | ngspice decks, the co-simulation fixture, `readout.py`, which measures the column and swing benches, `model.py`, the model bench, `noise.py`, which adds up the noise estimate, the sequencer's benches in `logic/`, and `crossings.toml`, the configuration of `make crossings` |
| scripts/ | conversion of the synthesised and routed sequencer to a transistor-level netlist, the LEF and Liberty writers and the pin-list comparison of the views (`pins.py`) |
| signoff/ | the column's configuration with its locked limits, the configuration of the drawn cells (drawn.toml) and the list of open items |
| tests/ | own tests, the planted faults in tests/faults/ and the project's own test inputs in tests/cases/ |
| doc/ | datasheet (pins, timing, characteristics), design review, budgets and design notes |
