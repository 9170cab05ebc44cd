* RDR line driver, NAND2 of the shifted row select and rdr strobe
.subckt rdr_driver sel rdr line vrdrh vrdrl vss

* pull-up to vrdrh
* small, the line only has to return to vrdrh within a cycle
XMup_sel line sel vrdrh vrdrh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* same as its twin
XMup_rdr line rdr vrdrh vrdrh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* pull-down stack to vrdrl
* The stack returns to vrdrl with its bulk at vss, so both devices run with 2.2 V of
* back bias. They are sized for under 2 kohm together, because the photocurrent
* times this resistance lands directly on the reference level.

* about 0.8 kohm at ss, -20 C and 4.5 V gate drive
XMdn_sel line sel stack vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* same as its twin
XMdn_rdr stack rdr vrdrl vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.ends rdr_driver
