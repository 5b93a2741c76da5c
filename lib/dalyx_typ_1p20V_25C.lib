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
  cell (dalyx_detffp_1) {
    area : 65.3184;
    dont_use : true;
    cell_leakage_power : 530.771;
    leakage_power () {
      value : 359.636;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 969.264;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 402.606;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 861.675;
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
      capacitance : 0.0161058;
      rise_capacitance : 0.0161019;
      fall_capacitance : 0.0161096;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.3, 0.3125" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.365625, 0.546875" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.00622076, -0.0061113, -0.00592343, -0.00573336" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.0062901, 0.00613344, 0.00593053, 0.00573541" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.0205484, -0.0205777, -0.020582, -0.0205813" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.0206146, 0.0206012, 0.0205865, 0.0205825" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00219432;
      rise_capacitance : 0.00219316;
      fall_capacitance : 0.00219549;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.317969, 0.374414",\
            "0.537109, 0.593555" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.264844, 0.357812",\
            "0.450781, 0.54375" \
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
            "0.22832, 0.314648",\
            "0.420898, 0.507227" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.420898, 0.400977",\
            "0.683203, 0.666602" \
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
            "0.0625, 0.15332",\
            "-0.0576172, 0.141602" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.109375, 0.0244141",\
            "0.226562, 0.0976562" \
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
            "-0.119141, -0.256836",\
            "-0.286133, -0.441406" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.277344, -0.362305",\
            "-0.543945, -0.625977" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0244423, 0.0247218, 0.0276924, 0.0371308" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.031262, 0.0318821, 0.0371575, 0.053868" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0215478, 0.0220515, 0.0254882, 0.0344407" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0275874, 0.0274697, 0.0291267, 0.0377237" \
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
            "0.203191, 0.231913, 0.288514, 0.41654",\
            "0.208685, 0.237351, 0.293869, 0.421718",\
            "0.220833, 0.249359, 0.305345, 0.432355",\
            "0.252823, 0.280821, 0.335497, 0.459911" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0496076, 0.0703288, 0.121683, 0.274799",\
            "0.0490219, 0.0700349, 0.12164, 0.274649",\
            "0.0488774, 0.0695773, 0.120796, 0.273907",\
            "0.048404, 0.0688374, 0.118528, 0.271393" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.196565, 0.258377, 0.401083, 0.774205",\
            "0.206652, 0.266678, 0.402989, 0.758769",\
            "0.2319, 0.290179, 0.419498, 0.755009",\
            "0.294201, 0.351495, 0.476706, 0.799844" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.120411, 0.178934, 0.342388, 0.77975",\
            "0.117958, 0.172728, 0.326382, 0.747001",\
            "0.115957, 0.16682, 0.309168, 0.708923",\
            "0.11555, 0.164126, 0.299785, 0.686155" \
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
            "0.22175, 0.339433, 0.657227, 1.52137",\
            "0.234688, 0.35116, 0.667604, 1.53222",\
            "0.266133, 0.381543, 0.695898, 1.55953",\
            "0.33814, 0.452184, 0.764064, 1.62556" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.176369, 0.30064, 0.632499, 1.50117",\
            "0.176184, 0.300728, 0.632442, 1.50118",\
            "0.176173, 0.30087, 0.632398, 1.50117",\
            "0.17684, 0.301143, 0.632366, 1.50118" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.29823, 0.336642, 0.408014, 0.53909",\
            "0.286621, 0.325681, 0.397117, 0.52813",\
            "0.278627, 0.318669, 0.39043, 0.521396",\
            "0.289165, 0.327741, 0.399596, 0.53064" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0759918, 0.0987289, 0.145873, 0.255737",\
            "0.0765726, 0.0991793, 0.145956, 0.255756",\
            "0.0757971, 0.0997031, 0.146224, 0.255799",\
            "0.0717157, 0.0968592, 0.146128, 0.255892" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0252756, 0.0264924, 0.0295928, 0.0374409",\
            "0.0254295, 0.026601, 0.0296423, 0.0374917",\
            "0.0261918, 0.0273122, 0.0302604, 0.0380565",\
            "0.0291552, 0.0302009, 0.0330221, 0.0407145" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0333382, 0.0335226, 0.0339421, 0.0341957",\
            "0.0337323, 0.0338638, 0.0342102, 0.0344439",\
            "0.0349454, 0.0350044, 0.0352393, 0.0354402",\
            "0.0380679, 0.0380393, 0.0381269, 0.0382774" \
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
}
