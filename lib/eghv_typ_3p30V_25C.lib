/* Written by char/merge.tcl from the fragments of char/characterise.tcl; do not edit. */
library (eghv_typ_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (eghv_typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : eghv_typ_3p30V_25C;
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
    cell_leakage_power : 0.00026382;
    leakage_power () {
      value : 0.000152506;
      when : "!A";
    }
    leakage_power () {
      value : 0.000375134;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00273343;
      rise_capacitance : 0.00273342;
      fall_capacitance : 0.00273345;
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
            "0.0420633, 0.0781743, 0.166777, 0.386233, 0.911805", \
            "0.0615698, 0.110872, 0.199595, 0.418516, 0.943921", \
            "0.0927706, 0.164489, 0.282764, 0.503057, 1.02625", \
            "0.14114, 0.247291, 0.416446, 0.705201, 1.23131", \
            "0.222723, 0.380745, 0.63178, 1.04581, 1.73658" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0304725, 0.0760313, 0.200355, 0.511137, 1.25702", \
            "0.0510144, 0.0914527, 0.201534, 0.511145, 1.25702", \
            "0.0875181, 0.142116, 0.242724, 0.516399, 1.25702", \
            "0.154823, 0.235034, 0.364858, 0.614936, 1.27184", \
            "0.286517, 0.413392, 0.603367, 0.922137, 1.52104" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0429916, 0.0837781, 0.183408, 0.429603, 1.01882", \
            "0.0577527, 0.110036, 0.208707, 0.454045, 1.04297", \
            "0.0750822, 0.149921, 0.276797, 0.52109, 1.10652", \
            "0.0916461, 0.199434, 0.376725, 0.687704, 1.27082", \
            "0.0948919, 0.252565, 0.508603, 0.943311, 1.68794" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0286403, 0.0784607, 0.20985, 0.53835, 1.32677", \
            "0.0497505, 0.092717, 0.210716, 0.538355, 1.32677", \
            "0.0871981, 0.146362, 0.252536, 0.543355, 1.32678", \
            "0.15633, 0.243111, 0.382475, 0.646007, 1.34196", \
            "0.29286, 0.428561, 0.631883, 0.973146, 1.60396" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0235204, 0.0242065, 0.0248658, 0.0252318, 0.0253935", \
            "0.0271511, 0.0259545, 0.0254859, 0.0254298, 0.0254595", \
            "0.0394693, 0.0355462, 0.031946, 0.0290512, 0.0272762", \
            "0.0717863, 0.0647117, 0.055228, 0.0451932, 0.0368814", \
            "0.155164, 0.144819, 0.127827, 0.104376, 0.0792967" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "-0.00780454, -0.00691707, -0.00608267, -0.0056106, -0.0053991", \
            "-0.00418177, -0.00510507, -0.0054123, -0.00538099, -0.00531512", \
            "0.00840015, 0.0050803, 0.00144931, -0.00147603, -0.0033211", \
            "0.0410901, 0.0354032, 0.0269132, 0.0168691, 0.00804564", \
            "0.124917, 0.116879, 0.102855, 0.0814141, 0.0560388" \
          );
        }
      }
    }
  }
  cell (eg_nand2_1) {
    area : 9.0720;
    cell_leakage_power : 0.000303955;
    leakage_power () {
      value : 4.29165e-05;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.000183056;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.000240443;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.000749407;
      when : "A&B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00307412;
      rise_capacitance : 0.00307794;
      fall_capacitance : 0.0030703;
      max_transition : 2.5;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00344424;
      rise_capacitance : 0.00344379;
      fall_capacitance : 0.0034447;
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
            "0.0593491, 0.0957204, 0.184327, 0.403814, 0.929414", \
            "0.0914256, 0.13093, 0.217887, 0.436459, 0.961655", \
            "0.150117, 0.20431, 0.30838, 0.523703, 1.04543", \
            "0.2614, 0.33789, 0.4779, 0.741625, 1.25767", \
            "0.492611, 0.604475, 0.804611, 1.16083, 1.80085" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0467132, 0.0961199, 0.220487, 0.531319, 1.27725", \
            "0.0653512, 0.10539, 0.220771, 0.531328, 1.27726", \
            "0.102985, 0.152169, 0.253444, 0.534752, 1.27726", \
            "0.173088, 0.240327, 0.364315, 0.618761, 1.28888", \
            "0.309352, 0.413502, 0.584336, 0.894591, 1.50654" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0459537, 0.080812, 0.164686, 0.371721, 0.867171", \
            "0.049789, 0.0920226, 0.177152, 0.383634, 0.878846", \
            "0.0450379, 0.103187, 0.207567, 0.418585, 0.910779", \
            "0.0103041, 0.093068, 0.236643, 0.494558, 0.998412", \
            "-0.115115, 0.00474559, 0.212169, 0.570221, 1.18935" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0326729, 0.0757003, 0.188736, 0.47154, 1.15025", \
            "0.0521295, 0.0888269, 0.191459, 0.471546, 1.15025", \
            "0.0946277, 0.135148, 0.228511, 0.481473, 1.15027", \
            "0.17198, 0.229489, 0.336783, 0.571913, 1.17737", \
            "0.321017, 0.411225, 0.566324, 0.840778, 1.40686" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0391177, 0.0394907, 0.0398995, 0.0401604, 0.0402793", \
            "0.0429381, 0.0418087, 0.0409932, 0.0405957, 0.0404275", \
            "0.0577597, 0.0542727, 0.050021, 0.0459378, 0.0431783", \
            "0.0976799, 0.0916922, 0.0816982, 0.0690355, 0.0573832", \
            "0.20121, 0.192865, 0.17691, 0.15055, 0.118001" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "-0.00614389, -0.00510574, -0.00424203, -0.00376878, -0.00355821", \
            "-0.00281708, -0.00335229, -0.00348122, -0.00344267, -0.00341525", \
            "0.0119426, 0.00862663, 0.00493283, 0.00172285, -0.000574197", \
            "0.0521482, 0.0459222, 0.0364477, 0.0251284, 0.0147344", \
            "0.156061, 0.147088, 0.131002, 0.106186, 0.0766251" \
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
            "0.0492667, 0.0867305, 0.176835, 0.39728, 0.923321", \
            "0.0748238, 0.120439, 0.208898, 0.428939, 0.955127", \
            "0.119674, 0.183911, 0.295908, 0.514369, 1.03776", \
            "0.201035, 0.295207, 0.451135, 0.726712, 1.24752", \
            "0.363056, 0.503804, 0.733611, 1.11904, 1.77982" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.032908, 0.0810663, 0.205362, 0.516139, 1.26202", \
            "0.0526322, 0.0925965, 0.205732, 0.516144, 1.26202", \
            "0.0878992, 0.140108, 0.24149, 0.519914, 1.26204", \
            "0.15298, 0.227595, 0.354791, 0.608256, 1.27426", \
            "0.277974, 0.395205, 0.577821, 0.892349, 1.50006" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0436296, 0.0781207, 0.162023, 0.369124, 0.864613", \
            "0.0533256, 0.0993456, 0.184313, 0.390494, 0.885605", \
            "0.059133, 0.124714, 0.238327, 0.449959, 0.941527", \
            "0.0473913, 0.142098, 0.301786, 0.581751, 1.08754", \
            "-0.0207381, 0.117461, 0.348978, 0.744284, 1.41594" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0332654, 0.0755816, 0.188738, 0.471539, 1.15025", \
            "0.0530827, 0.0926484, 0.191545, 0.47155, 1.15025", \
            "0.0909838, 0.142207, 0.239886, 0.483139, 1.15027", \
            "0.162118, 0.237362, 0.360678, 0.600743, 1.18312", \
            "0.302799, 0.421908, 0.604332, 0.907531, 1.48078" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.0285041, 0.0300505, 0.0316998, 0.0327129, 0.0331782", \
            "0.0323327, 0.0315982, 0.0317793, 0.0324852, 0.0330363", \
            "0.0466221, 0.0430838, 0.0395045, 0.0366244, 0.0350268", \
            "0.0844421, 0.0779694, 0.0684676, 0.0573776, 0.0476061", \
            "0.181919, 0.172625, 0.156279, 0.131875, 0.103183" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "-0.00608356, -0.00514514, -0.00426342, -0.00374905, -0.00351458", \
            "-0.00202998, -0.00292825, -0.00330153, -0.00335635, -0.00335084", \
            "0.0124537, 0.00897409, 0.00499461, 0.00159155, -0.000716833", \
            "0.0504374, 0.0443733, 0.0350419, 0.023733, 0.0134449", \
            "0.148113, 0.139505, 0.124114, 0.100146, 0.0713178" \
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
    cell_leakage_power : 0.00380279;
    leakage_power () {
      value : 0.00316634;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.00263091;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 0.00419572;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.00535029;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 0.00464181;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 0.00283167;
      when : "CLK&D&Q";
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00280667;
      rise_capacitance : 0.0028099;
      fall_capacitance : 0.00280345;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ( \
            "1.87366, 1.95157, 2.09677", \
            "1.93351, 2.01142, 2.16008", \
            "2.63528, 2.71807, 2.86327" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ( \
            "1.13794, 1.25481, 1.6662", \
            "1.15742, 1.26942, 1.68081", \
            "2.01822, 2.13022, 2.50358" \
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
            "-0.09375, -0.171667, -0.244264", \
            "0.052194, -0.0208529, -0.11765", \
            "0.249245, 0.181068, 0.0911849" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ( \
            "-0.175781, -0.292656, -0.7075", \
            "-0.10069, -0.217565, -0.639323", \
            "0.0445052, -0.0723698, -0.511413" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.143852");
        }
        fall_power (scalar) {
          values ("0.185199");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0201365;
      rise_capacitance : 0.0199146;
      fall_capacitance : 0.0203583;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.05, 0.4, 2.5");
          values ("1.82701, 2.00232, 4.16667");
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.0303203, 0.0319041, 0.0395749, 0.0698779, 0.158311");
        }
        fall_power (passive_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.231066, 0.21871, 0.226759, 0.253733, 0.336628");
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
            "0.277854, 0.318446, 0.42287, 0.68397, 1.29875", \
            "0.304306, 0.344781, 0.449047, 0.709824, 1.32482", \
            "0.358105, 0.397943, 0.500287, 0.759392, 1.37343", \
            "0.425831, 0.464396, 0.563961, 0.81898, 1.43059", \
            "0.490199, 0.528142, 0.625605, 0.876555, 1.4834" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.679567, 0.740594, 0.938338, 1.47345, 2.45789", \
            "0.679573, 0.740704, 0.938576, 1.47348, 2.45799", \
            "0.683195, 0.74413, 0.941052, 1.4753, 2.45927", \
            "0.698392, 0.757668, 0.951291, 1.4818, 2.46315", \
            "0.753041, 0.809015, 0.992449, 1.50968, 2.4818" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.345677, 0.39782, 0.517992, 0.795634, 1.37404", \
            "0.38004, 0.432082, 0.55238, 0.829542, 1.40828", \
            "0.465295, 0.516628, 0.635974, 0.912555, 1.49092", \
            "0.621582, 0.67194, 0.789779, 1.0643, 1.64095", \
            "0.918416, 0.968575, 1.08555, 1.35711, 1.92978" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.673539, 0.691533, 0.772329, 1.02391, 1.53946", \
            "0.673449, 0.691384, 0.772323, 1.0239, 1.53946", \
            "0.672339, 0.690637, 0.772099, 1.02377, 1.53943", \
            "0.674302, 0.692917, 0.773996, 1.02407, 1.53938", \
            "0.693396, 0.711654, 0.789158, 1.03048, 1.54118" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "2.01354, 2.11889, 2.11573, 2.31943, 2.58981", \
            "2.01285, 2.06558, 2.1252, 2.27157, 2.59364", \
            "2.05496, 2.07295, 2.13151, 2.28468, 2.60176", \
            "2.10662, 2.12607, 2.18298, 2.33585, 2.64517", \
            "2.26145, 2.27657, 2.33167, 2.47486, 2.77651" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "1.77641, 1.74064, 1.74498, 1.72335, 1.69199", \
            "1.68137, 1.7271, 1.72379, 1.7241, 1.73372", \
            "1.76424, 1.7501, 1.73036, 1.73033, 1.73935", \
            "1.77886, 1.77527, 1.77491, 1.77548, 1.78447", \
            "1.88074, 1.87693, 1.87155, 1.87977, 1.89803" \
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
            "0.10145, 0.157958, 0.313642, 0.614325, 1.22981", \
            "0.131486, 0.185591, 0.339587, 0.64287, 1.25901", \
            "0.191663, 0.262381, 0.418784, 0.724896, 1.33972", \
            "0.298117, 0.396482, 0.607962, 0.930644, 1.52876", \
            "0.498377, 0.647093, 0.963817, 1.37025, 1.98457" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.107636, 0.23471, 0.865723, 1.4288, 2.39061", \
            "0.116941, 0.231389, 0.865574, 1.42973, 2.39092", \
            "0.166465, 0.269106, 0.875454, 1.42965, 2.38849", \
            "0.262049, 0.367623, 0.989058, 1.47119, 2.38508", \
            "0.461819, 0.622807, 1.32472, 1.73939, 2.50546" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.341708, 0.381913, 0.478896, 0.726782, 1.29987", \
            "0.37156, 0.412209, 0.509965, 0.758267, 1.33119", \
            "0.460227, 0.502886, 0.602281, 0.849094, 1.41955", \
            "0.656585, 0.706006, 0.810808, 1.05802, 1.62692", \
            "0.985043, 1.04744, 1.17279, 1.44257, 2.0543" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.908461, 0.904587, 0.937883, 1.13105, 1.61069", \
            "0.889598, 0.89491, 0.93311, 1.13161, 1.61201", \
            "0.853036, 0.861511, 0.918046, 1.13743, 1.62113", \
            "0.894685, 0.902118, 0.955428, 1.178, 1.66361", \
            "0.3509, 0.997857, 1.09091, 1.40355, 1.88893" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "2.10851, 2.09029, 2.12633, 2.25656, 2.51735", \
            "2.02712, 2.12393, 2.15181, 2.28485, 2.55445", \
            "2.14587, 2.13658, 2.17033, 2.25927, 2.56038", \
            "2.22788, 2.22642, 2.23776, 2.34812, 2.61173", \
            "2.65437, 2.63703, 2.64187, 2.7042, 2.8991" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "2.05084, 2.0009, 1.99212, 1.96665, 1.99129", \
            "2.0388, 1.99191, 2.00648, 1.97824, 1.90866", \
            "2.05258, 2.03844, 2.06971, 2.034, 2.00671", \
            "2.23249, 2.21832, 2.18332, 2.18067, 2.16766", \
            "2.82854, 2.81777, 2.78313, 2.76246, 2.73003" \
          );
        }
      }
    }
  }
}
