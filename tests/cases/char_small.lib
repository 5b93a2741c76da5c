/* Small Liberty for the reader and Verilog writer tests */
library (char_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (small_inverter) {
    area : 1.0;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.025");
          values ( \
            "0.011, 0.052",\
            "0.031, 0.073" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.025");
          values ( \
            "0.012, 0.054",\
            "0.033, 0.076" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.025");
          values ("0.01, 0.08", "0.05, 0.11");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.025");
          values ("0.01, 0.07", "0.04, 0.10");
        }
      }
    }
  }
  cell (small_det) {
    area : 20.0;
    dont_use : true;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 1.0");
          values ("0.121, 0.187");
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 1.0");
          values ("0.143, 0.116");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1.0");
          values ("0.061, 0.044", "0.172, 0.098");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1.0");
          values ("0.081, 0.215", "0.066, 0.102");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1.0");
          values ("-0.339, -0.052", "-0.118, -0.207");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1.0");
          values ("0.025, -0.014", "0.037, 0.009");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1.0");
          values ("0.058, 0.133", "0.091, 0.047");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1.0");
          values ("0.077, 0.069", "0.194, 0.083");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1.0");
          values ("-0.021, -0.063", "-0.045, -0.088");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1.0");
          values ("0.012, 0.031", "-0.006, 0.019");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.025");
          values ("0.101, 0.142", "0.121, 0.163");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.025");
          values ("0.104, 0.139", "0.125, 0.158");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.025");
          values ("0.111, 0.152", "0.131, 0.173");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.025");
          values ("0.114, 0.149", "0.135, 0.168");
        }
      }
    }
  }
}
