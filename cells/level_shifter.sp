* Cross-coupled level shifter, 1.8 V logic to vdd
.subckt level_shifter in out out_b vddl vdd vss

* input inverter on vddl
* sized for a fast edge into the pull-down gates
XMin_p in_b in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* long enough to keep its leakage low at ff and 85 C
XMin_n in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* latch
* twice the width at which 1.62 V stops flipping the latch at ss and -20 C
XMdn_a node_a in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* same as its twin
XMdn_b node_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* narrow and long, weak against the pull-down
XMup_a node_a node_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* same as its twin
XMup_b node_b node_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* output buffers
* drives 100 fF within the delay budget
XMout_p out node_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* long to cut leakage at ff and 85 C
XMout_n out node_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* same as the out buffer
XMoutb_p out_b node_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* same as the out buffer
XMoutb_n out_b node_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

.ends level_shifter
