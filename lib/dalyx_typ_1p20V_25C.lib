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
      capacitance : 0.00312285;
      rise_capacitance : 0.0031224;
      fall_capacitance : 0.00312331;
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
            "0.0192137, 0.0423374, 0.117408, 0.391509",\
            "0.0390417, 0.0761035, 0.151958, 0.426293",\
            "0.0613857, 0.137196, 0.258024, 0.535121",\
            "0.0799024, 0.208691, 0.429887, 0.818621" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0118535, 0.0436403, 0.152193, 0.550283",\
            "0.0295695, 0.0534652, 0.152193, 0.550283",\
            "0.0638613, 0.110535, 0.189298, 0.550283",\
            "0.123998, 0.208791, 0.34395, 0.628949" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0193503, 0.0410425, 0.111159, 0.367173",\
            "0.0422529, 0.0767023, 0.147473, 0.403694",\
            "0.0751966, 0.147039, 0.259786, 0.518035",\
            "0.120862, 0.245295, 0.454692, 0.817219" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0102441, 0.0379816, 0.132581, 0.479521",\
            "0.0266642, 0.0468704, 0.132583, 0.479521",\
            "0.0603073, 0.101354, 0.167135, 0.479521",\
            "0.12002, 0.197687, 0.315056, 0.552658" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.00395731, 0.00419711, 0.00430823, 0.00434624",\
            "0.00398526, 0.00403317, 0.00419446, 0.00431474",\
            "0.00475765, 0.00441248, 0.00424081, 0.00427508",\
            "0.00736269, 0.00634415, 0.00535991, 0.00467258" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "-0.000483619, -0.000219576, -0.000111039, -7.5474e-05",\
            "-0.000522835, -0.000429089, -0.00023975, -0.00012103",\
            "0.000208868, -0.000108696, -0.000231636, -0.000164748",\
            "0.00276996, 0.00175191, 0.000808529, 0.000192494" \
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
            "0.0875362, 0.124123, 0.210506, 0.512436",\
            "0.109713, 0.146134, 0.23292, 0.53464",\
            "0.178674, 0.217568, 0.306323, 0.607015",\
            "0.29787, 0.352886, 0.44978, 0.753856" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0298267, 0.0631522, 0.173581, 0.613839",\
            "0.0297105, 0.0632187, 0.173693, 0.61373",\
            "0.0369158, 0.0672905, 0.175407, 0.611754",\
            "0.0634951, 0.0959225, 0.190093, 0.6148" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.139154, 0.179749, 0.256199, 0.501109",\
            "0.16373, 0.203995, 0.280463, 0.525544",\
            "0.239162, 0.280731, 0.358862, 0.602156",\
            "0.363611, 0.404392, 0.486188, 0.732655" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0408658, 0.0663807, 0.144138, 0.466114",\
            "0.0407035, 0.0658521, 0.144283, 0.466191",\
            "0.0405182, 0.0690345, 0.144124, 0.46535",\
            "0.0404373, 0.0688544, 0.150634, 0.460416" \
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
            "0.137146, 0.172046, 0.256135, 0.559824",\
            "0.161168, 0.196359, 0.280071, 0.583667",\
            "0.245679, 0.282112, 0.366803, 0.668493",\
            "0.408944, 0.446501, 0.534043, 0.83662" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0304104, 0.0604152, 0.173764, 0.613898",\
            "0.0305476, 0.0608015, 0.173257, 0.613886",\
            "0.0314601, 0.0634725, 0.172219, 0.613567",\
            "0.0345341, 0.065445, 0.17682, 0.609063" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.127964, 0.168336, 0.243734, 0.485786",\
            "0.149157, 0.189415, 0.265745, 0.506937",\
            "0.229357, 0.269604, 0.350559, 0.587445",\
            "0.404003, 0.458795, 0.551971, 0.801456" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0385831, 0.0663125, 0.140356, 0.464674",\
            "0.038458, 0.0667931, 0.140502, 0.464211",\
            "0.0409695, 0.068427, 0.143198, 0.459868",\
            "0.0708266, 0.0992139, 0.169362, 0.462845" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0237942, 0.023964, 0.0241588, 0.0242743",\
            "0.0248858, 0.0250381, 0.0252364, 0.0253626",\
            "0.0309087, 0.0309758, 0.0311569, 0.0313135",\
            "0.0532728, 0.0531234, 0.0531592, 0.0532926" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.023937, 0.0240494, 0.0242463, 0.0243507",\
            "0.0243161, 0.0244218, 0.0246172, 0.0247258",\
            "0.0294834, 0.0295283, 0.0297192, 0.0298649",\
            "0.0520006, 0.0517364, 0.0517399, 0.0518821" \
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
            "0.162293, 0.189642, 0.241732, 0.360236",\
            "0.170683, 0.198094, 0.250412, 0.369055",\
            "0.18929, 0.216797, 0.269688, 0.388693",\
            "0.233667, 0.260945, 0.314947, 0.434961" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.048308, 0.0669099, 0.112831, 0.263131",\
            "0.0484068, 0.0671737, 0.113198, 0.263226",\
            "0.0484221, 0.0677164, 0.114229, 0.263541",\
            "0.0481078, 0.0683442, 0.116405, 0.264475" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.252871, 0.276935, 0.32173, 0.418433",\
            "0.261284, 0.285322, 0.329992, 0.426699",\
            "0.282474, 0.306406, 0.351059, 0.447752",\
            "0.337883, 0.361735, 0.406272, 0.502911" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0579019, 0.0694011, 0.102966, 0.210483",\
            "0.0574203, 0.0690612, 0.102812, 0.210438",\
            "0.0566395, 0.0685105, 0.102555, 0.21037",\
            "0.0557131, 0.0678414, 0.102246, 0.210295" \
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
            "0.228496, 0.252414, 0.302368, 0.425416",\
            "0.24006, 0.263972, 0.313897, 0.436884",\
            "0.267711, 0.291616, 0.341516, 0.464407",\
            "0.332298, 0.356195, 0.406056, 0.528828" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.043735, 0.0622376, 0.113366, 0.270037",\
            "0.0437314, 0.0622297, 0.113358, 0.270037",\
            "0.0437244, 0.0622218, 0.113352, 0.270038",\
            "0.0437051, 0.0622098, 0.113356, 0.270039" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.197412, 0.216899, 0.256945, 0.350385",\
            "0.20624, 0.225805, 0.26581, 0.359276",\
            "0.227928, 0.247674, 0.287869, 0.38138",\
            "0.277145, 0.297996, 0.33876, 0.432415" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0360927, 0.0504191, 0.0891057, 0.201912",\
            "0.0365847, 0.0507286, 0.0892418, 0.201947",\
            "0.0380442, 0.0516429, 0.0896386, 0.202044",\
            "0.0435489, 0.0551507, 0.0911737, 0.202421" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0256901, 0.0261119, 0.0269969, 0.0287381",\
            "0.0260531, 0.0264743, 0.0273549, 0.0290946",\
            "0.0272462, 0.027664, 0.0285284, 0.030261",\
            "0.0307234, 0.031118, 0.0319474, 0.0336676" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0285461, 0.0284366, 0.0284272, 0.0285202",\
            "0.0285838, 0.0284746, 0.0284638, 0.0285615",\
            "0.0292427, 0.0291322, 0.029117, 0.0292165",\
            "0.0318271, 0.0317079, 0.0316739, 0.0317622" \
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
            "0.112719, 0.178106, 0.391017, 1.17129",\
            "0.136099, 0.201706, 0.415079, 1.19515",\
            "0.213394, 0.279798, 0.49458, 1.275",\
            "0.366324, 0.439344, 0.654311, 1.43721" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0478399, 0.136775, 0.433484, 1.52224",\
            "0.0479096, 0.13674, 0.433523, 1.52224",\
            "0.0503591, 0.13677, 0.43389, 1.52223",\
            "0.0659947, 0.142918, 0.434204, 1.52353" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0418079, 0.0947396, 0.252007, 0.8142",\
            "0.0628864, 0.115969, 0.274254, 0.836768",\
            "0.109081, 0.179615, 0.342276, 0.905729",\
            "0.185352, 0.322758, 0.578035, 1.17023" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0326667, 0.102429, 0.301875, 1.04993",\
            "0.0347404, 0.102326, 0.301984, 1.04993",\
            "0.0625598, 0.118375, 0.302496, 1.04988",\
            "0.148121, 0.226999, 0.401247, 1.05782" \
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
            "0.0531222, 0.122122, 0.336207, 1.11423",\
            "0.0720339, 0.140964, 0.355777, 1.13402",\
            "0.126499, 0.214448, 0.429127, 1.20722",\
            "0.213537, 0.376828, 0.692817, 1.47888" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0562945, 0.150379, 0.451915, 1.53942",\
            "0.0582582, 0.150292, 0.452123, 1.5394",\
            "0.0984984, 0.173138, 0.452285, 1.53936",\
            "0.196569, 0.322895, 0.562131, 1.54023" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.12745, 0.175566, 0.322298, 0.880075",\
            "0.150231, 0.198703, 0.345825, 0.903426",\
            "0.227032, 0.277311, 0.425611, 0.982547",\
            "0.370106, 0.42891, 0.582654, 1.13754" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0529491, 0.111757, 0.310549, 1.06773",\
            "0.0529487, 0.111929, 0.310906, 1.06774",\
            "0.0556767, 0.113325, 0.311411, 1.06764",\
            "0.0689259, 0.121492, 0.3109, 1.06614" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0311549, 0.0315383, 0.0313846, 0.0310907",\
            "0.031241, 0.0316644, 0.031581, 0.0313106",\
            "0.0342862, 0.0346864, 0.0346972, 0.0345077",\
            "0.050301, 0.0503824, 0.05026, 0.0500666" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0278992, 0.0275778, 0.0270654, 0.0267783",\
            "0.0283048, 0.0280359, 0.0275593, 0.0272748",\
            "0.0328556, 0.0326379, 0.0322132, 0.0319307",\
            "0.0515815, 0.0514523, 0.0508063, 0.050368" \
          );
        }
      }
    }
  }
}
