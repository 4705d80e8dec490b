/* hand-written library in the layout that items lib writes, made-up numbers */
library (demo_ours) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.05");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.5");
  }
  cell (demo_nand2b) {
    area : 14.5;
    pin (Y) {
      direction : output;
      function : "A_N|!B";
      internal_power () {
        related_pin : "A_N";
        when : "B";
        rise_power (power_2x2) {
          values ("0.011, 0.012", "0.013, 0.014");
        }
        fall_power (power_2x2) {
          values ("0.009, 0.0095", "0.01, 0.0105");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A_N";
        rise_power (power_2x2) {
          values ("0.005, 0.0055", "0.006, 0.0065");
        }
        fall_power (power_2x2) {
          values ("0.004, 0.0044", "0.0048, 0.0052");
        }
      }
    }
    pin (A_N) {
      direction : input;
      internal_power () {
        when : "!B";
        rise_power (passive_2) {
          values ("0.0068, 0.007");
        }
        fall_power (passive_2) {
          values ("0.0062, 0.0064");
        }
      }
    }
    pin (B) {
      direction : input;
      internal_power () {
        when : "A_N";
        rise_power (passive_2) {
          values ("0.0012, 0.0013");
        }
        fall_power (passive_2) {
          values ("0.0011, 0.0012");
        }
      }
    }
  }
}
