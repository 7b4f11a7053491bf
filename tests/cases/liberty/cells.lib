/* Small cells with chosen values. Every delay table has the
   value of interest at slew 0.1 ns and load 0.01 pF. */
library (cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  define (note, cell, string);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (load_first_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01");
    index_2 ("0.01, 0.1, 1.0");
  }
  lu_table_template (delay_1x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1");
    index_2 ("0.01");
  }
  cell (rise_slow) {
    note : "inverter, rise slower than fall";
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.5, 0.23", \
                  "0.31, 0.32, 0.33");
        }
        cell_fall (delay_3x3) {
          values ("0.011, 0.012, 0.013", \
                  "0.021, 0.2, 0.023", \
                  "0.031, 0.032, 0.033");
        }
      }
    }
  }
  cell (fall_slow) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 2.0");
          index_2 ("0.002, 0.01, 0.2");
          values ("0.11, 0.12, 0.13", "0.21, 0.2, 0.23", "0.31, 0.32, 0.33");
        }
        cell_fall (delay_3x3) {
          values ("0.011, 0.012, 0.013", "0.021, 0.5, 0.023", "0.031, 0.032, 0.033");
        }
      }
    }
  }
  cell (load_first) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (load_first_2x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.25, 0.6");
        }
        cell_fall (load_first_2x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.15, 0.06");
        }
      }
    }
  }
  cell (a21oi_when) {
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      timing () {
        related_pin : "A1";
        cell_rise (delay_1x1) { values ("0.1"); }
        cell_fall (delay_1x1) { values ("0.2"); }
      }
      timing () {
        related_pin : "B1";
        when : "A1&!A2";
        cell_rise (delay_1x1) { values ("0.3"); }
        cell_fall (delay_1x1) { values ("0.4"); }
      }
      timing () {
        related_pin : "B1";
        cell_rise (delay_1x1) { values ("0.35"); }
        cell_fall (delay_1x1) { values ("0.45"); }
      }
    }
  }
  cell (tie_hi) {
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (fill_one) {
    area : 1.0;
  }
  cell (bad_function) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A &";
    }
  }
}
