/* corner tt */
  cell (eg_tiel_1) {
    area : 5.4432;
    cell_leakage_power : -8.22908e-09;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
