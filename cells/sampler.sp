* sampler: signal and reference capacitors with their switches
.subckt sampler col ota_in s1 s1_b s2 s2_b rs rs_b rr rr_b rz rz_b vrdrl vdd vss

* sample capacitors
* 1 pF each, top plate on the switched node
XCs cs vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* same as Cs so that the two samples see the same injection
XCr cr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* signal sample
* kept off ota_in, so sized for a fast track of col
XMs1n col s1 cs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* as the NMOS
XMs1p col s1_b cs vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* reference sample
* matches S1
XMs2n col s2 cr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* matches S1
XMs2p col s2_b cr vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* signal readout
* twice the minimum width, so that the dummy can be exactly half
XMrsn cs rs ota_in vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* as the NMOS
XMrsp cs rs_b ota_in vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* half of XMrsn, takes its injection on ota_in
XMrsnd ota_in rs_b ota_in vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* half of XMrsp
XMrspd ota_in rs ota_in vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* reference readout
* matches RS
XMrrn cr rr ota_in vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* matches RS
XMrrp cr rr_b ota_in vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* half of XMrrn
XMrrnd ota_in rr_b ota_in vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* half of XMrrp
XMrrpd ota_in rr ota_in vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* input reset
* minimum size: only ota_in and its parasitics to reset
XMrzn ota_in rz vrdrl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum size
XMrzp ota_in rz_b vrdrl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

.ends sampler
