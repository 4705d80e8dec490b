/* hand-written, a table value is not a number */
library (demo_values) {
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.5");
  }
  cell (demo_buf) {
    pin (A) {
      direction : "input";
      internal_power () {
        rise_power (passive_2) {
          values ("0.0068, x");
        }
      }
    }
  }
}
