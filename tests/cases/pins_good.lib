library (tiny_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pF);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.60;
  voltage_map (vdd, 1.60);
  voltage_map (vss, 0.00);
  type (b) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
  }
  cell ("tiny") {
    area : 200.000;
    is_macro_cell : true;
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    /* a comment that spans
       two lines */
    pin ("a") {
      direction : input;
      capacitance : 0.0020;
    }
    bus (b) {
      bus_type : b;
      direction : input;
      pin (b[0]) {
        capacitance : 0.001;
      }
    }
    pin (y) {
      direction : output;
      capacitance : 0.0400
    }
  }
}
