library (case_unknown_variable) {
  lu_table_template (by_length) {
    variable_1 : input_net_transition;
    variable_2 : output_net_length;
    index_1 ("0.1, 0.3");
    index_2 ("10, 30");
  }
  cell (x) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (by_length) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
