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
      capacitance : 0.00300552;
      rise_capacitance : 0.00300485;
      fall_capacitance : 0.0030062;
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
            "0.0249753, 0.0616774, 0.179181, 0.60914",\
            "0.0540941, 0.0978781, 0.215789, 0.646008",\
            "0.0931364, 0.186629, 0.330199, 0.760521",\
            "0.132429, 0.304057, 0.57505, 1.0585" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0189028, 0.0683975, 0.236066, 0.85167",\
            "0.0363916, 0.0720857, 0.236019, 0.851654",\
            "0.0801207, 0.130909, 0.251229, 0.851669",\
            "0.156192, 0.256786, 0.405226, 0.875047" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0257433, 0.0622624, 0.178749, 0.607313",\
            "0.056917, 0.0995554, 0.217122, 0.645976",\
            "0.106272, 0.195815, 0.335063, 0.763748",\
            "0.172891, 0.338427, 0.598612, 1.07088" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0177659, 0.0639272, 0.220755, 0.796713",\
            "0.0332677, 0.0669675, 0.220736, 0.796703",\
            "0.0762764, 0.122626, 0.233362, 0.796707",\
            "0.152429, 0.246327, 0.379505, 0.815068" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.00305406, 0.00330553, 0.00336629, 0.00338383",\
            "0.00315078, 0.00319673, 0.00333408, 0.00340051",\
            "0.00334051, 0.00327084, 0.00329345, 0.00339467",\
            "0.00425807, 0.00383285, 0.00353077, 0.00342695" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "-0.000238379, -8.85175e-06, 4.72223e-05, 6.71348e-05",\
            "-0.000312878, -0.000173732, -2.4191e-05, 4.50525e-05",\
            "-0.000105183, -0.000173895, -0.000111859, -2.50451e-06",\
            "0.000843715, 0.000434546, 0.000125279, 2.81574e-05" \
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
            "0.14179, 0.200308, 0.337039, 0.808611",\
            "0.166617, 0.224767, 0.361683, 0.833202",\
            "0.250713, 0.308343, 0.446637, 0.917443",\
            "0.444779, 0.520711, 0.665216, 1.13734" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0506153, 0.10114, 0.27019, 0.949815",\
            "0.0506078, 0.101208, 0.270258, 0.949712",\
            "0.0516948, 0.101528, 0.271076, 0.948067",\
            "0.0857024, 0.129766, 0.287262, 0.94815" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.226298, 0.291854, 0.416521, 0.824132",\
            "0.252544, 0.317639, 0.442153, 0.850043",\
            "0.346165, 0.411718, 0.536377, 0.943999",\
            "0.549428, 0.614933, 0.748906, 1.14873" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0678549, 0.108866, 0.235873, 0.772007",\
            "0.0674783, 0.108096, 0.236093, 0.772145",\
            "0.0677736, 0.108946, 0.235867, 0.772005",\
            "0.0664056, 0.11212, 0.247065, 0.76209" \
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
            "0.223012, 0.277235, 0.409934, 0.885892",\
            "0.247866, 0.30235, 0.434577, 0.910485",\
            "0.345235, 0.401116, 0.531633, 1.0072",\
            "0.589556, 0.648006, 0.784954, 1.25229" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0502899, 0.0955761, 0.271594, 0.95073",\
            "0.0503873, 0.0955762, 0.271086, 0.950723",\
            "0.0511184, 0.0970483, 0.268936, 0.95068",\
            "0.0547165, 0.10273, 0.273245, 0.94245" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.203037, 0.267847, 0.389469, 0.794228",\
            "0.226361, 0.291085, 0.413072, 0.817375",\
            "0.312024, 0.376467, 0.502634, 0.902847",\
            "0.561267, 0.638975, 0.779676, 1.17483" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0641612, 0.106977, 0.229891, 0.770662",\
            "0.0640086, 0.107494, 0.229897, 0.770475",\
            "0.0633423, 0.109543, 0.230435, 0.768237",\
            "0.0944288, 0.13583, 0.258505, 0.758362" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0187176, 0.01883, 0.0189762, 0.0190607",\
            "0.0191295, 0.0192476, 0.0193968, 0.019485",\
            "0.021607, 0.0217052, 0.0218543, 0.0219637",\
            "0.0321557, 0.0321347, 0.0322169, 0.0323427" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0187678, 0.0188431, 0.0189947, 0.0190752",\
            "0.0187085, 0.0188015, 0.0189517, 0.0190328",\
            "0.0205857, 0.0206735, 0.0208217, 0.0209207",\
            "0.0308813, 0.0308187, 0.0309292, 0.0310658" \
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
            "0.271605, 0.317365, 0.402826, 0.590403",\
            "0.280626, 0.326381, 0.41197, 0.599676",\
            "0.299885, 0.345661, 0.431749, 0.619845",\
            "0.342738, 0.388399, 0.475648, 0.664834" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.07995, 0.109571, 0.179177, 0.408337",\
            "0.0800987, 0.109798, 0.179448, 0.408411",\
            "0.0802458, 0.110337, 0.180481, 0.408734",\
            "0.0801103, 0.111118, 0.183051, 0.409698" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.426734, 0.466141, 0.539289, 0.698925",\
            "0.435383, 0.474658, 0.547704, 0.707351",\
            "0.455717, 0.494803, 0.567667, 0.727235",\
            "0.50751, 0.546371, 0.619005, 0.778445" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0912855, 0.110123, 0.165574, 0.344725",\
            "0.0908379, 0.109824, 0.165461, 0.344689",\
            "0.0900649, 0.109279, 0.165235, 0.344638",\
            "0.089054, 0.108608, 0.164924, 0.344559" \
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
            "0.367239, 0.405665, 0.485072, 0.678934",\
            "0.378361, 0.416859, 0.49627, 0.690067",\
            "0.404869, 0.443502, 0.522943, 0.716628",\
            "0.466574, 0.505306, 0.584782, 0.778316" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0710711, 0.0992194, 0.17775, 0.419093",\
            "0.0708873, 0.0993824, 0.177698, 0.419074",\
            "0.0709658, 0.0992173, 0.177729, 0.419094",\
            "0.0710209, 0.0991103, 0.177723, 0.419099" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.326836, 0.347295, 0.412512, 0.567038",\
            "0.329312, 0.356037, 0.421367, 0.575944",\
            "0.346533, 0.377622, 0.443068, 0.597656",\
            "0.395706, 0.428126, 0.493879, 0.648524" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0573936, 0.0818852, 0.145174, 0.332475",\
            "0.0581375, 0.0821156, 0.145261, 0.332493",\
            "0.0598993, 0.0827477, 0.145555, 0.332564",\
            "0.0631785, 0.0846849, 0.146394, 0.332762" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0205865, 0.0208271, 0.0215406, 0.0229054",\
            "0.0206732, 0.0209408, 0.0216545, 0.0230186",\
            "0.0210665, 0.0213763, 0.0220885, 0.0234496",\
            "0.0223899, 0.0227347, 0.0234332, 0.0247865" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0230752, 0.0224318, 0.022439, 0.0225314",\
            "0.0228687, 0.0223675, 0.0223756, 0.0224699",\
            "0.022764, 0.0224912, 0.0225005, 0.0225963",\
            "0.023469, 0.0233722, 0.0233764, 0.0234673" \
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
            "0.18092, 0.283716, 0.620122, 1.8502",\
            "0.206178, 0.309359, 0.645911, 1.87562",\
            "0.297185, 0.400432, 0.738673, 1.96838",\
            "0.525762, 0.634176, 0.973317, 2.20565" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0785805, 0.216095, 0.676895, 2.36701",\
            "0.0785997, 0.216084, 0.676903, 2.36701",\
            "0.0789714, 0.215699, 0.677207, 2.367",\
            "0.093943, 0.219307, 0.678256, 2.36702" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0615354, 0.149047, 0.41241, 1.35343",\
            "0.0873863, 0.177077, 0.440556, 1.38166",\
            "0.155942, 0.251419, 0.516912, 1.45861",\
            "0.284333, 0.459394, 0.792096, 1.73738" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0568348, 0.171451, 0.502116, 1.74342",\
            "0.0576144, 0.172288, 0.502053, 1.74342",\
            "0.0821937, 0.17585, 0.502565, 1.74341",\
            "0.181433, 0.286098, 0.550833, 1.74293" \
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
            "0.0824912, 0.190261, 0.526498, 1.75032",\
            "0.101745, 0.21042, 0.547622, 1.77173",\
            "0.173819, 0.286707, 0.624662, 1.84916",\
            "0.307179, 0.516798, 0.911144, 2.13373" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0915108, 0.236439, 0.70313, 2.3926",\
            "0.0905356, 0.236532, 0.703369, 2.39258",\
            "0.123147, 0.243255, 0.704127, 2.39247",\
            "0.251426, 0.400792, 0.754176, 2.39279" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.202489, 0.280773, 0.525238, 1.45679",\
            "0.226051, 0.305734, 0.550871, 1.48216",\
            "0.314968, 0.396294, 0.642478, 1.57332",\
            "0.531503, 0.620307, 0.873477, 1.80101" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0876106, 0.185666, 0.515766, 1.77354",\
            "0.0876553, 0.186005, 0.51658, 1.77355",\
            "0.0884892, 0.186188, 0.517049, 1.77354",\
            "0.100856, 0.192233, 0.518413, 1.77283" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0250537, 0.0253173, 0.0246678, 0.0141047",\
            "0.0249509, 0.0252692, 0.0247647, 0.0148234",\
            "0.0259366, 0.0262735, 0.0260829, 0.0182498",\
            "0.0328998, 0.0330988, 0.0330623, 0.0302322" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0737, 0.271, 1");
          index_2 ("0.001, 0.01, 0.04, 0.15");
          values ( \
            "0.0231719, 0.0223244, 0.0219271, 0.0216984",\
            "0.0228013, 0.0224102, 0.0220222, 0.0217919",\
            "0.0242624, 0.0240563, 0.0237017, 0.0234707",\
            "0.0336318, 0.0335345, 0.0331219, 0.0328465" \
          );
        }
      }
    }
  }
}
