* Whole column: sixteen pixels, readout, bias, level shifters and RDR drivers
* Included at the top level of a testbench, which supplies the nets vdd, vddl, vrst, vrdrh,
* vrdrl, en, sel0 to sel15, rdr, s1, s2, rs, rr, rz, cl and pd0 to pd15 and loads out. It is no
* subcircuit, so that a testbench reaches the drawn core as xcore, which extraction flattens.

* switch and enable shifters
Xls_en en en_h en_hb vddl vdd 0 level_shifter
Xls_rdr rdr rdr_h rdr_hb vddl vdd 0 level_shifter
Xls_s1 s1 s1_h s1_hb vddl vdd 0 level_shifter
Xls_s2 s2 s2_h s2_hb vddl vdd 0 level_shifter
Xls_rs rs rs_h rs_hb vddl vdd 0 level_shifter
Xls_rr rr rr_h rr_hb vddl vdd 0 level_shifter
Xls_rz rz rz_h rz_hb vddl vdd 0 level_shifter
Xls_cl cl cl_h cl_hb vddl vdd 0 level_shifter

* row select shifters and RDR drivers
Xls_sel0 sel0 sel_h0 sel_hb0 vddl vdd 0 level_shifter
Xrdr0 sel_h0 rdr_h line0 vrdrh vrdrl 0 rdr_driver
Xls_sel1 sel1 sel_h1 sel_hb1 vddl vdd 0 level_shifter
Xrdr1 sel_h1 rdr_h line1 vrdrh vrdrl 0 rdr_driver
Xls_sel2 sel2 sel_h2 sel_hb2 vddl vdd 0 level_shifter
Xrdr2 sel_h2 rdr_h line2 vrdrh vrdrl 0 rdr_driver
Xls_sel3 sel3 sel_h3 sel_hb3 vddl vdd 0 level_shifter
Xrdr3 sel_h3 rdr_h line3 vrdrh vrdrl 0 rdr_driver
Xls_sel4 sel4 sel_h4 sel_hb4 vddl vdd 0 level_shifter
Xrdr4 sel_h4 rdr_h line4 vrdrh vrdrl 0 rdr_driver
Xls_sel5 sel5 sel_h5 sel_hb5 vddl vdd 0 level_shifter
Xrdr5 sel_h5 rdr_h line5 vrdrh vrdrl 0 rdr_driver
Xls_sel6 sel6 sel_h6 sel_hb6 vddl vdd 0 level_shifter
Xrdr6 sel_h6 rdr_h line6 vrdrh vrdrl 0 rdr_driver
Xls_sel7 sel7 sel_h7 sel_hb7 vddl vdd 0 level_shifter
Xrdr7 sel_h7 rdr_h line7 vrdrh vrdrl 0 rdr_driver
Xls_sel8 sel8 sel_h8 sel_hb8 vddl vdd 0 level_shifter
Xrdr8 sel_h8 rdr_h line8 vrdrh vrdrl 0 rdr_driver
Xls_sel9 sel9 sel_h9 sel_hb9 vddl vdd 0 level_shifter
Xrdr9 sel_h9 rdr_h line9 vrdrh vrdrl 0 rdr_driver
Xls_sel10 sel10 sel_h10 sel_hb10 vddl vdd 0 level_shifter
Xrdr10 sel_h10 rdr_h line10 vrdrh vrdrl 0 rdr_driver
Xls_sel11 sel11 sel_h11 sel_hb11 vddl vdd 0 level_shifter
Xrdr11 sel_h11 rdr_h line11 vrdrh vrdrl 0 rdr_driver
Xls_sel12 sel12 sel_h12 sel_hb12 vddl vdd 0 level_shifter
Xrdr12 sel_h12 rdr_h line12 vrdrh vrdrl 0 rdr_driver
Xls_sel13 sel13 sel_h13 sel_hb13 vddl vdd 0 level_shifter
Xrdr13 sel_h13 rdr_h line13 vrdrh vrdrl 0 rdr_driver
Xls_sel14 sel14 sel_h14 sel_hb14 vddl vdd 0 level_shifter
Xrdr14 sel_h14 rdr_h line14 vrdrh vrdrl 0 rdr_driver
Xls_sel15 sel15 sel_h15 sel_hb15 vddl vdd 0 level_shifter
Xrdr15 sel_h15 rdr_h line15 vrdrh vrdrl 0 rdr_driver

* bias and column sink
Xbias en_h en_hb iref_sink iref_ota iref_driver vdd 0 bias
Xsink col iref_sink en_h 0 column_sink

* row 0 sits in the drawn core, rows 1 to 15 are the same drawn pixel on its own
Xcore vdd 0 vrst vrdrl line0 sel_h0 pd0 col iref_ota iref_driver en_h out
+ s1_h s1_hb s2_h s2_hb rs_h rs_hb rr_h rr_hb rz_h rz_hb cl_h cl_hb core
Xpixel1 vdd 0 vrst line1 sel_h1 pd1 col pixel
Xpixel2 vdd 0 vrst line2 sel_h2 pd2 col pixel
Xpixel3 vdd 0 vrst line3 sel_h3 pd3 col pixel
Xpixel4 vdd 0 vrst line4 sel_h4 pd4 col pixel
Xpixel5 vdd 0 vrst line5 sel_h5 pd5 col pixel
Xpixel6 vdd 0 vrst line6 sel_h6 pd6 col pixel
Xpixel7 vdd 0 vrst line7 sel_h7 pd7 col pixel
Xpixel8 vdd 0 vrst line8 sel_h8 pd8 col pixel
Xpixel9 vdd 0 vrst line9 sel_h9 pd9 col pixel
Xpixel10 vdd 0 vrst line10 sel_h10 pd10 col pixel
Xpixel11 vdd 0 vrst line11 sel_h11 pd11 col pixel
Xpixel12 vdd 0 vrst line12 sel_h12 pd12 col pixel
Xpixel13 vdd 0 vrst line13 sel_h13 pd13 col pixel
Xpixel14 vdd 0 vrst line14 sel_h14 pd14 col pixel
Xpixel15 vdd 0 vrst line15 sel_h15 pd15 col pixel

* column line, 16 x 15 um of met1
Cw_col col 0 30f

* row lines across the 15 um pitch to the driver strip
Cw_sel0 sel_h0 0 4f
Cw_line0 line0 0 4f
Cw_sel1 sel_h1 0 4f
Cw_line1 line1 0 4f
Cw_sel2 sel_h2 0 4f
Cw_line2 line2 0 4f
Cw_sel3 sel_h3 0 4f
Cw_line3 line3 0 4f
Cw_sel4 sel_h4 0 4f
Cw_line4 line4 0 4f
Cw_sel5 sel_h5 0 4f
Cw_line5 line5 0 4f
Cw_sel6 sel_h6 0 4f
Cw_line6 line6 0 4f
Cw_sel7 sel_h7 0 4f
Cw_line7 line7 0 4f
Cw_sel8 sel_h8 0 4f
Cw_line8 line8 0 4f
Cw_sel9 sel_h9 0 4f
Cw_line9 line9 0 4f
Cw_sel10 sel_h10 0 4f
Cw_line10 line10 0 4f
Cw_sel11 sel_h11 0 4f
Cw_line11 line11 0 4f
Cw_sel12 sel_h12 0 4f
Cw_line12 line12 0 4f
Cw_sel13 sel_h13 0 4f
Cw_line13 line13 0 4f
Cw_sel14 sel_h14 0 4f
Cw_line14 line14 0 4f
Cw_sel15 sel_h15 0 4f
Cw_line15 line15 0 4f

* strobe lines along the readout, both phases
Cw_rdr rdr_h 0 12f
Cw_rdr_b rdr_hb 0 12f
Cw_s1 s1_h 0 12f
Cw_s1_b s1_hb 0 12f
Cw_s2 s2_h 0 12f
Cw_s2_b s2_hb 0 12f
Cw_rs rs_h 0 12f
Cw_rs_b rs_hb 0 12f
Cw_rr rr_h 0 12f
Cw_rr_b rr_hb 0 12f
Cw_rz rz_h 0 12f
Cw_rz_b rz_hb 0 12f
Cw_cl cl_h 0 12f
Cw_cl_b cl_hb 0 12f

* enable and bias lines to the sink and the OTA
Cw_en en_h 0 15f
Cw_en_b en_hb 0 5f
Cw_iref_sink iref_sink 0 10f
Cw_iref_ota iref_ota 0 10f
Cw_iref_driver iref_driver 0 10f
