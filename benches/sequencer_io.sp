* Co-simulated sequencer with its bridges, for testbenches
.subckt sequencer_io clk rst_n wake_req en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rdr s1 s2 rs rr rz cl valid busy vddl vss

* input bridges at half vddl
Ainputs [%vd(wake_req vss) %vd(rst_n vss) %vd(clk vss)] [wake_req_d rst_n_d clk_d] sequencer_in
.model sequencer_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n

* sequencer RTL through Verilator
Asequencer [wake_req_d rst_n_d clk_d]
+ [busy_d valid_d cl_d rz_d rr_d rs_d s2_d s1_d rdr_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d
+ sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d en_d]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="$ROOT/build/sequencer_cosim.so"

* output bridges
Aoutputs
+ [busy_d valid_d cl_d rz_d rr_d rs_d s2_d s1_d rdr_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d
+ sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d en_d]
+ [%vd(busy_drive vss) %vd(valid_drive vss) %vd(cl_drive vss) %vd(rz_drive vss) %vd(rr_drive vss) %vd(rs_drive vss)
+ %vd(s2_drive vss) %vd(s1_drive vss) %vd(rdr_drive vss) %vd(sel15_drive vss) %vd(sel14_drive vss) %vd(sel13_drive vss)
+ %vd(sel12_drive vss) %vd(sel11_drive vss) %vd(sel10_drive vss) %vd(sel9_drive vss) %vd(sel8_drive vss) %vd(sel7_drive vss)
+ %vd(sel6_drive vss) %vd(sel5_drive vss) %vd(sel4_drive vss) %vd(sel3_drive vss) %vd(sel2_drive vss) %vd(sel1_drive vss)
+ %vd(sel0_drive vss) %vd(en_drive vss)]
+ sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=2n t_fall=2n input_load=1f

* standard-cell output resistance
Rout_en en_drive en 2k
Rout_sel0 sel0_drive sel0 2k
Rout_sel1 sel1_drive sel1 2k
Rout_sel2 sel2_drive sel2 2k
Rout_sel3 sel3_drive sel3 2k
Rout_sel4 sel4_drive sel4 2k
Rout_sel5 sel5_drive sel5 2k
Rout_sel6 sel6_drive sel6 2k
Rout_sel7 sel7_drive sel7 2k
Rout_sel8 sel8_drive sel8 2k
Rout_sel9 sel9_drive sel9 2k
Rout_sel10 sel10_drive sel10 2k
Rout_sel11 sel11_drive sel11 2k
Rout_sel12 sel12_drive sel12 2k
Rout_sel13 sel13_drive sel13 2k
Rout_sel14 sel14_drive sel14 2k
Rout_sel15 sel15_drive sel15 2k
Rout_rdr rdr_drive rdr 2k
Rout_s1 s1_drive s1 2k
Rout_s2 s2_drive s2 2k
Rout_rs rs_drive rs 2k
Rout_rr rr_drive rr 2k
Rout_rz rz_drive rz 2k
Rout_cl cl_drive cl 2k
Rout_valid valid_drive valid 2k
Rout_busy busy_drive busy 2k
.ends sequencer_io
