library (case_fo4_load_first) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.004, 0.012");
    index_2 ("0.1, 0.5");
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
        cell_rise (load_by_slew) {
          values ("0.1, 0.2", "0.3, 0.6");
        }
        rise_transition (load_by_slew) {
          values ("0.2, 0.2", "0.4, 0.4");
        }
        cell_fall (load_by_slew) {
          values ("0.05, 0.1", "0.15, 0.3");
        }
        fall_transition (load_by_slew) {
          values ("0.1, 0.1", "0.3, 0.3");
        }
      }
    }
  }
}
