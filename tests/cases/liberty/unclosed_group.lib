library (unclosed) {
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
  }
}
