* Logarithmic 3T pixel with a separate reset drain
.subckt pixel vdd vss vrst rdr sel pd col
* M1 long and narrow: low sigma(Vth), strong inversion at 1 uA adds swing
XM1 rdr vrst pd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* follower kept small so that the offsets removed by the correction dominate
XM2 vdd pd src vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* select near minimum
XM3 src sel col vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends pixel
