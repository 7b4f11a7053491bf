library (functions) {
  cell (inverter) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!(A)"; }
  }
  cell (a21oi) {
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1) { direction : input; }
    pin (Y) { direction : output; function : "!((A1*A2)+B1)"; }
  }
  cell (a21oi_sum) {
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1) { direction : input; }
    pin (Y) { direction : output; function : "!A1&!B1 | !A2&!B1"; }
  }
  cell (nand2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
  cell (nand2_postfix) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "(A B)'"; }
  }
  cell (nested) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (Y) { direction : output; function : "(A ^ (B C')) + !(A | C)"; }
  }
}
