library (case_fo4) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.004, 0.012");
  }
  cell (x) {
    area : 1;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.6");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.4", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.15", "0.1, 0.3");
        }
        fall_transition (delay_2x2) {
          values ("0.1, 0.3", "0.1, 0.3");
        }
      }
    }
  }
}
