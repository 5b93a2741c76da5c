library (dalyx_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (dalyx_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : dalyx_slow_1p08V_125C;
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
    cell_leakage_power : 321.651;
    leakage_power () {
      value : 123.32;
      when : "!A";
    }
    leakage_power () {
      value : 519.982;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0030013;
      rise_capacitance : 0.00300102;
      fall_capacitance : 0.00300159;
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
            "0.0261735, 0.0623561, 0.179959, 0.609949",\
            "0.0545823, 0.098207, 0.216211, 0.64649",\
            "0.0932878, 0.186782, 0.330258, 0.760645",\
            "0.132481, 0.304125, 0.575098, 1.05853" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0176806, 0.067999, 0.235906, 0.851629",\
            "0.0345754, 0.0713276, 0.235908, 0.851629",\
            "0.0791935, 0.130351, 0.251004, 0.851629",\
            "0.155851, 0.256479, 0.404982, 0.874966" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0269528, 0.0630925, 0.180322, 0.60892",\
            "0.057596, 0.0999209, 0.217582, 0.646473",\
            "0.106507, 0.195988, 0.33516, 0.763882",\
            "0.172951, 0.338505, 0.598671, 1.07092" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.016418, 0.063503, 0.220603, 0.796673",\
            "0.0317758, 0.06607, 0.220604, 0.796673",\
            "0.0755798, 0.12199, 0.233115, 0.796673",\
            "0.152058, 0.246077, 0.379288, 0.814983" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.00324031, 0.00340167, 0.00345773, 0.00347493",\
            "0.00313219, 0.00325466, 0.00339105, 0.00345969",\
            "0.00333978, 0.00326312, 0.00330885, 0.00341193",\
            "0.00425768, 0.00383232, 0.00353011, 0.00343236" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "-0.000177328, -5.07151e-06, 5.18409e-05, 6.92195e-05",\
            "-0.000320017, -0.000171276, -2.43633e-05, 4.4668e-05",\
            "-0.000105997, -0.000175577, -0.00011235, -2.83753e-06",\
            "0.000843296, 0.000433891, 0.000124682, 2.78537e-05" \
          );
        }
      }
    }
  }
  cell (dalyx_detff_1) {
    area : 47.1744;
    dont_use : true;
    cell_leakage_power : 1520.55;
    leakage_power () {
      value : 1321.62;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1383.51;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1664.5;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1353.2;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1387.37;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1677;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1959.48;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1417.74;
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
      capacitance : 0.00726739;
      rise_capacitance : 0.00726493;
      fall_capacitance : 0.00726986;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 1");
          values ( \
            "0.253125, 1.3125" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 1");
          values ( \
            "0.2375, 1.44687" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "-0.00238926, -0.00243424, -0.00246014, -0.00232205" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.00630992, 0.00623669, 0.00622023, 0.00636793" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "-0.00165268, -0.00171346, -0.00173653, -0.00159553" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.00554606, 0.00549287, 0.0054749, 0.00561877" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00201348;
      rise_capacitance : 0.00201301;
      fall_capacitance : 0.00201395;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.424219, 0.96543",\
            "0.663281, 1.20781" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.374414, 0.932227",\
            "0.570312, 1.12813" \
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
            "0.397656, 0.825977",\
            "0.603516, 1.03184" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.464063, 0.96543",\
            "0.729688, 1.23438" \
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
            "-0.321289, -0.962891",\
            "-0.561523, -1.20312" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.259766, -0.930664",\
            "-0.456055, -1.12402" \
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
            "-0.259766, -0.822266",\
            "-0.464844, -1.02734" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.30957, -0.959961",\
            "-0.579102, -1.22949" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0170274, 0.0169472, 0.0174999, 0.0207283" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0222652, 0.0226353, 0.02524, 0.0331713" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0167483, 0.016879, 0.0184094, 0.02304" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0181384, 0.0180513, 0.0183608, 0.0215893" \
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
            "0.143706, 0.201693, 0.338464, 0.810116",\
            "0.167293, 0.225182, 0.362182, 0.833742",\
            "0.250815, 0.308257, 0.44667, 0.917491",\
            "0.444815, 0.520712, 0.665058, 1.13727" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0491367, 0.100534, 0.270043, 0.949864",\
            "0.0491459, 0.100596, 0.270126, 0.949746",\
            "0.0504262, 0.100917, 0.270957, 0.948052",\
            "0.0850207, 0.129201, 0.287014, 0.948123" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.227665, 0.29322, 0.417791, 0.825494",\
            "0.253248, 0.318302, 0.442786, 0.850814",\
            "0.345949, 0.411536, 0.5361, 0.943803",\
            "0.549188, 0.614677, 0.748632, 1.14853" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0672184, 0.108351, 0.23563, 0.771996",\
            "0.0669846, 0.107474, 0.235847, 0.772128",\
            "0.0672097, 0.108435, 0.235624, 0.771982",\
            "0.0657131, 0.111479, 0.24692, 0.762054" \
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
            "0.224318, 0.278489, 0.411223, 0.887231",\
            "0.248325, 0.302671, 0.434959, 0.910915",\
            "0.345186, 0.400925, 0.53149, 1.00708",\
            "0.589444, 0.647675, 0.784647, 1.25208" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.048754, 0.0946856, 0.271461, 0.950699",\
            "0.0488614, 0.0946937, 0.270975, 0.950692",\
            "0.0499106, 0.0963445, 0.268746, 0.95064",\
            "0.0533757, 0.101886, 0.273138, 0.942414" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.204459, 0.269274, 0.390784, 0.79563",\
            "0.22687, 0.291622, 0.41356, 0.818017",\
            "0.312009, 0.376492, 0.50265, 0.902921",\
            "0.561242, 0.638999, 0.779583, 1.17478" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0634336, 0.106534, 0.22969, 0.77064",\
            "0.0633656, 0.106977, 0.229647, 0.770455",\
            "0.0627508, 0.109115, 0.230308, 0.768257",\
            "0.0939689, 0.135303, 0.258267, 0.758328" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.018735, 0.0188781, 0.0190279, 0.0191146",\
            "0.0191318, 0.0192685, 0.0194203, 0.0195097",\
            "0.0216111, 0.0217114, 0.0218609, 0.0219707",\
            "0.0321554, 0.0321354, 0.0322199, 0.0323461" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0187629, 0.0188716, 0.0190254, 0.0191066",\
            "0.0187194, 0.0188256, 0.0189786, 0.0190606",\
            "0.0205895, 0.0206796, 0.0208292, 0.0209292",\
            "0.0308821, 0.0308207, 0.0309326, 0.0310705" \
          );
        }
      }
    }
  }
  cell (dalyx_detffp_1) {
    area : 47.1744;
    dont_use : true;
    cell_leakage_power : 4031.97;
    leakage_power () {
      value : 1300.15;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 21704.3;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1479.26;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1237.48;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1294.15;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1967.46;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 2038.96;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1233.95;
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
      capacitance : 0.00642537;
      rise_capacitance : 0.00642398;
      fall_capacitance : 0.00642677;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.30625, 0.459375" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.20625, 0.365625" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.00320829, -0.00320315, -0.00320012, -0.00319942" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.00319619, 0.00319572, 0.00319846, 0.00319929" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.00418689, -0.00418544, -0.00418385, -0.00418308" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.00417009, 0.00417802, 0.00418198, 0.00418287" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00223119;
      rise_capacitance : 0.00223319;
      fall_capacitance : 0.00222919;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.404297, 0.43418",\
            "0.65332, 0.683203" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.321289, 0.391016",\
            "0.523828, 0.593555" \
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
            "0.424219, 0.457422",\
            "0.636719, 0.666602" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.596875, 0.630078",\
            "0.85918, 0.892383" \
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
            "0.244141, 0.311523",\
            "0.405273, 0.455078" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.186523, -0.350586",\
            "-0.379883, -0.552734" \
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
            "0.162109, 0.170898",\
            "0.355469, 0.337891" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.273437",\
            "0.282227, 0.349609" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0189948, 0.0188725, 0.0192178, 0.0225183" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0263798, 0.0266255, 0.0289617, 0.0368432" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0270319, 0.0282192, 0.0332567, 0.047228" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0176079, 0.0175304, 0.017798, 0.0209266" \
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
            "0.273997, 0.31947, 0.404142, 0.591074",\
            "0.282556, 0.328067, 0.412925, 0.599995",\
            "0.301067, 0.346674, 0.432133, 0.619616",\
            "0.34344, 0.388965, 0.475749, 0.664342" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0796669, 0.109003, 0.17875, 0.408151",\
            "0.0797506, 0.10921, 0.179026, 0.408222",\
            "0.079818, 0.109733, 0.180046, 0.40854",\
            "0.0795731, 0.11054, 0.182555, 0.409528" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.42984, 0.468451, 0.540714, 0.699656",\
            "0.437889, 0.476483, 0.548634, 0.707585",\
            "0.457404, 0.495899, 0.568038, 0.726983",\
            "0.508628, 0.54705, 0.619072, 0.777956" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0895622, 0.10883, 0.164949, 0.344591",\
            "0.0892144, 0.108582, 0.164838, 0.34456",\
            "0.0885569, 0.108113, 0.164623, 0.344506",\
            "0.0876941, 0.107485, 0.164338, 0.344445" \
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
            "0.368286, 0.406907, 0.486412, 0.680315",\
            "0.37897, 0.417574, 0.497034, 0.690872",\
            "0.405156, 0.443756, 0.523169, 0.716886",\
            "0.466865, 0.505457, 0.584828, 0.77838" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0698463, 0.0984325, 0.177245, 0.418977",\
            "0.069819, 0.09841, 0.177239, 0.418977",\
            "0.0697954, 0.0983888, 0.177227, 0.418976",\
            "0.0697668, 0.0983643, 0.177218, 0.41898" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.316661, 0.348196, 0.413498, 0.568074",\
            "0.325001, 0.356586, 0.421842, 0.576442",\
            "0.346219, 0.377893, 0.443293, 0.597935",\
            "0.396089, 0.428287, 0.49394, 0.64864" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0573324, 0.0809119, 0.14476, 0.332373",\
            "0.0576497, 0.081106, 0.144845, 0.332391",\
            "0.0586529, 0.0817104, 0.145107, 0.332451",\
            "0.061873, 0.0836092, 0.145923, 0.332643" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0204764, 0.0208358, 0.0215509, 0.0229043",\
            "0.0205912, 0.0209503, 0.0216638, 0.0230171",\
            "0.0210242, 0.0213827, 0.0220905, 0.0234412",\
            "0.0223937, 0.0227465, 0.0234367, 0.0247801" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0224918, 0.0224313, 0.0224449, 0.022538",\
            "0.022429, 0.0223688, 0.0223821, 0.0224775",\
            "0.0225561, 0.022496, 0.0225077, 0.0226049",\
            "0.0234422, 0.0233796, 0.0233845, 0.0234767" \
          );
        }
      }
    }
  }
  cell (dalyx_detffc_1) {
    area : 54.432;
    dont_use : true;
    cell_leakage_power : 1446.81;
    leakage_power () {
      value : 1551.89;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1103.02;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1927.08;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 947.147;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1636.97;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1329.09;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1895.54;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1183.75;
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
      capacitance : 0.00863644;
      rise_capacitance : 0.00863828;
      fall_capacitance : 0.00863459;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 1");
          values ( \
            "0.246875, 1.47812" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 1");
          values ( \
            "0.378125, 0.76875" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.000975966, 0.000854064, 0.000747044, 0.00099413" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.00900402, 0.00888654, 0.00880355, 0.00903416" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "-4.15715e-05, -0.00017337, -0.00029098, -4.03568e-05" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          values ( \
            "0.0102834, 0.010149, 0.0100595, 0.010292" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00218139;
      rise_capacitance : 0.00217979;
      fall_capacitance : 0.00218298;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.361133, 0.254883",\
            "0.573633, 0.457422" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.523828, 0.414258",\
            "0.799414, 0.689844" \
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
            "0.384375, 0.942188",\
            "0.596875, 1.15469" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.560352, 1.13145",\
            "0.835938, 1.40703" \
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
            "-0.0664062, -0.0810547",\
            "-0.250977, -0.274414" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.289062, -0.253906",\
            "-0.564453, -0.532227" \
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
            "-0.306641, -0.939453",\
            "-0.520508, -1.15332" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "-0.461914, -1.12695",\
            "-0.737305, -1.40234" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0180127, 0.0179043, 0.0186499, 0.0249689" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0294199, 0.0298119, 0.0327147, 0.0422373" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0190744, 0.018973, 0.0197467, 0.0261589" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0256366, 0.0259959, 0.0288138, 0.0382195" \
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
            "0.183609, 0.285972, 0.621578, 1.85109",\
            "0.207583, 0.310449, 0.646343, 1.87546",\
            "0.297587, 0.40074, 0.738557, 1.9676",\
            "0.525776, 0.633979, 0.972863, 2.20456" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0776717, 0.215893, 0.676836, 2.367",\
            "0.0777008, 0.215874, 0.676844, 2.367",\
            "0.0783702, 0.215564, 0.677152, 2.36698",\
            "0.0929673, 0.21895, 0.67819, 2.36701" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0663315, 0.153641, 0.414595, 1.3537",\
            "0.0903862, 0.179495, 0.441254, 1.38081",\
            "0.157355, 0.252155, 0.516814, 1.45734",\
            "0.284507, 0.459363, 0.791718, 1.73618" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0571693, 0.171376, 0.501968, 1.74339",\
            "0.0579911, 0.172091, 0.50192, 1.74339",\
            "0.0803966, 0.175278, 0.502437, 1.74338",\
            "0.181086, 0.285852, 0.550891, 1.7429" \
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
            "0.0835628, 0.191489, 0.527785, 1.75186",\
            "0.102092, 0.210883, 0.548137, 1.77248",\
            "0.17394, 0.286792, 0.624789, 1.84943",\
            "0.307262, 0.516888, 0.911142, 2.13389" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0909477, 0.236197, 0.703004, 2.39259",\
            "0.0901086, 0.236342, 0.703251, 2.39256",\
            "0.122497, 0.242912, 0.704024, 2.39245",\
            "0.251126, 0.400511, 0.754024, 2.39277" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.202841, 0.282238, 0.526729, 1.45831",\
            "0.226484, 0.306219, 0.551425, 1.4828",\
            "0.315068, 0.396316, 0.642518, 1.57339",\
            "0.531536, 0.620198, 0.873362, 1.80096" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0868665, 0.185382, 0.51568, 1.7735",\
            "0.0868189, 0.185699, 0.516481, 1.77352",\
            "0.0874173, 0.185911, 0.516984, 1.77351",\
            "0.0998432, 0.191761, 0.518327, 1.77281" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0251774, 0.025447, 0.0252706, 0.0217799",\
            "0.0250352, 0.0253551, 0.0252182, 0.0219628",\
            "0.0259874, 0.0263221, 0.0262733, 0.0237701",\
            "0.0329282, 0.0331246, 0.0330924, 0.0321993" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0227049, 0.0224206, 0.0219952, 0.0217514",\
            "0.022721, 0.0224816, 0.0220762, 0.0218324",\
            "0.0243067, 0.0241023, 0.0237439, 0.0235006",\
            "0.033656, 0.0335594, 0.0331525, 0.0328636" \
          );
        }
      }
    }
  }
}
