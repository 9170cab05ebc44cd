* driver: out buffer, two-stage Miller amplifier with a floating class-AB output stage
.subckt driver inp inn out ibias en vdd vss

* The output devices are biased by two translinear loops: vdd - xtop - ibias - pg for the PMOS and
* vss - nbot - nstack - ng for the NMOS, with the floating pair XMab_p, XMab_n between pg and ng.
* When a switched load pulls out away, Cm_n and Cm_p carry the step onto both gates and one output
* device conducts hundreds of uA, while the quiescent current stays near 9 uA at tt.

* bias
* a third of XMout_p at the same density, so its Vsg sets the output current; mirror gate of every PMOS source
XMref_top xtop xtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2
* same current density as XMab_p (1 uA per um), so the two cancel in the loop
XMref_ab ibias ibias xtop vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* minimum size, turns every PMOS source off while en is low
XMen_ref xtop en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* NMOS reference stack
* copy of XMref_top, 2 uA
XMfeed feed xtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2
* Holds feed at xtop's level like XMab_p holds pg, so XMsink takes back exactly what XMsrc gives
* and the pair of sources leaves no offset. Same size as XMref_ab.
XMfeed_c nstack ibias feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* same current density as XMab_n (1 uA per um)
XMnref_ab nstack nstack nbot vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* a third of XMout_n at the same density
XMnref_bot nbot nbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* input stage
* twice the reference, about 4.5 uA at tt
XMtail tail xtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=4
* The pair's bulk is tied to tail, so the input reaches 2.9 V at vdd = 4.5 V. Small, to keep the
* clamp node's capacitance low.
XM1 ng inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2
* matches XM1, interleaved with it (ABBA)
XM2 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2
* near the density of XMout_n, so d1 and ng sit near one level at balance
XM3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2
* matches XM3, interleaved with it (ABBA)
XM4 ng d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2

* class-AB control
* copy of XMref_top, 2 uA for the floating pair
XMsrc pg xtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2
* half of XMsrc's current at XMref_ab's density
XMab_p ng ibias pg vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* half of XMsrc's current at XMnref_ab's density
XMab_n pg nstack ng vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* copy of XMnref_bot, takes XMsrc's current back out of ng
XMsink ng nbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* minimum size, holds XMout_p off while en is low
XMen_pg pg en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* power-down of the NMOS side
* With en low the NMOS gates were held by leakage alone, and the operating point of the extracted
* core failed at ss_cold. ng and nbot are now pulled to vss, so out floats with both outputs off.
* minimum size, local inverse of en, draws nothing while en is static
XMen_bp en_b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum size, the inverter's pull-down
XMen_bn en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum size, holds XMout_n off while en is low
XMoff_ng ng en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum size, holds the NMOS reference stack off while en is low
XMoff_nbot nbot en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* output stage
* three reference units, about 9 uA quiescent at tt and 0.6 mA with its gate pulled 2.2 V down
XMout_p out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=6
* three units of XMnref_bot; with XMout_p near 250 uS, which keeps 1 pF on out above 65 deg
XMout_n out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=4

* compensation
* The Miller capacitance is split between the two gates. With all of it on ng, pg was pulled down
* by a load step and came back only on XMsrc's 2 uA, and out overshot by 0.7 V.
* about 17 kohm, well above 1/gm of the output devices, so the Miller zero adds phase
XRz_n ng mz_n vss sky130_fd_pr__res_high_po w=0.35 l=16
* about 0.17 pF, with its twin sets GBW near 12 MHz at tt
XCm_n mz_n out sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* same as XRz_n
XRz_p pg mz_p vss sky130_fd_pr__res_high_po w=0.35 l=16
* same as XCm_n
XCm_p mz_p out sky130_fd_pr__cap_mim_m3_1 w=9 l=9

.ends driver
