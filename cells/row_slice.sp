* One row of the driver strip: row select shifter and RDR driver
.subckt row_slice sel sel_h line rdr_h vrst vddl vdd vss vrdrh vrdrl

* vrst only runs through, from the rail to the pixel's row line
Xshifter sel sel_h sel_hb vddl vdd vss level_shifter
Xdriver sel_h rdr_h line vrdrh vrdrl vss rdr_driver

.ends row_slice
