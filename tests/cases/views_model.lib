/* Test input: a macro view cut down to the parts that flow/views/compare.py reads. */
library (views_model) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pF);
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.95;
  voltage_map (vddl, 1.95);
  voltage_map (vss, 0.00);
  lu_table_template (template_1) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
  }
  cell (burstpixelcolumn) {
    pin (clk) {
      direction : input;
      capacitance : 0.002;
    }
    pin (busy) {
      direction : output;
      timing () {
        related_pin : "clk";
        timing_type : rising_edge;
        cell_rise (template_1) {
          index_1 ("0.01, 0.03");
          values ("1.00, 1.20");
        }
        cell_fall (template_1) {
          index_1 ("0.01, 0.03");
          values ("0.90, 1.10");
        }
      }
    }
    pin (valid) {
      direction : output;
      timing () {
        related_pin : "clk";
        timing_type : rising_edge;
        cell_rise (template_1) {
          index_1 ("0.01, 0.03");
          values ("0.80, 0.80");
        }
        cell_fall (template_1) {
          index_1 ("0.01, 0.03");
          values ("0.60, 0.80");
        }
      }
    }
  }
}
