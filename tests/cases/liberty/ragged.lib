/* hand-written, a table row is short of its index */
library (demo_ragged) {
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.05");
  }
  cell (demo_buf) {
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (DELAY_2x2) {
          values ("0.1, 0.2", "0.3");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
}
