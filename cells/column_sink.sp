* Column current sink, self-cascoded NMOS mirror, 1:4
.subckt column_sink col iref en vss

* Each composite device is a wide cascode over a narrow long mirror device with both
* gates on iref. The two branches have equal drain voltages at the mirror devices, so
* the 1:4 ratio holds, and no separate cascode bias is needed.

* reference composite
* wide cascode, holds x_ref near 0.3 V
XMc_ref iref iref x_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* narrow and long, its W/L step of 16 to the cascode sets x_ref
XMm_ref x_ref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* output composite, four copies of the reference
* copy of the reference cascode
XMc_out1 drain iref x_out vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* copy of the reference cascode
XMc_out2 drain iref x_out vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* copy of the reference cascode
XMc_out3 drain iref x_out vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* copy of the reference cascode
XMc_out4 drain iref x_out vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* copy of the reference mirror device
XMm_out1 x_out iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* copy of the reference mirror device
XMm_out2 x_out iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* copy of the reference mirror device
XMm_out3 x_out iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* copy of the reference mirror device
XMm_out4 x_out iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* enable switch
* drops under 10 mV at 8 uA with 4 V of gate drive
XMen col en drain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends column_sink
