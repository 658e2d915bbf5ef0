/* corner ss */
  cell (eg_tap) {
    area : 3.6288;
  }
