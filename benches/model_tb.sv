// Model bench's Icarus testbench: one burst of the model with fitted parameters, printing each valid window
`timescale 1ns / 1ps

module model_tb;

  supply1 vdd, vddl;
  supply0 vss;
  real  vrst, vrdrh, vrdrl;
  real  pd[16];
  real  out;
  logic clk = 1'b0;
  // rst_n starts unknown and falls at time 0: the sequencer's flip-flops reset on that edge, and in
  // sleep their clock is held, so a reset that never falls would leave them unknown
  logic rst_n;
  logic wake_req = 1'b0;
  logic valid, busy;

  // The parameter list is written by the model bench from its fit.
  burstpixelcolumn #(
`include "model_parameters.svh"
  ) column (
      .*
  );

  // Same clock, reset and request as the transistor column's fixture
  always #50 clk = ~clk;

  initial begin
    int   file, count;
    real  value;

    rst_n = 1'b0;
    file = $fopen("model_stimulus.txt", "r");
    if (file == 0) $fatal(1, "model_tb: no model_stimulus.txt");
    count = $fscanf(file, "%f", value);
    if (count != 1) $fatal(1, "model_tb: no vrst in model_stimulus.txt");
    vrst = value;
    count = $fscanf(file, "%f", value);
    if (count != 1) $fatal(1, "model_tb: no vrdrh in model_stimulus.txt");
    vrdrh = value;
    count = $fscanf(file, "%f", value);
    if (count != 1) $fatal(1, "model_tb: no vrdrl in model_stimulus.txt");
    vrdrl = value;
    for (int row = 0; row < 16; row++) begin
      count = $fscanf(file, "%f", value);
      if (count != 1) $fatal(1, "model_tb: no photocurrent for row %0d", row);
      pd[row] = value;
    end
    $fclose(file);

    #300 rst_n = 1'b1;
    #700 wake_req = 1'b1;
    $display("wake_ns %0.3f", $realtime);
    #1000 wake_req = 1'b0;
    #32000 $display("end busy %0d", busy);
    $finish;
  end

  // Valid windows
  realtime rise;

  always @(posedge valid) rise = $realtime;

  always @(negedge valid)
    if (rst_n) $display("window rise_ns %0.3f fall_ns %0.3f corrected %0.9f idd %0.6e",
                        rise, $realtime, vrdrl - out, column.idd);

  // Supply current
  // en is the model's own, inside it, so that the burst is the one the transistor bench averages over.
  always @(column.idd) $display("idd_ns %0.3f %0.9e", $realtime, column.idd);

  always @(posedge column.en) $display("en_ns rise %0.3f", $realtime);

  always @(negedge column.en) if (rst_n) $display("en_ns fall %0.3f", $realtime);

endmodule
