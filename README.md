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
| Model against transistors (mV) | at most 10 | open | open | open |
| Sequencer bench failures, reset unknowns, flow slack and violations | as locked | open | | |

Source: the drawn core and the sixteen pixels from their extraction, with the column sink, bias,
level shifters and RDR drivers as schematics (signoff's own tables call such a mixed netlist
"schematic"). The bias start-up is the one figure from schematics alone, because its bench holds
only the bias and the sink. Run: `.ci/run` (`make check`) on a clean clone of commit 4b1c18a with
an empty HOME and the locked files beside it, 8 cores, repeated at commits 38952c8 and
325e841 with the same figures, verdict SIGNOFF OPEN for
`signoff/burstpixelcolumn.toml`, on the model, sequencer bench and flow rows only, and SIGNOFF PASS
for the drawn core (`signoff/core.toml`: DRC in both decks, LVS, extraction, its own swing row of
407 to 504 mV and the planted layout fault). Rows of our own from the design reviews (co-simulated
output walk, one burst per request, row 0 error at 1 nA and 1 pA, dark row, valid-window droop,
out with a switched sampling load, sink step and slow supply ramp) are met in the same run and
listed in `doc/design_review.rst`. The model, the sequencer's own bench and its flow are not built
yet and stand in `signoff/pending`.

The corrected output of every row of the column bench against its photocurrent is drawn in
`doc/transfer.png`, and out, valid and busy through one burst at tt in `doc/burst.png`. Both come
from the column bench tables of the same run, drawn by `doc/plots.py`. `doc/core.png` is the core
as drawn, rendered from the same run's GDS by `layout/render.py`.

## Running it

On a machine with the tools listed below and `PDK_ROOT` pointing at a folder that holds sky130A:

    make column CORNER=tt     # builds the sequencer and runs one wake, sixteen rows and one sleep
    make check                # builds everything, runs the own tests, then signoff run on each configuration

Other targets: `make mc SEED=7` (the fixed-seed mismatch set at tt, FPN before and after
correction at 1 pA, 1 nA and 1 uA), `make wake CORNER=ss` (wake edge to the first valid sample),
`make layout` (draws the core into build/gds, runs DRC, LVS, extraction and the core's own row by
`signoff run signoff/core.toml`, then reruns the swing, OTA, wake and column benches on the
extraction), `make crossings` (the short benches at the crossings of the supply, temperature and
passive ranges, outside CI), and `make swing`, `make bias`, `make ota`, `make powerdown` and
`make cosim_walk` with `CORNER=` tt, ss (ss_cold) or ff (ff_hot).

## Tools

The project needs `signoff`, the sign-off command that judges it. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`. Besides it: ngspice 45 with XSPICE and `vlnggen`, Verilator,
Yosys with read_slang, Magic and netgen (which signoff runs for DRC, LVS and extraction), gcc,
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
| benches/ | ngspice decks, the co-simulation fixture, `readout.py`, which measures the column and swing benches, and `crossings.toml`, the configuration of `make crossings` |
| scripts/ | conversion of the synthesised sequencer to a transistor-level netlist |
| signoff/ | the column's configuration with its locked limits, the drawn core's configuration (core.toml) and the list of open items |
| tests/ | own tests, and the planted faults in tests/faults/ |
| doc/ | datasheet (pins, timing, characteristics), design review, budgets and design notes |
