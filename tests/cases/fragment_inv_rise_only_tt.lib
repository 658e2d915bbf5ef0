/* corner tt */
  cell (eg_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0027;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.04, 0.08, 0.17, 0.39, 0.91", \
            "0.06, 0.11, 0.2, 0.42, 0.94", \
            "0.09, 0.16, 0.28, 0.5, 1.03", \
            "0.14, 0.25, 0.42, 0.71, 1.23", \
            "0.22, 0.38, 0.63, 1.05, 1.74" \
          );
        }
      }
    }
  }
