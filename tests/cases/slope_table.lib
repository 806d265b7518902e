/* slope_table: delay tables for the drive slope tests. Every corner differs and no table is a plane. */
library (slope_table) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (slope) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (delay) {
          index_1 ("0.01, 0.04, 0.1");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.012, 0.019, 0.033, 0.061", \
            "0.020, 0.029, 0.047, 0.085", \
            "0.031, 0.043, 0.068, 0.118" \
          );
        }
        cell_rise (delay) {
          index_1 ("0.01, 0.04, 0.1");
          index_2 ("0.001, 0.003, 0.008, 0.02");
          values ( \
            "0.015, 0.027, 0.052, 0.101", \
            "0.022, 0.036, 0.064, 0.121", \
            "0.035, 0.051, 0.083, 0.149" \
          );
        }
      }
    }
  }
}
