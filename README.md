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

## Results

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
| --- | --- | --- | --- | --- | --- |
| Rows read in photocurrent order, wake to sleep | at least 16 | 16 | 16 | 16 | 16 |
| Residual FPN at 1 pA, worst of 6 samples (%) | at most 1.5 | 0.322 | 0.367 | 0.304 | 0.332 |
| Residual FPN at 1 nA, worst of 6 samples (%) | at most 1.5 | 0.314 | 0.355 | 0.294 | 0.309 |
| Residual FPN at 1 uA, worst of 6 samples (%) | at most 1.5 | 0.310 | 0.354 | 0.277 | 0.301 |
| Residual FPN, worst current (stretch, %) | at most 0.6 | 0.322 | 0.367 | 0.304 | 0.332 |
| FPN reduction at 1 pA, least of 6 samples (%) | at least 75 | 88.8 | 88.5 | 88.3 | 86.9 |
| FPN reduction at 1 nA, least of 6 samples (%) | at least 75 | 89.0 | 88.9 | 88.6 | 87.9 |
| FPN reduction at 1 uA, least of 6 samples (%) | at least 75 | 89.1 | 88.9 | 89.3 | 88.3 |
| Corrected swing, 1 pA to 1 uA (mV) | at least 250 | 455 | 407 | 503 | 486 |
| Wake edge to first valid sample (us) | at most 5 | 4.35 | 4.35 | 4.35 | 4.35 |
| Further valid samples, interval (us) | at most 2 | 1.80 | 1.80 | 1.80 | 1.80 |
| Bias start-up to 95 % (us) | at most 2 | 0.218 | 0.234 | 0.202 | 0.253 |
| Power-down current, all supplies (nA) | at most 200 |  |  | 18.2 |  |
| Active current, photocurrent excluded (uA) | at most 80 | 64.5 |  |  |  |
| OTA and out driver phase margin, worst case (deg) | at least 55 | 78.2 | 79.6 | 78.1 | 81.2 |
| Model against transistors, worst of five check photocurrents (mV) | at most 10 | 5.31 | 4.88 | 4.05 | 4.15 |
| Row 0 against row 15 (mV) | at most 2 | 0.65 | 0.28 | 0.51 | 0.63 |
| Row 0 against the median of rows 1 to 14 (mV) | at most 1 | 0.58 | 0.28 | 0.52 | 0.64 |
| out settled to 1 mV after 1 pF is switched on from either rail (ns) | at most 150 | 70.3 | 91.6 | 63.7 | 84.8 |
| Out driver phase margin, 1 pF and no load (deg) | at least 55 | 71.9 | 74.2 | 69.0 | 72.4 |
| Checkerboard against uniform reads, worst row (mV) | at most 2 | 1.08 | 0.62 | 0.76 | 0.56 |
| Model idd against the column active current (%) | at most 1 | 0.00 | 0.05 | 0.03 | 0.01 |
| Sequencer bench failures, unknown outputs after reset | at most 0 each | 0, 0 | | | |
| Sequencer flow: setup slack, hold slack (ns), route violations | at least 0, at least 0, at most 0 | 77.7, 0.158, 0 | | | |

Source: the drawn core and the sixteen pixels from their extraction, with the column sink, bias,
level shifters and RDR drivers as schematics (signoff's own tables call such a mixed netlist
"schematic"). The bias start-up is the one figure from schematics alone, because its bench holds
only the bias and the sink. The model row compares the model in Icarus with that column at each
corner. The sequencer rows come from the RTL in Icarus and from the block routed by the stock
OpenROAD flow, timed at its slow and fast Liberty corners with a 5 % derate. Run: `.ci/run`
(`make check`) on a clean clone of commit d7d9d9d with an empty HOME and the locked files beside
it, 8 cores, 22 min 6 s and 150 CPU minutes, verdict SIGNOFF PASS for
`signoff/burstpixelcolumn.toml` (with its three planted faults caught) and for the drawn core
(`signoff/core.toml`: DRC in both decks, LVS and extraction of all six drawn cells, its own swing row
of 407 to 503 mV and the planted layout fault). The run before it, at commit 081d406, failed one
mismatch sample at ss_cold (3.25 % residual FPN at 1 pA), whose operating point had not converged;
the mc bench now starts the sample capacitors empty (design notes). The corners are tt, ss_cold,
ff_hot and ss_hot. `signoff/pending` holds no row of the specification, only the review cases left
for later builds. Rows of our own from the design reviews (co-simulated output walk, one burst per
request, row 0 against row 15 and against rows 1 to 14, dark row, valid-window droop, out with a
switched sampling load, settling of out, the driver's phase margin with 1 pF, the checkerboard read,
sink step, slow supply ramp, supply dip, the model's active current and its idd against the column)
are met in the same run and listed in `doc/design_review.rst` and `signoff/burstpixelcolumn.toml`.

`doc/datasheet.rst` gives pins, timing, operating conditions and every characteristic with its
minimum, typical and maximum, the model's equations and fitted parameters, and a temporal-noise
estimate from `.noise` (about 0.88 mV rms for one corrected sample at tt, an estimate, from
`make noise` at commit 5398327). Its plots
are drawn by `doc/plots.py` from the folders of the run at commit 0c02f41, before the class-AB driver, and were not redrawn: the corrected output against
photocurrent at the three corners with the model over it (`doc/transfer.png`), FPN before and after
correction per pixel (`doc/fpn.png`) and one burst from the wake edge (`doc/burst.png`).
`doc/core.png` is the drawn core, rendered from the GDS by `layout/render.py`.

## Running it

On a machine with the tools listed below and `PDK_ROOT` pointing at a folder that holds sky130A:

    make column CORNER=tt     # builds the sequencer and runs one wake, sixteen rows and one sleep
    make check                # builds everything, runs the own tests, then signoff run on each configuration

Other targets: `make mc SEED=7` (the fixed-seed mismatch set at tt, FPN before and after
correction at 1 pA, 1 nA and 1 uA), `make wake CORNER=ss` (wake edge to the first valid sample),
`make gds` (draws every cell into build/gds), `make layout` (draws the core into build/gds, runs DRC, LVS, extraction and the core's own row by
`signoff run signoff/core.toml`, then reruns the swing, OTA, wake and column benches on the
extraction), `make crossings` (the short benches at the crossings of the supply, temperature and
passive ranges, outside CI), `make model` (fits the real-number model to the extracted column at
one corner, runs it in Icarus and prints its parameters and its errors at 3 pA, 50 pA, 2 nA, 70 nA
and 600 nA), `make logic` (the sequencer's self-checking bench and reset test in Icarus),
`make flow` (the sequencer through the stock OpenROAD flow into build/flow), `make noise` (the
temporal-noise estimate, outside CI), and `make swing`, `make bias`, `make ota`, `make powerdown`
and `make cosim_walk`. Targets that simulate transistors take `CORNER=` tt (the default), ss
(ss_cold) or ff (ff_hot).

A chip-level simulation uses `model/burstpixelcolumn.sv` with `rtl/sequencer.sv`, for example
`iverilog -g2012 model/burstpixelcolumn.sv rtl/sequencer.sv top.sv`. Its parameters default to the
tt fit; the datasheet lists them at every corner.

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
| cells/ | one SPICE subcircuit per block, core.sp above the drawn ones, and column.sp, the whole column for the testbenches |
| layout/ | one klayout.db drawing file per drawn cell (pixel, sampler, ota, clamp, driver), the drawing helpers in `draw.py`, the core's assembly in `core.py`, and `render.py`, which draws `doc/core.png` from the GDS |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the real-number SystemVerilog model of the macro |
| flow/ | the script, configuration and constraints that take the sequencer through the stock OpenROAD flow |
| benches/ | ngspice decks, the co-simulation fixture, `readout.py`, which measures the column and swing benches, `model.py`, the model bench, `noise.py`, which adds up the noise estimate, the sequencer's benches in `logic/`, and `crossings.toml`, the configuration of `make crossings` |
| scripts/ | conversion of the synthesised sequencer to a transistor-level netlist |
| signoff/ | the column's configuration with its locked limits, the drawn core's configuration (core.toml) and the list of open items |
| tests/ | own tests, and the planted faults in tests/faults/ |
| doc/ | datasheet (pins, timing, characteristics), design review, budgets and design notes |
