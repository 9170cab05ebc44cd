* ota: two-stage Miller amplifier with PMOS input
.subckt ota inp inn out ibias en vdd vss

* bias
* 2 uA reference, L = 3 um for mirror accuracy without a slow ibias node
XMb ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
* minimum size, off while en is high
XMen ibias en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* input stage
* three reference units, 6 uA tail for 20 V/us into the Miller capacitor
XMt tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 m=3
* The pair's bulk is tied to tail, so its threshold carries no body effect and the input reaches 2.8 V at vdd = 4.5 V.
* strong inversion (gm/Id near 7) keeps gm1/Itail low, so slew and GBW come from one Cm
XM1 o1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=2
* matches XM1, interleaved with it (ABBA)
XM2 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=2
* 0.5 uA per square, same density as XM5 for low systematic offset
XM3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=2
* matches XM3, interleaved with it (ABBA)
XM4 o1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=2

* output stage
* 16/3 of XM3 at the same density, gm near 200 uS for the second pole, eight fingers
XM5 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8
* eight reference units, 16 uA
XM6 out ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 m=8

* compensation
* about 11 kohm, puts the zero near the second pole
XRz o1 mz vss sky130_fd_pr__res_high_po w=0.35 l=10
* about 0.3 pF, sets GBW near 12 MHz
XCm mz out sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends ota
