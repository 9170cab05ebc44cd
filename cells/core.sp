* Drawn core: one pixel, the double-sampling stage, the OTA buffer and the clamp
.subckt core vdd vss vrst vrdrl rdr sel pd col ibias en out
+ s1 s1_b s2 s2_b rs rs_b rr rr_b rz rz_b cl cl_b
Xpixel vdd vss vrst rdr sel pd col pixel
Xsampler col ota_in s1 s1_b s2 s2_b rs rs_b rr rr_b rz rz_b vrdrl vdd vss sampler
Xota ota_in drive drive ibias en vdd vss ota
Xclamp drive out vrdrl cl cl_b vdd vss clamp

* wiring between the stages, 20 to 40 um of met1 and met2
Cw_ota_in ota_in vss 4f
Cw_drive drive vss 8f
.ends core
