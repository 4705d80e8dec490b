/* hand-written kit-like library, made-up numbers */
library (demo_kit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.05");
  }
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
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (DELAY_2x2) {
          values ("0.9, 2.9", "1.9, 3.9");
        }
        rise_transition (DELAY_2x2) {
          values ("0.8, 2.8", "1.8, 3.8");
        }
        cell_fall (DELAY_2x2) {
          values ("0.7, 2.7", "1.7, 3.7");
        }
        fall_transition (DELAY_2x2) {
          values ("0.6, 2.6", "1.6, 3.6");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        when : "!(!B)";
        cell_rise (DELAY_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.08, 0.31", "0.21, 0.44");
        }
        rise_transition (DELAY_2x2) {
          values ("0.035, 0.48", "0.11, 0.5");
        }
        cell_fall (DELAY_2x2) {
          values ("0.055, 0.21", "0.14, 0.32");
        }
        fall_transition (DELAY_2x2) {
          values ("0.025, 0.24", "0.085, 0.27");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A_N";
        cell_rise (DELAY_2x2) {
          values ("1.5, 1.6", "1.7, 1.8");
        }
        rise_transition (DELAY_2x2) {
          values ("1.5, 1.6", "1.7, 1.8");
        }
        cell_fall (DELAY_2x2) {
          values ("1.5, 1.6", "1.7, 1.8");
        }
        fall_transition (DELAY_2x2) {
          values ("1.5, 1.6", "1.7, 1.8");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (DELAY_2x2) {
          values ("0.045, 0.26", "0.13, 0.36");
        }
        rise_transition (DELAY_2x2) {
          values ("0.03, 0.44", "0.075, 0.46");
        }
        cell_fall (DELAY_2x2) {
          values ("0.028, 0.17", "0.1, 0.29");
        }
        fall_transition (DELAY_2x2) {
          values ("0.02, 0.21", "0.065, 0.25");
        }
      }
      internal_power () {
        related_pin : "A_N";
        when : "B'";
        rise_power (POWER_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_power (POWER_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      internal_power () {
        related_pin : "A_N";
        when : "!(!B)";
        rise_power (POWER_2x2) {
          values ("0.0042, 0.0046", "0.0063, 0.0055");
        }
        fall_power (POWER_2x2) {
          values ("0.0031, 0.0035", "0.0057, 0.0043");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A_N";
        rise_power (POWER_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        fall_power (POWER_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x2) {
          values ("0.0047, 0.0051", "0.0074, 0.0062");
        }
        fall_power (POWER_2x2) {
          values ("0.0027, 0.0034", "0.0051, 0.0037");
        }
      }
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        rise_power (passive_2) {
          values ("0.03, 0.03");
        }
        fall_power (passive_2) {
          values ("0.03, 0.03");
        }
      }
      internal_power () {
        when : "B'";
        rise_power (passive_2) {
          index_1 ("0.02, 0.5");
          values ("0.0068, 0.0112");
        }
        fall_power (passive_2) {
          values ("0.0064, 0.0093");
        }
      }
    }
    pin (B) {
      direction : "input";
      capacitance : 0.005;
    }
  }
  cell (demo_tie) {
    area : 5.4;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
}
