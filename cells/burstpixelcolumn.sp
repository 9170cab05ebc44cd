* burstpixelcolumn hard macro: the drawn column and the routed sequencer on the kit's hd cells
* The sequencer's netlist comes from the flow's final netlist (make build/sequencer_routed.sp).
.include ../build/sequencer_routed.sp

.subckt burstpixelcolumn vdd vss vddl vrst vrdrh vrdrl
+ pd[0] pd[1] pd[2] pd[3] pd[4] pd[5] pd[6] pd[7] pd[8] pd[9] pd[10] pd[11] pd[12] pd[13] pd[14] pd[15]
+ out clk rst_n wake_req valid busy
Xcolumn vdd vss vddl vrst vrdrh vrdrl en rdr s1 s2 rs rr rz cl out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ pd[0] pd[1] pd[2] pd[3] pd[4] pd[5] pd[6] pd[7] pd[8] pd[9] pd[10] pd[11] pd[12] pd[13] pd[14] pd[15] column
Xsequencer clk rst_n wake_req en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rdr s1 s2 rs rr rz cl valid busy vddl vss sequencer_routed
.ends burstpixelcolumn
