/* Small library for the reader
   with a comment over two lines */
library (small_check) {
  delay_model : table_lookup;
  capacitive_load_unit (1, "pF");
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 40;
  input_threshold_pct_rise : 60; /* uneven on purpose */
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 70;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.002, 0.05");
  }
  cell (tiny_inv) {
    area : 2;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          index_1 ("0.01, \
                    0.1, 1");
          index_2 ("0.002, 0.05");
          values ( \
            "0.02, 0.09", \
            "0.04, 0.12", \
            "0.15, 0.3" \
          );
        }
        /* this one takes its index from the template */
        cell_fall (delay_3x2) {
          values ("0.02, 0.08", "0.04, 0.11", "0.14, 0.28");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("5, 6");
          index_2 ("7, 8");
          values ("1, 1", "1, 1");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
  cell (mixed_grids) {
    area : 3;
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("0.02, 0.09", "0.04, 0.12", "0.15, 0.3");
        }
        rise_transition (delay_3x2) {
          index_1 ("0.01, 0.2, 1");
          values ("0.02, 0.09", "0.04, 0.12", "0.15, 0.3");
        }
      }
    }
  }
  cell (no_timing) {
    area : 1;
    pin (A) {
      direction : input;
    }
  }
}
