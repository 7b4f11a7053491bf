library (semicolon) {
  cell (inv) {
    pin (A) {
      direction : input
      capacitance : 0.002;
    }
  }
}
