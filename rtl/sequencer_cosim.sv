// Single-vector wrapper of the sequencer for d_cosim, whose Verilator shim reorders scalar ports
module sequencer_cosim (
    input  logic [2:0]  in_vec,
    output logic [25:0] out_vec
);

  sequencer sequencer (
      .clk     (in_vec[0]),
      .rst_n   (in_vec[1]),
      .wake_req(in_vec[2]),
      .en      (out_vec[0]),
      .sel     (out_vec[16:1]),
      .rdr     (out_vec[17]),
      .s1      (out_vec[18]),
      .s2      (out_vec[19]),
      .rs      (out_vec[20]),
      .rr      (out_vec[21]),
      .rz      (out_vec[22]),
      .cl      (out_vec[23]),
      .valid   (out_vec[24]),
      .busy    (out_vec[25])
  );

endmodule
