library (power_case) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  time_unit : "1ns";
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.001, 0.005");
  }
  power_lut_template (energy_late) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.002, 0.005");
  }
  cell (low_first) {
    cell_leakage_power : 9;
    leakage_power () {
      value : 0.1;
      when : "!A";
    }
    leakage_power () {
      value : 0.3;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.010, 0.011", "0.012, 0.013");
        }
        fall_power (energy_2x2) {
          values ("0.020, 0.021", "0.022, 0.023");
        }
      }
    }
  }
  cell (high_first) {
    cell_leakage_power : 9;
    leakage_power () {
      value : 0.3;
      when : "A";
    }
    leakage_power () {
      value : 0.1;
      when : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.010, 0.011", "0.012, 0.013");
        }
      }
    }
  }
  cell (tie) {
    cell_leakage_power : 0.5;
    pin (Y) {
      direction : "output";
      function : "0";
    }
  }
  cell (late) {
    cell_leakage_power : 0.5;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_late) {
          values ("0.010, 0.011", "0.012, 0.013");
        }
        fall_power (energy_late) {
          values ("0.020, 0.021", "0.022, 0.023");
        }
      }
    }
  }
  cell (negative) {
    leakage_power () {
      value : -0.1;
      when : "A";
    }
  }
}
