* clamp: coupling capacitor and reference switch
.subckt clamp drive out vcl cl cl_b vdd vss

* coupling capacitor
* 24 x 24 um, so that k stays near 0.98 against the out driver's input and the wiring at the
* low-capacitance corner. Bottom plate on drive, where the OTA absorbs its parasitic.
XCc out drive sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* reference switch
* minimum size: a few kohm settles 1 pF in tens of ns, and keeps junctions and injection small
XMn out cl vcl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum size, paired with the NMOS
XMp out cl_b vcl vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

.ends clamp
