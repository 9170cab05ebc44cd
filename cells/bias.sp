* Constant-gm bias with start-up latch and power-down
.subckt bias en en_b iref_sink iref_ota iref_driver vdd vss

* beta multiplier core, 1 uA a branch
* weak inversion, so that 1 uA needs only about 50 mV across the resistor
XMn_ref vn vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* four copies of the reference device give the beta ratio
XMn_k1 vp vn src vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* copy for the beta ratio
XMn_k2 vp vn src vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* copy for the beta ratio
XMn_k3 vp vn src vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* copy for the beta ratio
XMn_k4 vp vn src vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* sets the core current, I = n UT ln 4 / R, drawn as one straight strip
XRset src vss vss sky130_fd_pr__res_high_po w=0.35 l=57.4
* long for a low drain-voltage error in the mirror
XMp_ref vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* copy of the PMOS diode
XMp_mir vn vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* outputs, 2 uA each
* copy of the PMOS diode
XMp_sink1 iref_sink vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* copy of the PMOS diode
XMp_sink2 iref_sink vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* copy of the NMOS reference
XMn_ota1 iref_ota vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* copy of the NMOS reference
XMn_ota2 iref_ota vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* The out driver has its own branch, the 2 uA that runs through its PMOS reference stack.
XMn_driver1 iref_driver vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* copy of the NMOS reference
XMn_driver2 iref_driver vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* power-down
* pulls the PMOS gates to vdd
XMoff_p vp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* pulls the NMOS gates to vss
XMoff_n vn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* start-up
* The latch (start, start_b) is cleared by en low and comes up cleared at power-up.
* While it is cleared, XMkick ties vp to vn and forces current through both diodes.
* XMsense sets the latch once the NMOS diode carries about 0.3 uA, well below the
* working current, so the core is surely up when the kick stops. The XMhold_b stack
* sets that threshold. Once the latch is set, neither it nor the kick carries current.

* injects the start-up current
XMkick vp start_b kick vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* keeps the kick off in power-down, where vp and vn are held at the rails
XMkick_en kick en vn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* about eight times the NMOS diode current, against the hold stack
XMsense start_b vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
* clears the latch in power-down
XMclear start_b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* weak pull-up, sets the threshold of the sense device
XMhold_b1 hold_b_1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* next device of the stack
XMhold_b2 hold_b_2 vss hold_b_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* disconnects the pull-up once the latch is set
XMhold_b_off start_b start hold_b_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* slows start at power-up, so that the latch comes up cleared
XMcap_start vss start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* weak, so that start_b wins at power-up
XMset_b start_b start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* weakest pull-up, so that start stays low at power-up
XMhold_p1 hold_p_1 start_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* next device of the stack
XMhold_p2 hold_p_2 start_b hold_p_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* next device of the stack
XMhold_p3 start start_b hold_p_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* strong, holds start low at power-up
XMhold_n start start_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends bias
