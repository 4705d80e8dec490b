/* hand-written kit-like library that puts part of each output event on the input pin, made-up numbers */
library (demo_kit_events) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  power_lut_template (POWER_2x2) {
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
      direction : "output";
      function : "!(!A_N*B)";
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_2x2) {
          values ("0.004, 0.005", "0.006, 0.007");
        }
        fall_power (POWER_2x2) {
          values ("0.003, 0.0035", "0.004, 0.0045");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A_N";
        rise_power (POWER_2x2) {
          values ("0.003, 0.0034", "0.0038, 0.0042");
        }
        fall_power (POWER_2x2) {
          values ("0.0031, 0.0035", "0.0039, 0.0043");
        }
      }
    }
    pin (A_N) {
      direction : "input";
      internal_power () {
        rise_power (passive_2) {
          values ("0.0065, 0.0066");
        }
        fall_power (passive_2) {
          values ("0.0058, 0.0059");
        }
      }
      internal_power () {
        when : "B'";
        rise_power (passive_2) {
          values ("0.007, 0.0072");
        }
        fall_power (passive_2) {
          values ("0.006, 0.0062");
        }
      }
    }
    pin (B) {
      direction : "input";
      internal_power () {
        when : "A_N";
        rise_power (passive_2) {
          values ("0.0012, 0.0012");
        }
        fall_power (passive_2) {
          values ("0.0011, 0.0011");
        }
      }
      internal_power () {
        rise_power (passive_2) {
          values ("0.0009, 0.001");
        }
        fall_power (passive_2) {
          values ("0.0021, 0.0022");
        }
      }
    }
  }
}
