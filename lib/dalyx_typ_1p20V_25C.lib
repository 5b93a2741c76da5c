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
    area : 67.1328;
    dont_use : true;
    cell_leakage_power : 530.52;
    leakage_power () {
      value : 359.635;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 969.044;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 402.606;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 859.891;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 219.242;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 617.429;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 658.551;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 157.765;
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
      capacitance : 0.0160633;
      rise_capacitance : 0.0160597;
      fall_capacitance : 0.0160669;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.3, 0.31875" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.34375, 0.525" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.00585252, -0.00574938, -0.00557782, -0.00540919" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.00590306, 0.0057592, 0.00558053, 0.00540963" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.0202433, -0.0202705, -0.020273, -0.0202722" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.0202931, 0.0202882, 0.0202772, 0.0202736" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.0021622;
      rise_capacitance : 0.00216103;
      fall_capacitance : 0.00216338;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.311328, 0.367773",\
            "0.530469, 0.590234" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.264844, 0.354492",\
            "0.454102, 0.537109" \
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
            "0.234961, 0.321289",\
            "0.430859, 0.513867" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.447461, 0.417578",\
            "0.709766, 0.683203" \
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
            "0.0478516, 0.144531",\
            "-0.078125, 0.129883" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.0224609, -0.0429688",\
            "0.144531, -0.174805" \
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
            "-0.116211, -0.248047",\
            "-0.283203, -0.432617" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.277344, -0.362305",\
            "-0.541016, -0.625977" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0224258, 0.0223916, 0.024751, 0.0340856" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0353233, 0.0362401, 0.041991, 0.0589075" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0208662, 0.0213761, 0.0248339, 0.0337766" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0271744, 0.0270468, 0.0287548, 0.0373881" \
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
            "0.20661, 0.234822, 0.290639, 0.417379",\
            "0.211898, 0.24002, 0.295675, 0.422159",\
            "0.223544, 0.251559, 0.306785, 0.432364",\
            "0.254457, 0.281988, 0.336181, 0.459104" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0511072, 0.0716693, 0.121852, 0.274973",\
            "0.0512643, 0.0714931, 0.121823, 0.274749",\
            "0.0509989, 0.0711709, 0.121049, 0.273886",\
            "0.0500175, 0.0703082, 0.119059, 0.271179" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.201555, 0.261564, 0.396983, 0.744262",\
            "0.211785, 0.27019, 0.399921, 0.730916",\
            "0.237072, 0.293914, 0.417396, 0.729034",\
            "0.299257, 0.355157, 0.474916, 0.774695" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.124132, 0.178411, 0.328453, 0.73922",\
            "0.121813, 0.172882, 0.313704, 0.70708",\
            "0.120056, 0.167501, 0.297801, 0.669412",\
            "0.119442, 0.164897, 0.288961, 0.646632" \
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
            "0.216825, 0.330403, 0.648698, 1.5151",\
            "0.23001, 0.341696, 0.658461, 1.52546",\
            "0.261577, 0.371742, 0.686251, 1.55241",\
            "0.333719, 0.442517, 0.754463, 1.6185" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.172186, 0.299768, 0.63995, 1.5099",\
            "0.171358, 0.298962, 0.63966, 1.50991",\
            "0.171039, 0.298491, 0.639351, 1.50991",\
            "0.171992, 0.298753, 0.639172, 1.50991" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.294709, 0.332215, 0.403905, 0.536043",\
            "0.282767, 0.321183, 0.393002, 0.525094",\
            "0.274353, 0.314011, 0.386241, 0.518359",\
            "0.284654, 0.322972, 0.395357, 0.52773" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.079017, 0.10205, 0.14909, 0.259061",\
            "0.0795805, 0.102516, 0.149138, 0.259065",\
            "0.0786311, 0.102788, 0.149585, 0.259233",\
            "0.0743915, 0.0996435, 0.149558, 0.259526" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0256504, 0.0268325, 0.0299089, 0.0377782",\
            "0.025878, 0.0270193, 0.0300426, 0.0379156",\
            "0.0267144, 0.0278138, 0.0307519, 0.0385758",\
            "0.0297124, 0.0307344, 0.0335411, 0.0412616" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0329996, 0.0331561, 0.0335525, 0.0337846",\
            "0.0333894, 0.0334962, 0.0338212, 0.0340387",\
            "0.0346351, 0.0346746, 0.0348915, 0.035075",\
            "0.0378783, 0.037839, 0.0379145, 0.0380483" \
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
