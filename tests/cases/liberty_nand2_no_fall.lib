library (eghv_typ_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 3.3;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  cell (eg_nand2_1) {
    area : 9.072;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0034;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.11, 0.12", "0.13, 0.14");
        }
        rise_transition (delay_2x2) {
          values ("0.15, 0.16", "0.17, 0.18");
        }
        fall_transition (delay_2x2) {
          values ("0.15, 0.16", "0.17, 0.18");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          values ("0.21, 0.22", "0.23, 0.24");
        }
        rise_transition (delay_2x2) {
          values ("0.15, 0.16", "0.17, 0.18");
        }
        cell_fall (delay_2x2) {
          values ("0.25, 0.26", "0.27, 0.28");
        }
        fall_transition (delay_2x2) {
          values ("0.15, 0.16", "0.17, 0.18");
        }
      }
    }
  }
}
