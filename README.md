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
 +-v-----v---+ col +---------+ ota_in +-+----------+ drive +-------+ hold +------+  |
 | pixel x16 |---->| sampler |------->| ota (buf)  |------>| clamp |----->| ota  |--> out (read against vrdrl)
 +-----^-----+  |  | Cs  Cr  |        +------^-----+       +---^---+      +------+  |
       |        |  +----^----+               |                 |        out driver |
 rdr nand x16   column_sink   s1 s2 rs rr rz |             cl  |            +------+----+
 sel shifters x16 <---- switch shifters x8 <-+-----------------+------------| sequencer |<- clk, rst_n, wake_req
       bias (beta multiplier, start-up, en) feeds sink, ota and driver      +-----------+-> valid, busy
```

The core is drawn: one pixel, the sampler, the OTA, the clamp and the out driver, placed and wired
by `layout/core_layout.py` (`doc/core.png`). The column simulates the core and the other fifteen
pixels from their extraction, and the sink, bias, level shifters and RDR drivers as schematics.

## Results

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| Rows read in photocurrent order, wake to sleep | at least 16 | 16 | 16 | 16 |
| Residual FPN at 1 pA, worst of 6 samples (%) | at most 1.5 | 0.328 | 0.366 | 0.298 |
| Residual FPN at 1 nA, worst of 6 samples (%) | at most 1.5 | 0.330 | 0.361 | 0.297 |
| Residual FPN at 1 uA, worst of 6 samples (%) | at most 1.5 | 0.316 | 0.345 | 0.274 |
| Residual FPN, worst current (stretch, %) | at most 0.6 | 0.330 | 0.366 | 0.298 |
| FPN reduction at 1 pA, least of 6 samples (%) | at least 75 | 86.2 | 86.1 | 85.9 |
| FPN reduction at 1 nA, least of 6 samples (%) | at least 75 | 86.4 | 86.6 | 86.4 |
| FPN reduction at 1 uA, least of 6 samples (%) | at least 75 | 86.9 | 87.2 | 87.5 |
| Corrected swing, 1 pA to 1 uA (mV) | at least 250 | 455 | 407 | 504 |
| Wake edge to first valid sample (us) | at most 5 | 4.35 | 4.35 | 4.35 |
| Further valid samples, interval (us) | at most 2 | 1.80 | 1.80 | 1.80 |
| Bias start-up to 95 % (us) | at most 2 | 0.219 | 0.233 | 0.202 |
| Power-down current, all supplies (nA) | at most 200 | | | 16.8 |
| Active current, photocurrent excluded (uA) | at most 80 | 70.4 | | |
| OTA and out driver phase margin, worst case (deg) | at least 55 | 78.1 | 79.6 | 78.1 |
| Model against transistors, worst of five check photocurrents (mV) | at most 10 | 5.32 | 5.07 | 4.13 |
| Sequencer bench failures, unknown outputs after reset | at most 0 each | 0, 0 | | |
| Sequencer flow: setup slack, hold slack (ns), route violations | at least 0, at least 0, at most 0 | 77.6, 0.159, 0 | | |

Source: the drawn core and the sixteen pixels from their extraction, with the column sink, bias,
level shifters and RDR drivers as schematics (signoff's own tables call such a mixed netlist
"schematic"). The bias start-up is the one figure from schematics alone, because its bench holds
only the bias and the sink. The model row compares the model in Icarus with that column at each
corner. The sequencer rows come from the RTL in Icarus and from the block routed by the stock
OpenROAD flow, timed at its slow and fast Liberty corners with a 5 % derate. Run: `.ci/run`
(`make check`) on a clean clone of commit 0c02f41 with an empty HOME and the locked files beside
it, 8 cores, 18 min 15 s, repeated at commit 6f14d10 with the same figures (18 min 13 s), verdict
SIGNOFF PASS for `signoff/burstpixelcolumn.toml` (with its three
planted faults caught) and for the drawn core (`signoff/core.toml`: DRC in both decks, LVS,
extraction, its own swing row of 407 to 504 mV and the planted layout fault). `signoff/pending`
holds no item. Rows of our own from the design reviews (co-simulated output walk, one burst per
request, row 0 error at 1 nA and 1 pA, dark row, valid-window droop, out with a switched sampling
load, sink step, slow supply ramp, supply dip and the model's active current) are met in the same
run and listed in `doc/design_review.rst` and `signoff/burstpixelcolumn.toml`.

`doc/datasheet.rst` gives pins, timing, operating conditions and every characteristic with its
minimum, typical and maximum, the model's equations and fitted parameters, and a temporal-noise
estimate from `.noise` (about 0.88 mV rms for one corrected sample at tt, an estimate, from
`make noise` at commit 5398327). Its plots
are drawn by `doc/plots.py` from the folders of the same run: the corrected output against
photocurrent at the three corners with the model over it (`doc/transfer.png`), FPN before and after
correction per pixel (`doc/fpn.png`) and one burst from the wake edge (`doc/burst.png`).
`doc/core.png` is the drawn core, rendered from the GDS by `layout/render.py`.

## Running it

On a machine with the tools listed below and `PDK_ROOT` pointing at a folder that holds sky130A:

    make column CORNER=tt     # builds the sequencer and runs one wake, sixteen rows and one sleep
    make check                # builds everything, runs the own tests, then signoff run on each configuration

Other targets: `make mc SEED=7` (the fixed-seed mismatch set at tt, FPN before and after
correction at 1 pA, 1 nA and 1 uA), `make wake CORNER=ss` (wake edge to the first valid sample),
`make layout` (draws the core into build/gds, runs DRC, LVS, extraction and the core's own row by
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
| layout/ | the klayout.db script that draws the core and its cells, and `render.py`, which draws `doc/core.png` from the GDS |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the real-number SystemVerilog model of the macro |
| flow/ | the script, configuration and constraints that take the sequencer through the stock OpenROAD flow |
| benches/ | ngspice decks, the co-simulation fixture, `readout.py`, which measures the column and swing benches, `model.py`, the model bench, `noise.py`, which adds up the noise estimate, the sequencer's benches in `logic/`, and `crossings.toml`, the configuration of `make crossings` |
| scripts/ | conversion of the synthesised sequencer to a transistor-level netlist |
| signoff/ | the column's configuration with its locked limits, the drawn core's configuration (core.toml) and the list of open items |
| tests/ | own tests, and the planted faults in tests/faults/ |
| doc/ | datasheet (pins, timing, characteristics), design review, budgets and design notes |
