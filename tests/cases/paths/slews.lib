/* made-up timing for the path check tests, not characterised: the nand2b_2 B arc has a slow transition
   and the buf_8 delay grows with its input slew */
library (paths_cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (slew_only) { variable_1 : input_net_transition; index_1 ("0.1, 1.0"); }
  cell (sg13g2_nand2b_2) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "!(!A_N*B)";
      timing () {
        related_pin : "A_N";
        when : "B";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.07"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.08"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        when : "!A_N";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("1.0"); }
        cell_fall (scalar) { values ("0.06"); }
        fall_transition (scalar) { values ("1.0"); }
      }
    }
    pin (A_N) { direction : input; capacitance : 0.001; }
    pin (B) { direction : input; capacitance : 0.001; }
  }
  cell (sg13g2_buf_8) {
    area : 1;
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_only) { values ("0.02, 0.2"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (slew_only) { values ("0.03, 0.3"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
    pin (A) { direction : input; capacitance : 0.001; }
  }
  cell (sg13g2_xnor2_1) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.31"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.32"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.11"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.12"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.21"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.22"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.41"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.42"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
    pin (A) { direction : input; capacitance : 0.001; }
    pin (B) { direction : input; capacitance : 0.001; }
  }
  cell (sg13g2_mux2_1) {
    area : 1;
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
    }
    pin (A0) { direction : input; capacitance : 0.001; }
    pin (A1) { direction : input; capacitance : 0.001; }
    pin (S) { direction : input; capacitance : 0.001; }
  }
}
