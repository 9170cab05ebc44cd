* The cells of a small bench: core as extracted, flat, and a sink as a schematic with a child
.subckt core vdd vss sel pd col
X0 vdd pd xpixel_src vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5
X1 xpixel_src sel col vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5
X2 xota_mz col sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X3 xota_mz xota_o1 vss sky130_fd_pr__res_high_po_0p35 l=10
C0 col vss 2f
.ends core
.subckt half drain gate vss
XM1 drain gate inner vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2 inner gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends half
.subckt column_sink col iref en
+ vss
Xhalf drain iref vss half
XMen col en drain vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends column_sink
