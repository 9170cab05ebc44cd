* Drawn core: one pixel, the double-sampling stage, the OTA buffer, the clamp and the out driver
.subckt core vdd vss vrst vrdrl rdr sel pd col ibias ibias_driver en out
+ s1 s1_b s2 s2_b rs rs_b rr rr_b rz rz_b cl cl_b
Xpixel vdd vss vrst rdr sel pd col pixel
Xsampler col ota_in s1 s1_b s2 s2_b rs rs_b rr rr_b rz rz_b vrdrl vdd vss sampler
Xota ota_in drive drive ibias en vdd vss ota
Xclamp drive hold vrdrl cl cl_b vdd vss clamp
Xdriver hold out out ibias_driver en vdd vss driver
.ends core
