library (case_load_first) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.1, 0.3, 0.5");
  }
  cell (x) {
    area : 1;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (load_by_slew) {
          values ("1, 2, 3", \
                  "4, 5, 6");
        }
        cell_fall (load_by_slew) {
          index_1 ("0.02, 0.04");
          index_2 ("0.2, 0.4, 0.6");
          values ("7, 8, 9", "10, 11, 12");
        }
      }
    }
  }
}
