library (inlaycell_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (inlaycell_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : inlaycell_tt_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (trsd_1) {
    area : 45.4896;
    cell_leakage_power : 2521;
    leakage_power () {
      value : 12.5;
      when : "!R&!S&!Q1&Q0";
    }
    leakage_power () {
      value : 7538;
      when : "!R&!S&Q1&Q0";
    }
    leakage_power () {
      value : 12.5;
      when : "!R&!S&Q1&!Q0";
    }
    statetable ("R S", "IQ1 IQ0") {
      table : "H L : - - : L H, \
               L H : - - : H L, \
               H H : - - : H H, \
               L L : - - : N N";
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      internal_node : "IQ1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!S&Q1&!Q0";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7.5, 11.25, 15, 18.75, 22.5, 26.25, 30", \
            "8.25, 12, 15.75, 19.5, 23.25, 27, 30.75", \
            "9, 12.75, 16.5, 20.25, 24, 27.75, 31.5", \
            "9.75, 13.5, 17.25, 21, 24.75, 28.5, 32.25", \
            "10.5, 14.25, 18, 21.75, 25.5, 29.25, 33", \
            "11.25, 15, 18.75, 22.5, 26.25, 30, 33.75", \
            "12, 15.75, 19.5, 23.25, 27, 30.75, 34.5" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.75, 5.625, 7.5, 9.375, 11.25, 13.12, 15", \
            "4.125, 6, 7.875, 9.75, 11.62, 13.5, 15.37", \
            "4.5, 6.375, 8.25, 10.12, 12, 13.88, 15.75", \
            "4.875, 6.75, 8.625, 10.5, 12.38, 14.25, 16.12", \
            "5.25, 7.125, 9, 10.88, 12.75, 14.62, 16.5", \
            "5.625, 7.5, 9.375, 11.25, 13.12, 15, 16.88", \
            "6, 7.875, 9.75, 11.62, 13.5, 15.37, 17.25" \
          );
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!S&Q1&Q0";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "6, 9, 12, 15, 18, 21, 24", \
            "6.6, 9.6, 12.6, 15.6, 18.6, 21.6, 24.6", \
            "7.2, 10.2, 13.2, 16.2, 19.2, 22.2, 25.2", \
            "7.8, 10.8, 13.8, 16.8, 19.8, 22.8, 25.8", \
            "8.4, 11.4, 14.4, 17.4, 20.4, 23.4, 26.4", \
            "9, 12, 15, 18, 21, 24, 27", \
            "9.6, 12.6, 15.6, 18.6, 21.6, 24.6, 27.6" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3, 4.5, 6, 7.5, 9, 10.5, 12", \
            "3.3, 4.8, 6.3, 7.8, 9.3, 10.8, 12.3", \
            "3.6, 5.1, 6.6, 8.1, 9.6, 11.1, 12.6", \
            "3.9, 5.4, 6.9, 8.4, 9.9, 11.4, 12.9", \
            "4.2, 5.7, 7.2, 8.7, 10.2, 11.7, 13.2", \
            "4.5, 6, 7.5, 9, 10.5, 12, 13.5", \
            "4.8, 6.3, 7.8, 9.3, 10.8, 12.3, 13.8" \
          );
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7.5, 11.25, 15, 18.75, 22.5, 26.25, 30", \
            "8.25, 12, 15.75, 19.5, 23.25, 27, 30.75", \
            "9, 12.75, 16.5, 20.25, 24, 27.75, 31.5", \
            "9.75, 13.5, 17.25, 21, 24.75, 28.5, 32.25", \
            "10.5, 14.25, 18, 21.75, 25.5, 29.25, 33", \
            "11.25, 15, 18.75, 22.5, 26.25, 30, 33.75", \
            "12, 15.75, 19.5, 23.25, 27, 30.75, 34.5" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.75, 5.625, 7.5, 9.375, 11.25, 13.12, 15", \
            "4.125, 6, 7.875, 9.75, 11.62, 13.5, 15.37", \
            "4.5, 6.375, 8.25, 10.12, 12, 13.88, 15.75", \
            "4.875, 6.75, 8.625, 10.5, 12.38, 14.25, 16.12", \
            "5.25, 7.125, 9, 10.88, 12.75, 14.62, 16.5", \
            "5.625, 7.5, 9.375, 11.25, 13.12, 15, 16.88", \
            "6, 7.875, 9.75, 11.62, 13.5, 15.37, 17.25" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R&!Q1&Q0";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2", \
            "0.33, 0.48, 0.63, 0.78, 0.93, 1.08, 1.23", \
            "0.36, 0.51, 0.66, 0.81, 0.96, 1.11, 1.26", \
            "0.39, 0.54, 0.69, 0.84, 0.99, 1.14, 1.29", \
            "0.42, 0.57, 0.72, 0.87, 1.02, 1.17, 1.32", \
            "0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35", \
            "0.48, 0.63, 0.78, 0.93, 1.08, 1.23, 1.38" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6", \
            "0.165, 0.24, 0.315, 0.39, 0.465, 0.54, 0.615", \
            "0.18, 0.255, 0.33, 0.405, 0.48, 0.555, 0.63", \
            "0.195, 0.27, 0.345, 0.42, 0.495, 0.57, 0.645", \
            "0.21, 0.285, 0.36, 0.435, 0.51, 0.585, 0.66", \
            "0.225, 0.3, 0.375, 0.45, 0.525, 0.6, 0.675", \
            "0.24, 0.315, 0.39, 0.465, 0.54, 0.615, 0.69" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2", \
            "0.33, 0.48, 0.63, 0.78, 0.93, 1.08, 1.23", \
            "0.36, 0.51, 0.66, 0.81, 0.96, 1.11, 1.26", \
            "0.39, 0.54, 0.69, 0.84, 0.99, 1.14, 1.29", \
            "0.42, 0.57, 0.72, 0.87, 1.02, 1.17, 1.32", \
            "0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35", \
            "0.48, 0.63, 0.78, 0.93, 1.08, 1.23, 1.38" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6", \
            "0.165, 0.24, 0.315, 0.39, 0.465, 0.54, 0.615", \
            "0.18, 0.255, 0.33, 0.405, 0.48, 0.555, 0.63", \
            "0.195, 0.27, 0.345, 0.42, 0.495, 0.57, 0.645", \
            "0.21, 0.285, 0.36, 0.435, 0.51, 0.585, 0.66", \
            "0.225, 0.3, 0.375, 0.45, 0.525, 0.6, 0.675", \
            "0.24, 0.315, 0.39, 0.465, 0.54, 0.615, 0.69" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7, 10.5, 14, 17.5, 21, 24.5, 28", \
            "7.7, 11.2, 14.7, 18.2, 21.7, 25.2, 28.7", \
            "8.4, 11.9, 15.4, 18.9, 22.4, 25.9, 29.4", \
            "9.1, 12.6, 16.1, 19.6, 23.1, 26.6, 30.1", \
            "9.8, 13.3, 16.8, 20.3, 23.8, 27.3, 30.8", \
            "10.5, 14, 17.5, 21, 24.5, 28, 31.5", \
            "11.2, 14.7, 18.2, 21.7, 25.2, 28.7, 32.2" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.5, 5.25, 7, 8.75, 10.5, 12.25, 14", \
            "3.85, 5.6, 7.35, 9.1, 10.85, 12.6, 14.35", \
            "4.2, 5.95, 7.7, 9.45, 11.2, 12.95, 14.7", \
            "4.55, 6.3, 8.05, 9.8, 11.55, 13.3, 15.05", \
            "4.9, 6.65, 8.4, 10.15, 11.9, 13.65, 15.4", \
            "5.25, 7, 8.75, 10.5, 12.25, 14, 15.75", \
            "5.6, 7.35, 9.1, 10.85, 12.6, 14.35, 16.1" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2", \
            "0.33, 0.48, 0.63, 0.78, 0.93, 1.08, 1.23", \
            "0.36, 0.51, 0.66, 0.81, 0.96, 1.11, 1.26", \
            "0.39, 0.54, 0.69, 0.84, 0.99, 1.14, 1.29", \
            "0.42, 0.57, 0.72, 0.87, 1.02, 1.17, 1.32", \
            "0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35", \
            "0.48, 0.63, 0.78, 0.93, 1.08, 1.23, 1.38" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6", \
            "0.165, 0.24, 0.315, 0.39, 0.465, 0.54, 0.615", \
            "0.18, 0.255, 0.33, 0.405, 0.48, 0.555, 0.63", \
            "0.195, 0.27, 0.345, 0.42, 0.495, 0.57, 0.645", \
            "0.21, 0.285, 0.36, 0.435, 0.51, 0.585, 0.66", \
            "0.225, 0.3, 0.375, 0.45, 0.525, 0.6, 0.675", \
            "0.24, 0.315, 0.39, 0.465, 0.54, 0.615, 0.69" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7, 10.5, 14, 17.5, 21, 24.5, 28", \
            "7.7, 11.2, 14.7, 18.2, 21.7, 25.2, 28.7", \
            "8.4, 11.9, 15.4, 18.9, 22.4, 25.9, 29.4", \
            "9.1, 12.6, 16.1, 19.6, 23.1, 26.6, 30.1", \
            "9.8, 13.3, 16.8, 20.3, 23.8, 27.3, 30.8", \
            "10.5, 14, 17.5, 21, 24.5, 28, 31.5", \
            "11.2, 14.7, 18.2, 21.7, 25.2, 28.7, 32.2" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.5, 5.25, 7, 8.75, 10.5, 12.25, 14", \
            "3.85, 5.6, 7.35, 9.1, 10.85, 12.6, 14.35", \
            "4.2, 5.95, 7.7, 9.45, 11.2, 12.95, 14.7", \
            "4.55, 6.3, 8.05, 9.8, 11.55, 13.3, 15.05", \
            "4.9, 6.65, 8.4, 10.15, 11.9, 13.65, 15.4", \
            "5.25, 7, 8.75, 10.5, 12.25, 14, 15.75", \
            "5.6, 7.35, 9.1, 10.85, 12.6, 14.35, 16.1" \
          );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      internal_node : "IQ0";
      max_capacitance : 0.3;
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!R&!Q1&Q0";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7.5, 11.25, 15, 18.75, 22.5, 26.25, 30", \
            "8.25, 12, 15.75, 19.5, 23.25, 27, 30.75", \
            "9, 12.75, 16.5, 20.25, 24, 27.75, 31.5", \
            "9.75, 13.5, 17.25, 21, 24.75, 28.5, 32.25", \
            "10.5, 14.25, 18, 21.75, 25.5, 29.25, 33", \
            "11.25, 15, 18.75, 22.5, 26.25, 30, 33.75", \
            "12, 15.75, 19.5, 23.25, 27, 30.75, 34.5" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.75, 5.625, 7.5, 9.375, 11.25, 13.12, 15", \
            "4.125, 6, 7.875, 9.75, 11.62, 13.5, 15.37", \
            "4.5, 6.375, 8.25, 10.12, 12, 13.88, 15.75", \
            "4.875, 6.75, 8.625, 10.5, 12.38, 14.25, 16.12", \
            "5.25, 7.125, 9, 10.88, 12.75, 14.62, 16.5", \
            "5.625, 7.5, 9.375, 11.25, 13.12, 15, 16.88", \
            "6, 7.875, 9.75, 11.62, 13.5, 15.37, 17.25" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!R&Q1&Q0";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "6, 9, 12, 15, 18, 21, 24", \
            "6.6, 9.6, 12.6, 15.6, 18.6, 21.6, 24.6", \
            "7.2, 10.2, 13.2, 16.2, 19.2, 22.2, 25.2", \
            "7.8, 10.8, 13.8, 16.8, 19.8, 22.8, 25.8", \
            "8.4, 11.4, 14.4, 17.4, 20.4, 23.4, 26.4", \
            "9, 12, 15, 18, 21, 24, 27", \
            "9.6, 12.6, 15.6, 18.6, 21.6, 24.6, 27.6" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3, 4.5, 6, 7.5, 9, 10.5, 12", \
            "3.3, 4.8, 6.3, 7.8, 9.3, 10.8, 12.3", \
            "3.6, 5.1, 6.6, 8.1, 9.6, 11.1, 12.6", \
            "3.9, 5.4, 6.9, 8.4, 9.9, 11.4, 12.9", \
            "4.2, 5.7, 7.2, 8.7, 10.2, 11.7, 13.2", \
            "4.5, 6, 7.5, 9, 10.5, 12, 13.5", \
            "4.8, 6.3, 7.8, 9.3, 10.8, 12.3, 13.8" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7.5, 11.25, 15, 18.75, 22.5, 26.25, 30", \
            "8.25, 12, 15.75, 19.5, 23.25, 27, 30.75", \
            "9, 12.75, 16.5, 20.25, 24, 27.75, 31.5", \
            "9.75, 13.5, 17.25, 21, 24.75, 28.5, 32.25", \
            "10.5, 14.25, 18, 21.75, 25.5, 29.25, 33", \
            "11.25, 15, 18.75, 22.5, 26.25, 30, 33.75", \
            "12, 15.75, 19.5, 23.25, 27, 30.75, 34.5" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.75, 5.625, 7.5, 9.375, 11.25, 13.12, 15", \
            "4.125, 6, 7.875, 9.75, 11.62, 13.5, 15.37", \
            "4.5, 6.375, 8.25, 10.12, 12, 13.88, 15.75", \
            "4.875, 6.75, 8.625, 10.5, 12.38, 14.25, 16.12", \
            "5.25, 7.125, 9, 10.88, 12.75, 14.62, 16.5", \
            "5.625, 7.5, 9.375, 11.25, 13.12, 15, 16.88", \
            "6, 7.875, 9.75, 11.62, 13.5, 15.37, 17.25" \
          );
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S&Q1&!Q0";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2", \
            "0.33, 0.48, 0.63, 0.78, 0.93, 1.08, 1.23", \
            "0.36, 0.51, 0.66, 0.81, 0.96, 1.11, 1.26", \
            "0.39, 0.54, 0.69, 0.84, 0.99, 1.14, 1.29", \
            "0.42, 0.57, 0.72, 0.87, 1.02, 1.17, 1.32", \
            "0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35", \
            "0.48, 0.63, 0.78, 0.93, 1.08, 1.23, 1.38" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6", \
            "0.165, 0.24, 0.315, 0.39, 0.465, 0.54, 0.615", \
            "0.18, 0.255, 0.33, 0.405, 0.48, 0.555, 0.63", \
            "0.195, 0.27, 0.345, 0.42, 0.495, 0.57, 0.645", \
            "0.21, 0.285, 0.36, 0.435, 0.51, 0.585, 0.66", \
            "0.225, 0.3, 0.375, 0.45, 0.525, 0.6, 0.675", \
            "0.24, 0.315, 0.39, 0.465, 0.54, 0.615, 0.69" \
          );
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2", \
            "0.33, 0.48, 0.63, 0.78, 0.93, 1.08, 1.23", \
            "0.36, 0.51, 0.66, 0.81, 0.96, 1.11, 1.26", \
            "0.39, 0.54, 0.69, 0.84, 0.99, 1.14, 1.29", \
            "0.42, 0.57, 0.72, 0.87, 1.02, 1.17, 1.32", \
            "0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35", \
            "0.48, 0.63, 0.78, 0.93, 1.08, 1.23, 1.38" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6", \
            "0.165, 0.24, 0.315, 0.39, 0.465, 0.54, 0.615", \
            "0.18, 0.255, 0.33, 0.405, 0.48, 0.555, 0.63", \
            "0.195, 0.27, 0.345, 0.42, 0.495, 0.57, 0.645", \
            "0.21, 0.285, 0.36, 0.435, 0.51, 0.585, 0.66", \
            "0.225, 0.3, 0.375, 0.45, 0.525, 0.6, 0.675", \
            "0.24, 0.315, 0.39, 0.465, 0.54, 0.615, 0.69" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7, 10.5, 14, 17.5, 21, 24.5, 28", \
            "7.7, 11.2, 14.7, 18.2, 21.7, 25.2, 28.7", \
            "8.4, 11.9, 15.4, 18.9, 22.4, 25.9, 29.4", \
            "9.1, 12.6, 16.1, 19.6, 23.1, 26.6, 30.1", \
            "9.8, 13.3, 16.8, 20.3, 23.8, 27.3, 30.8", \
            "10.5, 14, 17.5, 21, 24.5, 28, 31.5", \
            "11.2, 14.7, 18.2, 21.7, 25.2, 28.7, 32.2" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.5, 5.25, 7, 8.75, 10.5, 12.25, 14", \
            "3.85, 5.6, 7.35, 9.1, 10.85, 12.6, 14.35", \
            "4.2, 5.95, 7.7, 9.45, 11.2, 12.95, 14.7", \
            "4.55, 6.3, 8.05, 9.8, 11.55, 13.3, 15.05", \
            "4.9, 6.65, 8.4, 10.15, 11.9, 13.65, 15.4", \
            "5.25, 7, 8.75, 10.5, 12.25, 14, 15.75", \
            "5.6, 7.35, 9.1, 10.85, 12.6, 14.35, 16.1" \
          );
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2", \
            "0.33, 0.48, 0.63, 0.78, 0.93, 1.08, 1.23", \
            "0.36, 0.51, 0.66, 0.81, 0.96, 1.11, 1.26", \
            "0.39, 0.54, 0.69, 0.84, 0.99, 1.14, 1.29", \
            "0.42, 0.57, 0.72, 0.87, 1.02, 1.17, 1.32", \
            "0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35", \
            "0.48, 0.63, 0.78, 0.93, 1.08, 1.23, 1.38" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6", \
            "0.165, 0.24, 0.315, 0.39, 0.465, 0.54, 0.615", \
            "0.18, 0.255, 0.33, 0.405, 0.48, 0.555, 0.63", \
            "0.195, 0.27, 0.345, 0.42, 0.495, 0.57, 0.645", \
            "0.21, 0.285, 0.36, 0.435, 0.51, 0.585, 0.66", \
            "0.225, 0.3, 0.375, 0.45, 0.525, 0.6, 0.675", \
            "0.24, 0.315, 0.39, 0.465, 0.54, 0.615, 0.69" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "7, 10.5, 14, 17.5, 21, 24.5, 28", \
            "7.7, 11.2, 14.7, 18.2, 21.7, 25.2, 28.7", \
            "8.4, 11.9, 15.4, 18.9, 22.4, 25.9, 29.4", \
            "9.1, 12.6, 16.1, 19.6, 23.1, 26.6, 30.1", \
            "9.8, 13.3, 16.8, 20.3, 23.8, 27.3, 30.8", \
            "10.5, 14, 17.5, 21, 24.5, 28, 31.5", \
            "11.2, 14.7, 18.2, 21.7, 25.2, 28.7, 32.2" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.5, 5.25, 7, 8.75, 10.5, 12.25, 14", \
            "3.85, 5.6, 7.35, 9.1, 10.85, 12.6, 14.35", \
            "4.2, 5.95, 7.7, 9.45, 11.2, 12.95, 14.7", \
            "4.55, 6.3, 8.05, 9.8, 11.55, 13.3, 15.05", \
            "4.9, 6.65, 8.4, 10.15, 11.9, 13.65, 15.4", \
            "5.25, 7, 8.75, 10.5, 12.25, 14, 15.75", \
            "5.6, 7.35, 9.1, 10.85, 12.6, 14.35, 16.1" \
          );
        }
      }
    }
    pin (R) {
      direction : input;
      capacitance : 0.0011;
      rise_capacitance : 0.0011;
      fall_capacitance : 0.0011;
      max_transition : 2.5074;
      timing () {
        related_pin : "R";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("1.8");
        }
      }
    }
    pin (S) {
      direction : input;
      capacitance : 0.0011;
      rise_capacitance : 0.0011;
      fall_capacitance : 0.0011;
      max_transition : 2.5074;
      timing () {
        related_pin : "S";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("1.8");
        }
      }
    }
  }
}
