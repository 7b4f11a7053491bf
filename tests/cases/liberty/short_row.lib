library (short) {
  lu_table_template (delay_2x3) {
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (inv) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", \
                  "0.4, 0.5");
        }
      }
    }
  }
}
