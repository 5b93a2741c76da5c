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
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  power_lut_template (pin_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4, 5");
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
      capacitance : 0.00314496;
      rise_capacitance : 0.00314828;
      fall_capacitance : 0.00314165;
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
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0181353, 0.0368369, 0.0796305, 0.166859, 0.391064",\
            "0.0349134, 0.0623507, 0.105388, 0.192746, 0.417065",\
            "0.050512, 0.0969151, 0.157272, 0.245217, 0.469568",\
            "0.068132, 0.143712, 0.247063, 0.372936, 0.60053",\
            "0.0798485, 0.185983, 0.337269, 0.526869, 0.818605" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0136044, 0.0370986, 0.0981073, 0.224648, 0.550325",\
            "0.0277008, 0.0447573, 0.0985002, 0.224656, 0.55032",\
            "0.0468487, 0.0742596, 0.116226, 0.2264, 0.550339",\
            "0.0805494, 0.128208, 0.190332, 0.276245, 0.555512",\
            "0.124503, 0.194677, 0.288658, 0.4027, 0.629079" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0181478, 0.035938, 0.0750873, 0.156227, 0.365631",\
            "0.0372471, 0.0626037, 0.102839, 0.184489, 0.394",\
            "0.0579842, 0.101453, 0.157678, 0.23963, 0.449142",\
            "0.0882137, 0.160481, 0.257645, 0.374945, 0.586837",\
            "0.120805, 0.223506, 0.367525, 0.545444, 0.817184" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0117409, 0.0323633, 0.0857091, 0.19584, 0.479598",\
            "0.0248902, 0.0392071, 0.0859645, 0.195781, 0.479602",\
            "0.0433014, 0.067208, 0.102331, 0.197321, 0.47958",\
            "0.0767515, 0.119525, 0.17268, 0.243977, 0.484185",\
            "0.120391, 0.185032, 0.267709, 0.364726, 0.552786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.00353459, 0.00401364, 0.00416568, 0.00421432, 0.0042372",\
            "0.00402502, 0.00385597, 0.00403113, 0.00413091, 0.0041929",\
            "0.00425752, 0.00416452, 0.00407462, 0.00414606, 0.00422843",\
            "0.00532254, 0.00486315, 0.00453426, 0.00434236, 0.00429314",\
            "0.00736411, 0.0064932, 0.00569259, 0.00510369, 0.00466507" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "-0.000602036, -0.000240671, -0.000143346, -0.000102787, -8.05339e-05",\
            "-0.000522152, -0.00044904, -0.000277091, -0.000172178, -0.000110277",\
            "-0.000271453, -0.000364433, -0.000335938, -0.000242512, -0.000153621",\
            "0.000759321, 0.000317979, 1.41699e-05, -0.000116951, -0.000132517",\
            "0.0027714, 0.00189817, 0.00112276, 0.000570737, 0.000193445" \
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
      capacitance : 0.0160931;
      rise_capacitance : 0.016089;
      fall_capacitance : 0.0160972;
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
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          values ( \
            "-0.00622076, -0.00615084, -0.00603432, -0.00587522, -0.00573336" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          values ( \
            "0.0062901, 0.00618148, 0.00602145, 0.00588041, 0.00573541" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          values ( \
            "-0.0205484, -0.020572, -0.0205975, -0.0205815, -0.0205813" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          values ( \
            "0.0206146, 0.0206058, 0.020577, 0.0205848, 0.0205825" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00219282;
      rise_capacitance : 0.00219147;
      fall_capacitance : 0.00219418;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.316406, 0.373047",\
            "0.537109, 0.59375" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.263672, 0.359375",\
            "0.449219, 0.544922" \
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
            "0.226562, 0.314453",\
            "0.419922, 0.505859" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.419922, 0.400391",\
            "0.683594, 0.666016" \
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
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0244423, 0.0246244, 0.0256526, 0.029937, 0.0371308" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.031262, 0.0316335, 0.0336779, 0.0410315, 0.053868" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0215478, 0.0218563, 0.0232083, 0.0276337, 0.0344407" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0275874, 0.0274677, 0.0277881, 0.030979, 0.0377237" \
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
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.203191, 0.226813, 0.270131, 0.322661, 0.41654",\
            "0.2069, 0.230521, 0.273785, 0.326239, 0.420075",\
            "0.213461, 0.237135, 0.28019, 0.332377, 0.426011",\
            "0.225895, 0.249413, 0.292113, 0.343618, 0.436716",\
            "0.252823, 0.275864, 0.317898, 0.368132, 0.459911" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.0496076, 0.0663814, 0.103245, 0.159162, 0.274799",\
            "0.0496235, 0.0663492, 0.103184, 0.159088, 0.274744",\
            "0.0490452, 0.0662155, 0.102987, 0.158542, 0.27442",\
            "0.048666, 0.0659213, 0.102213, 0.157475, 0.273559",\
            "0.048404, 0.065108, 0.100786, 0.155192, 0.271393" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.196565, 0.246954, 0.352233, 0.496269, 0.774205",\
            "0.203224, 0.2526, 0.354658, 0.493731, 0.762574",\
            "0.216431, 0.264725, 0.363051, 0.49602, 0.753653",\
            "0.242494, 0.289944, 0.385091, 0.512666, 0.759939",\
            "0.294201, 0.341134, 0.434392, 0.558753, 0.799844" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.120411, 0.167354, 0.284161, 0.456805, 0.77975",\
            "0.118478, 0.163325, 0.274863, 0.441567, 0.756412",\
            "0.11675, 0.15905, 0.264227, 0.423218, 0.727584",\
            "0.115798, 0.155943, 0.255437, 0.407258, 0.701417",\
            "0.11555, 0.15457, 0.250782, 0.398262, 0.686155" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.22175, 0.315933, 0.545712, 0.876591, 1.52137",\
            "0.230182, 0.32362, 0.552487, 0.883247, 1.5285",\
            "0.247298, 0.340022, 0.567549, 0.897555, 1.54283",\
            "0.278666, 0.370776, 0.597085, 0.926092, 1.57089",\
            "0.33814, 0.429375, 0.654023, 0.981743, 1.62556" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.176369, 0.276266, 0.517174, 0.855863, 1.50117",\
            "0.176215, 0.276365, 0.517041, 0.855861, 1.50118",\
            "0.176098, 0.276433, 0.51689, 0.855864, 1.50118",\
            "0.176252, 0.276581, 0.516822, 0.855855, 1.50118",\
            "0.17684, 0.276872, 0.516762, 0.855861, 1.50118" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.29823, 0.329925, 0.385924, 0.446441, 0.53909",\
            "0.289694, 0.32177, 0.377852, 0.438253, 0.530977",\
            "0.281356, 0.314144, 0.37042, 0.430812, 0.523523",\
            "0.278799, 0.311858, 0.368618, 0.428975, 0.521666",\
            "0.289165, 0.321044, 0.377352, 0.437925, 0.53064" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.0759918, 0.0947415, 0.130524, 0.174679, 0.255737",\
            "0.0763903, 0.0950864, 0.130578, 0.174692, 0.255742",\
            "0.0764383, 0.095594, 0.13082, 0.174756, 0.255775",\
            "0.0749611, 0.0952351, 0.13112, 0.174952, 0.255805",\
            "0.0717157, 0.0922852, 0.130389, 0.175214, 0.255892" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.0252756, 0.0262558, 0.0285229, 0.031647, 0.0374409",\
            "0.0253546, 0.0263076, 0.028537, 0.0316487, 0.0374525",\
            "0.0256892, 0.0266113, 0.0287861, 0.0318639, 0.0376621",\
            "0.0266045, 0.0274941, 0.0296082, 0.0326351, 0.0384069",\
            "0.0291552, 0.029995, 0.0320248, 0.034988, 0.0407145" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.0333382, 0.0334777, 0.0338413, 0.0340603, 0.0341957",\
            "0.0335851, 0.0336934, 0.0340101, 0.0342037, 0.0343381",\
            "0.0341826, 0.0342501, 0.0345015, 0.0346648, 0.0347941",\
            "0.0354721, 0.0354932, 0.0356606, 0.0357833, 0.035903",\
            "0.0380679, 0.038035, 0.0380995, 0.038171, 0.0382774" \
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
      capacitance : 0.0073781;
      rise_capacitance : 0.00737114;
      fall_capacitance : 0.00738505;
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
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          values ( \
            "-0.0030876, -0.00313145, -0.0031, -0.00301201, -0.00251625" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          values ( \
            "0.00779772, 0.00774025, 0.00776513, 0.00789432, 0.00839553" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          values ( \
            "-0.00219272, -0.00224956, -0.00220663, -0.0021162, -0.00161407" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          values ( \
            "0.00684855, 0.00681562, 0.00683866, 0.00696031, 0.00745819" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00207777;
      rise_capacitance : 0.00207631;
      fall_capacitance : 0.00207923;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.275391, 0.878906",\
            "0.490234, 1.09375" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.248047, 0.857422",\
            "0.429687, 1.04297" \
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
            "0.234375, 0.693359",\
            "0.417969, 0.880859" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.294922, 0.796875",\
            "0.564453, 1.06055" \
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
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0210553, 0.0209911, 0.0217361, 0.0247978, 0.0306305" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0285781, 0.0294126, 0.0321859, 0.0402349, 0.0532377" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0196236, 0.0200213, 0.021463, 0.0257859, 0.0323277" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0252797, 0.0251963, 0.0256644, 0.0289291, 0.0354562" \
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
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.085956, 0.116037, 0.1683, 0.26285, 0.510995",\
            "0.100658, 0.130591, 0.18292, 0.277537, 0.525695",\
            "0.136575, 0.16633, 0.218724, 0.313635, 0.561657",\
            "0.204047, 0.238441, 0.292777, 0.391199, 0.636453",\
            "0.297888, 0.343501, 0.406244, 0.505591, 0.753916" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0314772, 0.0574129, 0.117168, 0.252227, 0.613816",\
            "0.0318766, 0.0571702, 0.117381, 0.252227, 0.613784",\
            "0.0315067, 0.0575808, 0.118242, 0.252393, 0.613335",\
            "0.0431606, 0.0663261, 0.12443, 0.254641, 0.610987",\
            "0.0643065, 0.090995, 0.140606, 0.264187, 0.614848" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.137878, 0.171433, 0.219872, 0.30056, 0.499836",\
            "0.153068, 0.186428, 0.234756, 0.315557, 0.514903",\
            "0.193821, 0.227241, 0.275698, 0.356383, 0.555716",\
            "0.266626, 0.300258, 0.352183, 0.432223, 0.62941",\
            "0.363904, 0.397471, 0.449074, 0.533184, 0.732868" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0419802, 0.0624042, 0.10402, 0.201373, 0.46615",\
            "0.0417797, 0.0622523, 0.104039, 0.201558, 0.46619",\
            "0.0415738, 0.0623665, 0.104074, 0.20137, 0.466172",\
            "0.0412916, 0.0640765, 0.10878, 0.199964, 0.463358",\
            "0.0414864, 0.0642512, 0.110352, 0.206851, 0.460447" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.135878, 0.164617, 0.213671, 0.310486, 0.55872",\
            "0.151169, 0.179981, 0.228994, 0.32559, 0.573801",\
            "0.192851, 0.222091, 0.271585, 0.367162, 0.615327",\
            "0.279195, 0.309143, 0.361044, 0.455349, 0.702204",\
            "0.40889, 0.439952, 0.492288, 0.589738, 0.836819" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.032161, 0.0553402, 0.115654, 0.253938, 0.613947",\
            "0.0326438, 0.0555282, 0.115442, 0.253573, 0.613951",\
            "0.0329742, 0.056354, 0.115091, 0.252468, 0.613918",\
            "0.0336752, 0.0575501, 0.118353, 0.250924, 0.611916",\
            "0.0366235, 0.0601029, 0.120294, 0.255111, 0.60911" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.126644, 0.159909, 0.208969, 0.286251, 0.484485",\
            "0.140301, 0.173442, 0.222929, 0.299908, 0.49801",\
            "0.176732, 0.209732, 0.260356, 0.337236, 0.534383",\
            "0.264409, 0.299837, 0.352231, 0.435002, 0.62622",\
            "0.404053, 0.449415, 0.511435, 0.600403, 0.801547" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0399896, 0.0619828, 0.101996, 0.196876, 0.464731",\
            "0.0393062, 0.0621697, 0.102366, 0.196579, 0.464458",\
            "0.0394373, 0.0624533, 0.104211, 0.196106, 0.463196",\
            "0.0476371, 0.0684888, 0.112258, 0.198292, 0.457609",\
            "0.0714617, 0.094728, 0.134424, 0.220595, 0.462911" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0236866, 0.023823, 0.0239805, 0.0240853, 0.0241555",\
            "0.0243495, 0.024481, 0.0246413, 0.0247523, 0.0248272",\
            "0.0267687, 0.0268686, 0.0270209, 0.0271412, 0.0272296",\
            "0.0343105, 0.03427, 0.0343643, 0.0344852, 0.0345906",\
            "0.0532692, 0.0531225, 0.0531242, 0.0531834, 0.0532797" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0238583, 0.0239349, 0.0240928, 0.0241926, 0.0242547",\
            "0.0239692, 0.0240451, 0.0242, 0.0243021, 0.0243636",\
            "0.0257399, 0.0258003, 0.0259491, 0.0260603, 0.0261339",\
            "0.0327724, 0.0327341, 0.0328649, 0.0329914, 0.0330905",\
            "0.0519917, 0.0517389, 0.0517082, 0.0517566, 0.0518637" \
          );
        }
      }
    }
  }
}
