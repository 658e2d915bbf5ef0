/* Written by char/merge.tcl from the fragments of char/characterise.tcl; do not edit. */
library (eghv_slow_3p00V_125C) {
  technology (cmos);
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.003;
  default_input_pin_cap : 0.003;
  default_output_pin_cap : 0;
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3.0;
  operating_conditions (eghv_slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3.0;
  }
  default_operating_conditions : eghv_slow_3p00V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
    index_2 ("0.05, 0.4, 2.5");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
  }
  cell (eg_inv_1) {
    area : 5.4432;
    cell_leakage_power : 0.033363;
    leakage_power () {
      value : 0.0135619;
      when : "!A";
    }
    leakage_power () {
      value : 0.0531642;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00264286;
      rise_capacitance : 0.00264268;
      fall_capacitance : 0.00264305;
      max_transition : 2.5;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0565057, 0.114179, 0.253776, 0.599847, 1.42913", \
            "0.0808402, 0.1464, 0.285504, 0.631667, 1.46107", \
            "0.115003, 0.211012, 0.369418, 0.713719, 1.54208", \
            "0.164656, 0.303685, 0.53017, 0.91776, 1.74138", \
            "0.23802, 0.44361, 0.773008, 1.32742, 2.25418" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0430425, 0.121647, 0.319652, 0.814695, 2.00281", \
            "0.066694, 0.128978, 0.319663, 0.814699, 2.00281", \
            "0.106051, 0.183195, 0.34226, 0.814703, 2.00282", \
            "0.18145, 0.285468, 0.469335, 0.870586, 2.00282", \
            "0.32756, 0.4861, 0.733636, 1.18515, 2.14833" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0581252, 0.118085, 0.26234, 0.618843, 1.47249", \
            "0.0815213, 0.146794, 0.290212, 0.646803, 1.50062", \
            "0.111593, 0.207704, 0.367375, 0.720648, 1.57277", \
            "0.150552, 0.289308, 0.517698, 0.910258, 1.75371", \
            "0.197628, 0.40168, 0.731888, 1.29215, 2.23246" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0389235, 0.1162, 0.309481, 0.792765, 1.95267", \
            "0.0600955, 0.12212, 0.309499, 0.792767, 1.95267", \
            "0.102399, 0.177592, 0.331231, 0.792784, 1.95268", \
            "0.178158, 0.286234, 0.465718, 0.850013, 1.95267", \
            "0.324381, 0.490782, 0.745226, 1.18611, 2.10538" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0188579, 0.0196407, 0.020115, 0.0203307, 0.0204207", \
            "0.0198977, 0.0197799, 0.0200226, 0.0202527, 0.0203787", \
            "0.0250059, 0.0232045, 0.021988, 0.0212339, 0.0208261", \
            "0.0395425, 0.0353167, 0.0306038, 0.0264762, 0.0236236", \
            "0.0781579, 0.0711873, 0.0610395, 0.0491156, 0.0381854" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "-0.00594637, -0.00498031, -0.00433081, -0.00401815, -0.00388732", \
            "-0.0050023, -0.0049243, -0.0045049, -0.00414337, -0.00395041", \
            "0.00031266, -0.00125143, -0.00248778, -0.00317228, -0.00350558", \
            "0.0152395, 0.0118556, 0.00748119, 0.00321287, 7.86144e-05", \
            "0.0543369, 0.0491037, 0.0406272, 0.0292182, 0.0176789" \
          );
        }
      }
    }
  }
  cell (eg_nand2_1) {
    area : 9.0720;
    cell_leakage_power : 0.035456;
    leakage_power () {
      value : 0.00454038;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0142526;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0175248;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.105506;
      when : "A&B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00294447;
      rise_capacitance : 0.00294734;
      fall_capacitance : 0.00294161;
      max_transition : 2.5;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00331639;
      rise_capacitance : 0.00331622;
      fall_capacitance : 0.00331657;
      max_transition : 2.5;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0838022, 0.141477, 0.281221, 0.627452, 1.45682", \
            "0.117105, 0.174013, 0.313161, 0.659284, 1.48867", \
            "0.177821, 0.254317, 0.399612, 0.742756, 1.57035", \
            "0.285467, 0.390261, 0.586824, 0.953983, 1.77372", \
            "0.495095, 0.64533, 0.917499, 1.41625, 2.30553" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.072484, 0.151853, 0.349954, 0.8451, 2.03334", \
            "0.0847861, 0.154693, 0.34997, 0.845103, 2.03334", \
            "0.128625, 0.199274, 0.365942, 0.845124, 2.03335", \
            "0.205739, 0.298376, 0.477826, 0.891416, 2.03335", \
            "0.355133, 0.489366, 0.722361, 1.17288, 2.16141" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0685302, 0.122058, 0.25078, 0.569107, 1.33146", \
            "0.0801092, 0.138158, 0.266767, 0.585393, 1.34796", \
            "0.0897089, 0.167077, 0.311241, 0.628252, 1.38933", \
            "0.0842661, 0.193564, 0.383602, 0.739819, 1.49625", \
            "0.0217476, 0.181187, 0.453197, 0.925506, 1.77921" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0484244, 0.118654, 0.294846, 0.735275, 1.79228", \
            "0.0647743, 0.124549, 0.294884, 0.735282, 1.79228", \
            "0.108481, 0.168374, 0.316704, 0.73634, 1.79229", \
            "0.192496, 0.267999, 0.421878, 0.793263, 1.79629", \
            "0.35089, 0.464472, 0.664831, 1.05485, 1.94533" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0313805, 0.0317777, 0.0320682, 0.032218, 0.0322711", \
            "0.0321608, 0.0320045, 0.032048, 0.0321426, 0.0321987", \
            "0.0379061, 0.0364468, 0.0348029, 0.0335997, 0.0328742", \
            "0.0552531, 0.0516592, 0.0465287, 0.0411532, 0.0370466", \
            "0.101952, 0.0963459, 0.0864259, 0.0723243, 0.0578009" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "-0.00416263, -0.00325231, -0.00266355, -0.00238074, -0.00226229", \
            "-0.00378775, -0.00343543, -0.00291291, -0.00252836, -0.00233287", \
            "0.00174117, 0.000461175, -0.000588229, -0.00127743, -0.00170582", \
            "0.0193285, 0.015825, 0.0112656, 0.00669579, 0.00306117", \
            "0.0664471, 0.0607547, 0.051323, 0.0385703, 0.0254614" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0682738, 0.128136, 0.269697, 0.616813, 1.44654", \
            "0.0971047, 0.159079, 0.300047, 0.647872, 1.4782", \
            "0.143216, 0.230961, 0.384248, 0.729515, 1.55888", \
            "0.222139, 0.346915, 0.559672, 0.937604, 1.76016", \
            "0.366305, 0.550847, 0.855813, 1.38132, 2.28662" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0508475, 0.129999, 0.327989, 0.82303, 2.01114", \
            "0.0692455, 0.134244, 0.327996, 0.823031, 2.01115", \
            "0.108805, 0.183963, 0.346178, 0.823042, 2.01115", \
            "0.182239, 0.280645, 0.463541, 0.872059, 2.01115", \
            "0.322444, 0.470617, 0.71144, 1.16336, 2.14328" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0624189, 0.116192, 0.245251, 0.563781, 1.32623", \
            "0.0818654, 0.141513, 0.269767, 0.588324, 1.3509", \
            "0.103005, 0.189324, 0.338713, 0.654065, 1.41477", \
            "0.120223, 0.244325, 0.45473, 0.823864, 1.57643", \
            "0.110908, 0.29307, 0.597399, 1.1182, 2.00464" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0480012, 0.118645, 0.294847, 0.735275, 1.79228", \
            "0.0691662, 0.125889, 0.294859, 0.735279, 1.79228", \
            "0.10846, 0.179173, 0.322215, 0.7353, 1.79229", \
            "0.18618, 0.28217, 0.451136, 0.808118, 1.79349", \
            "0.33639, 0.484208, 0.716987, 1.13208, 1.98556" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0230843, 0.0246305, 0.0257789, 0.0263486, 0.0265886", \
            "0.023891, 0.0242681, 0.025187, 0.0260006, 0.0264476", \
            "0.0295999, 0.0281531, 0.0271575, 0.0268123, 0.0267741", \
            "0.0463128, 0.0425025, 0.0377674, 0.0333075, 0.0302142", \
            "0.0907524, 0.0845385, 0.0746799, 0.0619233, 0.0491953" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "-0.00442981, -0.00343615, -0.00273347, -0.00238233, -0.00223288", \
            "-0.00347143, -0.00332488, -0.0028784, -0.00249727, -0.00229247", \
            "0.00244657, 0.000882215, -0.000438139, -0.00125173, -0.00169662", \
            "0.0194146, 0.015884, 0.0111606, 0.00639396, 0.00273018", \
            "0.0641327, 0.0586097, 0.0494138, 0.0367904, 0.0237483" \
          );
        }
      }
    }
  }
  cell (eg_tiel_1) {
    area : 5.4432;
    cell_leakage_power : 0;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (eg_tap) {
    area : 3.6288;
  }
  cell (eg_fill_1) {
    area : 1.8144;
  }
  cell (eg_rhllat_1) {
    area : 246.7584;
    cell_leakage_power : 0.548892;
    leakage_power () {
      value : 0.537294;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.354843;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 0.628656;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.712782;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 0.665232;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 0.394548;
      when : "CLK&D&Q";
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00271028;
      rise_capacitance : 0.00270919;
      fall_capacitance : 0.00271136;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ( \
            "3.80682, 3.91113, 4.17207", \
            "3.88277, 3.98211, 4.24658", \
            "4.57742, 4.68174, 4.94268" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ( \
            "1.92159, 2.04081, 2.46747", \
            "1.93649, 2.05571, 2.48237", \
            "2.65582, 2.77504, 3.19466" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ( \
            "-0.171875, -0.269271, -0.449036", \
            "0.0185286, -0.0788672, -0.293203", \
            "0.353861, 0.261335, 0.0539128" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ( \
            "-0.28125, -0.398125, -0.830254", \
            "-0.201289, -0.313294, -0.752337", \
            "0.0545312, -0.0623438, -0.515215" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.115542");
        }
        fall_power (scalar) {
          values ("0.146969");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0196614;
      rise_capacitance : 0.0196234;
      fall_capacitance : 0.0196995;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.05, 0.4, 2.5");
          values ("3.83585, 4.01467, 5.32901");
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.0269128, 0.0254507, 0.0269777, 0.0398266, 0.0780073");
        }
        fall_power (passive_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.189821, 0.178142, 0.180655, 0.189556, 0.22499");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.422191, 0.489739, 0.659799, 1.08117, 2.07881", \
            "0.451689, 0.519329, 0.689387, 1.11064, 2.10831", \
            "0.523357, 0.590272, 0.759143, 1.17935, 2.17659", \
            "0.633545, 0.698875, 0.864056, 1.28087, 2.27524", \
            "0.778531, 0.84284, 1.00395, 1.41355, 2.40156" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "1.09715, 1.2031, 1.54269, 2.51248, 4.41375", \
            "1.09717, 1.20322, 1.54287, 2.5125, 4.41374", \
            "1.09827, 1.20446, 1.54432, 2.51334, 4.41438", \
            "1.11123, 1.21583, 1.55241, 2.51817, 4.41672", \
            "1.1546, 1.25566, 1.58452, 2.53572, 4.42641" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.519683, 0.598873, 0.780219, 1.19521, 2.06928", \
            "0.55175, 0.630886, 0.812114, 1.22778, 2.10135", \
            "0.63735, 0.716275, 0.896915, 1.31265, 2.18603", \
            "0.805556, 0.883466, 1.06255, 1.47589, 2.3478", \
            "1.10649, 1.18333, 1.35984, 1.76967, 2.63837" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.850479, 0.892479, 1.07742, 1.53664, 2.37851", \
            "0.850414, 0.892499, 1.07743, 1.53665, 2.37845", \
            "0.849866, 0.89225, 1.07744, 1.53643, 2.37823", \
            "0.852847, 0.895611, 1.07934, 1.5355, 2.37683", \
            "0.87214, 0.913812, 1.0913, 1.53721, 2.3757" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "1.95497, 1.97883, 2.01911, 2.16553, 2.4943", \
            "1.96263, 1.97471, 2.03271, 2.18108, 2.4989", \
            "1.96586, 1.986, 2.03838, 2.19153, 2.50278", \
            "1.99118, 2.00777, 2.06111, 2.20947, 2.52322", \
            "2.05954, 2.07587, 2.12654, 2.26983, 2.57889" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "1.35303, 1.3562, 1.36457, 1.40596, 1.36164", \
            "1.38983, 1.37649, 1.37813, 1.37594, 1.38744", \
            "1.36902, 1.37781, 1.35301, 1.40737, 1.37407", \
            "1.40454, 1.39595, 1.39291, 1.39718, 1.39521", \
            "1.45022, 1.44819, 1.43913, 1.43848, 1.44191" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.155184, 0.243781, 0.487448, 1.00233, 2.01017", \
            "0.180059, 0.26736, 0.511026, 1.02876, 2.03699", \
            "0.249251, 0.34597, 0.582764, 1.1059, 2.11499", \
            "0.361461, 0.494197, 0.7841, 1.30524, 2.30663", \
            "0.560208, 0.753221, 1.16871, 1.79799, 2.75001" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.171737, 0.365254, 1.41832, 2.46876, 4.32441", \
            "0.17241, 0.361556, 1.4189, 2.47064, 4.32543", \
            "0.222553, 0.38078, 1.41407, 2.47115, 4.32488", \
            "0.322921, 0.494822, 1.48441, 2.4763, 4.31546", \
            "0.538633, 0.736851, 1.85702, 2.66758, 4.34829" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.53683, 0.598315, 0.745334, 1.11538, 1.97509", \
            "0.563314, 0.625681, 0.773711, 1.14472, 2.00496", \
            "0.645929, 0.709581, 0.859538, 1.23018, 2.08901", \
            "0.85455, 0.925407, 1.08113, 1.45002, 2.30402", \
            "1.23165, 1.32051, 1.50273, 1.8994, 2.77589" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "1.20816, 1.21371, 1.32909, 1.70762, 2.49485", \
            "1.19264, 1.20101, 1.32188, 1.70595, 2.4947", \
            "1.13678, 1.16394, 1.30617, 1.70787, 2.49983", \
            "1.09563, 1.12101, 1.27564, 1.71987, 2.52652", \
            "0.548469, 1.27766, 1.41766, 1.89219, 2.68839" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "2.10043, 2.08705, 2.07403, 2.20919, 2.53261", \
            "2.04976, 2.01395, 2.04776, 2.11195, 2.50647", \
            "2.05383, 2.07925, 2.08402, 2.17456, 2.46065", \
            "2.07986, 2.08469, 2.09149, 2.20944, 2.49164", \
            "2.2234, 2.21233, 2.22344, 2.32472, 2.59335" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "1.6228, 1.59985, 1.62295, 1.55503, 1.54618", \
            "1.62258, 1.59578, 1.62736, 1.61318, 1.56297", \
            "1.62838, 1.62897, 1.59417, 1.5919, 1.57128", \
            "1.7008, 1.6907, 1.67707, 1.65843, 1.65303", \
            "1.95653, 1.94696, 1.93034, 1.9072, 1.88889" \
          );
        }
      }
    }
  }
}
