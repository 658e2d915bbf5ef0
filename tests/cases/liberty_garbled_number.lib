library (case_garbled_number) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  cell (x) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("1, 2", \
                  "3, 4x");
        }
      }
    }
  }
}
