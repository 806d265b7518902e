/* placed_and_unused: cells that a nand2_1 case places, with tables, and cells without. Test values. */
library (placed_and_unused) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("0.001, 0.3");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 2.5");
  }

  /* placed by a nand2_1 case */
  cell (sg13g2_nand2_1) {
    area : 7.5;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0032;
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.9", \
            "0.1, 2.0" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "0.01, 1.2", \
            "0.2, 1.7" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_4) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 1.2");
          values ( \
            "0.05, 0.3", \
            "0.2, 0.6" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 1.2");
          values ( \
            "0.01, 0.4", \
            "0.2, 0.7" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 1.1", \
            "0.15, 2.4" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "0.01, 1.3", \
            "0.2, 1.8" \
          );
        }
      }
    }
  }

  /* a bench cell that a nand2_1 case does not place, without tables */
  cell (sg13g2_xor2_1) {
    area : 12.7;
    pin (A) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
    }
  }

  /* never placed, with a power table only */
  cell (sg13g2_antennanp) {
    area : 5.4;
    dont_use : true;
    pin (A) {
      direction : "input";
      capacitance : 0.001;
      internal_power () {
        rise_power (passive_2) {
          index_1 ("0.02, 2.5");
          values ( \
            "-0.0003, -0.0003" \
          );
        }
      }
    }
  }
}
