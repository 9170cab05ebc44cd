* Whole column: sixteen pixels on the row slices, readout, switch shifters, bias and sink
* Row 0 is the core's own pixel. The layout's flat extraction holds every row and every block with
* the wiring between them.
.subckt column vdd vss vddl vrst vrdrh vrdrl en rdr s1 s2 rs rr rz cl out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* switch and enable shifters
Xls_en en en_h en_hb vddl vdd vss level_shifter
Xls_rdr rdr rdr_h rdr_hb vddl vdd vss level_shifter
Xls_s1 s1 s1_h s1_hb vddl vdd vss level_shifter
Xls_s2 s2 s2_h s2_hb vddl vdd vss level_shifter
Xls_rs rs rs_h rs_hb vddl vdd vss level_shifter
Xls_rr rr rr_h rr_hb vddl vdd vss level_shifter
Xls_rz rz rz_h rz_hb vddl vdd vss level_shifter
Xls_cl cl cl_h cl_hb vddl vdd vss level_shifter

* row slices, one sel shifter and one RDR driver each
Xslice0 sel0 sel_h0 line0 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice1 sel1 sel_h1 line1 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice2 sel2 sel_h2 line2 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice3 sel3 sel_h3 line3 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice4 sel4 sel_h4 line4 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice5 sel5 sel_h5 line5 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice6 sel6 sel_h6 line6 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice7 sel7 sel_h7 line7 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice8 sel8 sel_h8 line8 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice9 sel9 sel_h9 line9 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice10 sel10 sel_h10 line10 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice11 sel11 sel_h11 line11 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice12 sel12 sel_h12 line12 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice13 sel13 sel_h13 line13 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice14 sel14 sel_h14 line14 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice
Xslice15 sel15 sel_h15 line15 rdr_h vrst vddl vdd vss vrdrh vrdrl row_slice

* bias and column sink
Xbias en_h en_hb iref_sink iref_ota iref_driver vdd vss bias
Xsink col iref_sink en_h vss column_sink

* readout with row 0, then rows 1 to 15
Xcore vdd vss vrst vrdrl line0 sel_h0 pd0 col iref_ota iref_driver en_h out
+ s1_h s1_hb s2_h s2_hb rs_h rs_hb rr_h rr_hb rz_h rz_hb cl_h cl_hb core
Xpixel1 vdd vss vrst line1 sel_h1 pd1 col pixel
Xpixel2 vdd vss vrst line2 sel_h2 pd2 col pixel
Xpixel3 vdd vss vrst line3 sel_h3 pd3 col pixel
Xpixel4 vdd vss vrst line4 sel_h4 pd4 col pixel
Xpixel5 vdd vss vrst line5 sel_h5 pd5 col pixel
Xpixel6 vdd vss vrst line6 sel_h6 pd6 col pixel
Xpixel7 vdd vss vrst line7 sel_h7 pd7 col pixel
Xpixel8 vdd vss vrst line8 sel_h8 pd8 col pixel
Xpixel9 vdd vss vrst line9 sel_h9 pd9 col pixel
Xpixel10 vdd vss vrst line10 sel_h10 pd10 col pixel
Xpixel11 vdd vss vrst line11 sel_h11 pd11 col pixel
Xpixel12 vdd vss vrst line12 sel_h12 pd12 col pixel
Xpixel13 vdd vss vrst line13 sel_h13 pd13 col pixel
Xpixel14 vdd vss vrst line14 sel_h14 pd14 col pixel
Xpixel15 vdd vss vrst line15 sel_h15 pd15 col pixel
.ends column
