# burstpixelcolumn

burstpixelcolumn is a hard macro for an always-on vision sensor on SKY130: one readout column of
sixteen logarithmic 3T pixels. On a request it wakes its readout from power-down, reads every pixel
twice, once at its logarithmic level and once with the pixel's reset drain (RDR) pulled low as a
reference, and puts the difference on `out` for each row before it sleeps again. Because the pixel
is never reset, correlated double sampling cannot remove its offsets, and the reset-drain reference
does that instead. Circuits run on the kit's 5 V devices (g5v0d10v5) from 4.5 to 5.5 V, and the
sequencer uses sky130_fd_sc_hd cells at 1.8 V.

```
 vrst  vrdrh/vrdrl                    vdd 5 V                          vddl 1.8 V
   |     |                              |                                  |
 +-v-----v---+ col +---------+ ota_in +-+----------+ drive +-------+       |
 | pixel x16 |---->| sampler |------->| ota (buf)  |------>| clamp |--> out (read against vrdrl)
 +-----^-----+  |  | Cs  Cr  |        +------^-----+       +---^---+       |
       |        |  +----^----+               |                 |          |
 rdr nand x16   column_sink   s1 s2 rs rr rz |             cl  |     +-----+-----+
 sel shifters x16 <---- switch shifters x8 <-+-----------------+-----| sequencer |<- clk, rst_n, wake_req
       bias (beta multiplier, start-up, en) feeds sink and ota        +-----------+-> valid, busy
```

## Results

RESULTS_TABLE

Every figure above is from the schematic (estimated wire loads and junction areas, no layout yet),
made by the run named under the table. No figure comes from an extracted layout or from the model
yet. Rows still open are printed by every run from `signoff/pending`.

## Running it

On a machine with the tools listed below and `PDK_ROOT` pointing at a folder that holds sky130A:

    make column CORNER=tt     # builds the sequencer and runs one wake, sixteen rows and one sleep
    make check                # builds everything, runs the own tests, then signoff run on each configuration

Other targets: `make mc SEED=7` (the fixed-seed mismatch set at tt, FPN before and after
correction at 1 pA, 1 nA and 1 uA), `make wake CORNER=ss` (wake edge to the first valid sample),
and `make swing`, `make bias`, `make ota`, `make powerdown` and `make cosim_walk` with `CORNER=`
tt, ss (ss_cold) or ff (ff_hot).

## Tools

The project needs `signoff`, the sign-off command that judges it. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`. Besides it: ngspice 45 with XSPICE and `vlnggen`, Verilator,
Yosys with read_slang, GNU make and Python 3 (standard library only, plus matplotlib for
`doc/plot_transfer.py`).

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit per block, and core.sp and column.sp above them |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, the co-simulation fixture and `readout.py`, which measures the column benches |
| scripts/ | conversion of the synthesised sequencer to a transistor-level netlist |
| signoff/ | the configuration, its locked limits and the list of open items |
| tests/ | own tests, and the planted faults in tests/faults/ |
| doc/ | datasheet (pins, timing, characteristics), design review, budgets and design notes |
