/* corner tt */
  cell (eg_fill_1) {
    area : 1.8144;
  }
