library (dalyx_typ_1p20V_25C) {
  comment : "dalyx cells, written by python3 -m char from the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (dalyx_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : dalyx_typ_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4");
  }
  power_lut_template (pin_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("1, 2");
  }
  cell (dalyx_clkinv_1) {
    area : 5.4432;
    cell_leakage_power : 48.4703;
    leakage_power () {
      value : 38.3165;
      when : "!A";
    }
    leakage_power () {
      value : 58.6242;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00313482;
      rise_capacitance : 0.00313567;
      fall_capacitance : 0.00313396;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0181353, 0.042109, 0.117016, 0.391064",\
            "0.0384167, 0.0758281, 0.151629, 0.425864",\
            "0.0611793, 0.137034, 0.257952, 0.535023",\
            "0.0798485, 0.208625, 0.429843, 0.818605" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0136044, 0.0441904, 0.152352, 0.550325",\
            "0.0312416, 0.0547012, 0.152339, 0.550337",\
            "0.0647983, 0.111259, 0.189685, 0.550345",\
            "0.124503, 0.209149, 0.344218, 0.629079" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0181478, 0.0406355, 0.109659, 0.365631",\
            "0.0417173, 0.076258, 0.147074, 0.403238",\
            "0.074956, 0.146831, 0.259662, 0.517921",\
            "0.120805, 0.245208, 0.454628, 0.817184" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0117409, 0.0388129, 0.132822, 0.479598",\
            "0.0289421, 0.0475951, 0.132813, 0.479598",\
            "0.061225, 0.102075, 0.167565, 0.479601",\
            "0.120391, 0.197986, 0.315301, 0.552786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.00353459, 0.00406573, 0.00419623, 0.0042372",\
            "0.00403098, 0.00390547, 0.00409286, 0.0042085",\
            "0.00476159, 0.00441883, 0.00421768, 0.00424571",\
            "0.00736411, 0.00634592, 0.00536244, 0.00466507" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "-0.000602036, -0.000215587, -0.00012037, -8.05339e-05",\
            "-0.000504896, -0.000433413, -0.000237983, -0.000119942",\
            "0.00021267, -0.000105102, -0.000229514, -0.000163587",\
            "0.0027714, 0.00175369, 0.000810195, 0.000193445" \
          );
        }
      }
    }
  }
  cell (dalyx_detff_1) {
    area : 47.1744;
    dont_use : true;
    cell_leakage_power : 269.333;
    leakage_power () {
      value : 250.761;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 263.447;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 290.733;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 237.486;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 249.381;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 299.919;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 333.274;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 229.665;
      when : "CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 1;
      capacitance : 0.00738021;
      rise_capacitance : 0.00737394;
      fall_capacitance : 0.00738648;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 1");
          values ( \
            "0.16875, 1.14687" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 1");
          values ( \
            "0.175, 1.4125" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "-0.0030876, -0.00314531, -0.00307074, -0.00251625" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.00779772, 0.00773615, 0.00783205, 0.00839553" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "-0.00219272, -0.00225764, -0.00217607, -0.00161407" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.00684855, 0.00681125, 0.00689923, 0.00745819" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00208023;
      rise_capacitance : 0.00207915;
      fall_capacitance : 0.00208131;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.274805, 0.879102",\
            "0.490625, 1.09492" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.248242, 0.85918",\
            "0.430859, 1.04512" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.234961, 0.693164",\
            "0.420898, 0.879102" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.294727, 0.796094",\
            "0.563672, 1.06172" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.233398, -0.875",\
            "-0.447266, -1.0918" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.204102, -0.854492",\
            "-0.382812, -1.03906" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.171875, -0.69043",\
            "-0.353516, -0.87793" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.227539, -0.792969",\
            "-0.49707, -1.05664" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0210553, 0.021037, 0.023195, 0.0306305" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0285781, 0.0298131, 0.0361598, 0.0532377" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0196236, 0.0202274, 0.0237065, 0.0323277" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0252797, 0.0252165, 0.0271305, 0.0354562" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.15;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.085956, 0.122904, 0.2092, 0.510995",\
            "0.109419, 0.146096, 0.232788, 0.534424",\
            "0.178563, 0.217748, 0.306468, 0.607106",\
            "0.297888, 0.352843, 0.449977, 0.753916" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0314772, 0.0643692, 0.173788, 0.613816",\
            "0.03141, 0.0643305, 0.173854, 0.613708",\
            "0.0383824, 0.0684507, 0.175659, 0.611841",\
            "0.0643065, 0.096775, 0.190524, 0.614848" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.137878, 0.178392, 0.255057, 0.499836",\
            "0.162901, 0.203185, 0.279797, 0.524675",\
            "0.239457, 0.281117, 0.359324, 0.60251",\
            "0.363904, 0.404722, 0.486575, 0.732868" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0419802, 0.0671629, 0.144572, 0.46615",\
            "0.041849, 0.0667793, 0.144692, 0.466217",\
            "0.0413858, 0.0699489, 0.144527, 0.465389",\
            "0.0414864, 0.069924, 0.151021, 0.460447" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.135878, 0.171036, 0.255129, 0.55872",\
            "0.160811, 0.196267, 0.279947, 0.583438",\
            "0.245785, 0.282651, 0.367247, 0.668845",\
            "0.40889, 0.446885, 0.534436, 0.836819" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.032161, 0.061599, 0.174069, 0.613947",\
            "0.0322229, 0.0619808, 0.17352, 0.613936",\
            "0.0329525, 0.064685, 0.172429, 0.613605",\
            "0.0366235, 0.0667807, 0.177092, 0.60911" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.126644, 0.167023, 0.242532, 0.484485",\
            "0.148695, 0.188998, 0.265339, 0.506372",\
            "0.229318, 0.269615, 0.350488, 0.587418",\
            "0.404053, 0.458734, 0.552076, 0.801547" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0399896, 0.0669784, 0.140851, 0.464731",\
            "0.0394796, 0.067691, 0.140888, 0.464239",\
            "0.0419905, 0.0693148, 0.14359, 0.459963",\
            "0.0714617, 0.0998466, 0.169964, 0.462911" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0236866, 0.0238524, 0.0240408, 0.0241555",\
            "0.0248505, 0.0250079, 0.0252049, 0.0253317",\
            "0.0309122, 0.0309509, 0.0311394, 0.0312959",\
            "0.0532692, 0.0531163, 0.0531493, 0.0532797" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0238583, 0.0239626, 0.0241527, 0.0242547",\
            "0.0242587, 0.02436, 0.0245472, 0.0246534",\
            "0.0294714, 0.0295165, 0.0297027, 0.0298458",\
            "0.0519917, 0.0517249, 0.0517235, 0.0518637" \
          );
        }
      }
    }
  }
  cell (dalyx_detffp_1) {
    area : 47.1744;
    dont_use : true;
    cell_leakage_power : 267.069;
    leakage_power () {
      value : 262.419;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 295.303;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 269.232;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 199.805;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 241.949;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 332.594;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 348.113;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 187.14;
      when : "CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 0.2;
      capacitance : 0.0065363;
      rise_capacitance : 0.0065351;
      fall_capacitance : 0.00653749;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.2, 0.359375" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.15, 0.321875" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.00403033, -0.00401842, -0.00401413, -0.00401316" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.00401247, 0.00400739, 0.00401152, 0.0040126" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.00527397, -0.00527666, -0.00527429, -0.00527304" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.00525038, 0.00526502, 0.00527055, 0.00527167" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00229531;
      rise_capacitance : 0.00229442;
      fall_capacitance : 0.00229619;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.254883, 0.311328",\
            "0.483984, 0.54043" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.218359, 0.298047",\
            "0.407617, 0.483984" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.254883, 0.311328",\
            "0.447461, 0.500586" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.374414, 0.427539",\
            "0.643359, 0.693164" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.150391, 0.220703",\
            "0.34375, 0.375977" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.151367, -0.286133",\
            "-0.327148, -0.473633" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.109375, -0.253906",\
            "0.296875, -0.441406" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.124023, 0.211914",\
            "0.232422, 0.293945" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0233219, 0.0232084, 0.0252936, 0.0329435" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0339501, 0.0349192, 0.0408749, 0.0583155" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0207354, 0.0213699, 0.0252942, 0.0351679" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0223031, 0.0222167, 0.0240187, 0.031771" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.160347, 0.187818, 0.240409, 0.359197",\
            "0.169284, 0.19682, 0.24961, 0.368553",\
            "0.188489, 0.216159, 0.269431, 0.38875",\
            "0.233376, 0.260757, 0.314955, 0.435265" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0490465, 0.0678293, 0.113712, 0.263393",\
            "0.0490855, 0.0681401, 0.114086, 0.2635",\
            "0.0492711, 0.0688396, 0.115008, 0.263811",\
            "0.0493164, 0.0692682, 0.117129, 0.264737" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.250164, 0.274675, 0.320082, 0.417125",\
            "0.259352, 0.283788, 0.329115, 0.426178",\
            "0.281306, 0.305578, 0.350783, 0.447771",\
            "0.336951, 0.361225, 0.406216, 0.50312" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0602165, 0.0713058, 0.104045, 0.210796",\
            "0.0596483, 0.070925, 0.10388, 0.21075",\
            "0.0587011, 0.070291, 0.103547, 0.210665",\
            "0.0573862, 0.0693068, 0.103284, 0.21059" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.226757, 0.250937, 0.301072, 0.42411",\
            "0.239096, 0.263237, 0.313363, 0.436328",\
            "0.267078, 0.291279, 0.341378, 0.464248",\
            "0.331868, 0.355942, 0.40604, 0.52878" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0454116, 0.0636508, 0.114113, 0.270173",\
            "0.0453907, 0.0636787, 0.114097, 0.270218",\
            "0.045388, 0.0636515, 0.114112, 0.27016",\
            "0.0452846, 0.0637085, 0.114085, 0.27022" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.196235, 0.215988, 0.25616, 0.349521",\
            "0.205397, 0.225228, 0.265457, 0.358873",\
            "0.22718, 0.247287, 0.287681, 0.381112",\
            "0.276338, 0.297582, 0.338688, 0.432303" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0382638, 0.0517163, 0.0897764, 0.202115",\
            "0.0387946, 0.0521134, 0.0899467, 0.202155",\
            "0.0402534, 0.0532159, 0.0904893, 0.202254",\
            "0.0449368, 0.0569073, 0.0922034, 0.202612" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0256503, 0.0260738, 0.0269706, 0.0287234",\
            "0.0260388, 0.0264623, 0.0273513, 0.0291014",\
            "0.0272332, 0.0276551, 0.0285264, 0.0302691",\
            "0.0307052, 0.031104, 0.0319392, 0.0336681" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0285362, 0.02842, 0.0284108, 0.0285022",\
            "0.0285774, 0.0284636, 0.0284525, 0.0285485",\
            "0.0292295, 0.0291166, 0.0291012, 0.0291996",\
            "0.0318108, 0.031691, 0.0316564, 0.0317434" \
          );
        }
      }
    }
  }
  cell (dalyx_detffc_1) {
    area : 54.432;
    dont_use : true;
    cell_leakage_power : 282.144;
    leakage_power () {
      value : 283.43;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 255.956;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 302.651;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 234.695;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 307.855;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 285.451;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 336.996;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 250.115;
      when : "CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 1;
      capacitance : 0.00879601;
      rise_capacitance : 0.00879592;
      fall_capacitance : 0.00879609;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 1");
          values ( \
            "0.1625, 1.34375" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 1");
          values ( \
            "0.23125, 0.559375" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.00101426, 0.000878005, 0.000905635, 0.00182476" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.0111059, 0.0109804, 0.0110571, 0.0120147" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "-0.000159111, -0.000334784, -0.000322851, 0.000594371" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.0126698, 0.012525, 0.0126098, 0.0135647" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00224898;
      rise_capacitance : 0.00224824;
      fall_capacitance : 0.00224972;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.211719, 0.165234",\
            "0.414258, 0.357812" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.324609, 0.301367",\
            "0.606836, 0.580273" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.234961, 0.809375",\
            "0.44082, 1.01855" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.361133, 0.948828",\
            "0.643359, 1.23105" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.0429688, -0.0488281",\
            "-0.195312, -0.21875" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.189453, -0.166016",\
            "-0.470703, -0.450195" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.204102, -0.807617",\
            "-0.40918, -1.01562" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.324219, -0.945312",\
            "-0.605469, -1.22949" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0221532, 0.022095, 0.0256654, 0.0400358" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0379374, 0.0392453, 0.0464325, 0.0680657" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0235071, 0.0234786, 0.027028, 0.0416194" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0328664, 0.0340944, 0.0411453, 0.0623839" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.15;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.111369, 0.17674, 0.389817, 1.17048",\
            "0.13602, 0.201665, 0.415198, 1.19564",\
            "0.213435, 0.279824, 0.494747, 1.27551",\
            "0.366223, 0.439531, 0.654586, 1.43776" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.049117, 0.137099, 0.433563, 1.52226",\
            "0.0492364, 0.137039, 0.433596, 1.52226",\
            "0.0514313, 0.13713, 0.433971, 1.52225",\
            "0.0672114, 0.143598, 0.434281, 1.52355" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0398019, 0.0924345, 0.250189, 0.812932",\
            "0.0623123, 0.115169, 0.273836, 0.836756",\
            "0.108421, 0.179369, 0.342279, 0.906071",\
            "0.185192, 0.322705, 0.578136, 1.17058" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0325446, 0.102764, 0.302165, 1.04997",\
            "0.0360751, 0.102633, 0.302158, 1.04996",\
            "0.0640131, 0.11911, 0.302753, 1.04992",\
            "0.148474, 0.227306, 0.401351, 1.05782" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0520448, 0.12088, 0.335526, 1.11351",\
            "0.0717947, 0.140524, 0.355378, 1.13353",\
            "0.126344, 0.214314, 0.429074, 1.20709",\
            "0.213444, 0.376724, 0.692821, 1.47882" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0569495, 0.150669, 0.45211, 1.53945",\
            "0.059145, 0.150634, 0.452334, 1.53943",\
            "0.0993651, 0.173596, 0.452423, 1.53939",\
            "0.196985, 0.323213, 0.562313, 1.54028" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.125936, 0.174182, 0.320908, 0.878644",\
            "0.149789, 0.198469, 0.345506, 0.903033",\
            "0.227074, 0.277427, 0.42576, 0.982598",\
            "0.369855, 0.428978, 0.582829, 1.13763" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0544408, 0.112329, 0.310667, 1.06779",\
            "0.0544592, 0.112462, 0.310994, 1.0678",\
            "0.0571322, 0.11397, 0.311555, 1.06767",\
            "0.0703088, 0.122472, 0.311091, 1.06617" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0309675, 0.0313271, 0.031212, 0.0303458",\
            "0.0311254, 0.0315515, 0.03147, 0.0306839",\
            "0.0342547, 0.0346536, 0.0346678, 0.0341357",\
            "0.050266, 0.0503482, 0.0502259, 0.0499696" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0277408, 0.0274506, 0.0269688, 0.0267045",\
            "0.0281858, 0.0279354, 0.0274766, 0.0272115",\
            "0.0328089, 0.0326038, 0.0321934, 0.0319269",\
            "0.0515369, 0.051406, 0.0507609, 0.0503331" \
          );
        }
      }
    }
  }
}
