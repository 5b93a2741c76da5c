/* Small Liberty for the tests of python3 -m char.recheck */
/* Each entry is its table's base plus 0.01 ns for each table after cell_rise, 0.1 ns for the */
/* second load and 0.2 ns for the second slew. */
library (recheck_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (dalyx_clkinv_1) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.041, 0.141",\
            "0.241, 0.341" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.051, 0.151",\
            "0.251, 0.351" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.061, 0.161",\
            "0.261, 0.361" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.071, 0.171",\
            "0.271, 0.371" \
          );
        }
      }
    }
  }
  cell (dalyx_detffp_1) {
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
          index_1 ("0.05, 0.2");
          values ("0.2, 0.3594");
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ("0.15, 0.3219");
        }
      }
    }
    pin (D) {
      direction : "input";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.251, 0.351",\
            "0.451, 0.551" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.261, 0.361",\
            "0.461, 0.561" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.271, 0.371",\
            "0.471, 0.571" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.281, 0.381",\
            "0.481, 0.581" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.451, 0.551",\
            "0.651, 0.751" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.461, 0.561",\
            "0.661, 0.761" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.471, 0.571",\
            "0.671, 0.771" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.006");
          values ( \
            "0.481, 0.581",\
            "0.681, 0.781" \
          );
        }
      }
    }
  }
}
