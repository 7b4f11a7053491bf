library (word) {
  cell (inv) {
    pin (Y) {
      timing () {
        cell_rise (scalar) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, fast");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
