library (extra) {
  cell (inv) {
    area : 1.0;
  }
  }
}
