* tiny, extracted
.subckt tiny vdd vss vddl vin b0 b1 out clk
X0 out vin vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 vin vss 1.5e-15
C1 vdd vin 500a
C2 b0 vss 0.25f
C3 vin
+ out 2fF
C4 b0 b1 1e-16
C5 out vss 10f m=1
C6 clk vss 1f
.ends

.subckt other vin vss
C0 vin vss 1p
.ends
