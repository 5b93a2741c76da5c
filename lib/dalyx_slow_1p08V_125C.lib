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
  cell (dalyx_detffp_1) {
    area : 65.3184;
    dont_use : true;
    cell_leakage_power : 3422.99;
    leakage_power () {
      value : 1248.09;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 5827.07;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1611.81;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 5370.99;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1207.49;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 4592.61;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 4871.87;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 2653.96;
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
      capacitance : 0.0157269;
      rise_capacitance : 0.0157272;
      fall_capacitance : 0.0157265;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.509375, 0.603125" \
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.653125, 0.81875" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.00503456, -0.00497979, -0.00486499, -0.00471792" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.00511498, 0.00503621, 0.00489889, 0.00473631" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "-0.0160977, -0.0161032, -0.0161112, -0.0161235" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          values ( \
            "0.0161614, 0.0161664, 0.0161582, 0.0161525" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00212834;
      rise_capacitance : 0.0021279;
      fall_capacitance : 0.00212878;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.493945, 0.523828",\
            "0.733008, 0.766211" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.470703, 0.503906",\
            "0.666602, 0.699805" \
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
            "0.367773, 0.454102",\
            "0.576953, 0.663281" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.669922, 0.65",\
            "0.928906, 0.908984" \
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
            "0.226562, 0.299805",\
            "0.0566406, 0.206055" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.167969, 0.170898",\
            "0.311523, 0.285156" \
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
            "-0.163086, -0.297852",\
            "-0.365234, -0.50293" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.415039, -0.50293",\
            "-0.675781, -0.763672" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0167996, 0.016702, 0.0171324, 0.0210509" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.0276738, 0.0284039, 0.0309142, 0.0386632" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.016817, 0.0169153, 0.0183323, 0.0230663" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.1, 0.35, 1");
          values ( \
            "0.021382, 0.0212938, 0.0214636, 0.0247025" \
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
            "0.345075, 0.393643, 0.485392, 0.688296",\
            "0.351269, 0.399401, 0.491054, 0.694013",\
            "0.363398, 0.411083, 0.502328, 0.704744",\
            "0.391379, 0.438411, 0.52844, 0.728544" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0806333, 0.113578, 0.192599, 0.428068",\
            "0.080914, 0.11361, 0.192821, 0.428176",\
            "0.0807514, 0.113413, 0.192318, 0.427703",\
            "0.0800403, 0.112565, 0.190141, 0.425541" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.362987, 0.479969, 0.761139, 1.50195",\
            "0.371058, 0.48441, 0.753709, 1.46709",\
            "0.39298, 0.50156, 0.75384, 1.42482",\
            "0.450002, 0.554662, 0.791633, 1.42075" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.227983, 0.349, 0.682607, 1.52426",\
            "0.22219, 0.336065, 0.654412, 1.47465",\
            "0.215268, 0.319076, 0.613784, 1.39801",\
            "0.210578, 0.305393, 0.577129, 1.32246" \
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
            "0.432396, 0.676979, 1.31637, 3.03882",\
            "0.443891, 0.686001, 1.32365, 3.04683",\
            "0.475273, 0.714228, 1.34777, 3.06991",\
            "0.54544, 0.78237, 1.41175, 3.13055" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.342834, 0.582476, 1.19547, 2.76757",\
            "0.342608, 0.58201, 1.19547, 2.76757",\
            "0.342016, 0.581529, 1.19544, 2.76757",\
            "0.341584, 0.581405, 1.19543, 2.76757" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.518422, 0.549138, 0.659, 0.873373",\
            "0.498054, 0.536642, 0.64827, 0.86261",\
            "0.467083, 0.520536, 0.635327, 0.849669",\
            "0.452683, 0.517355, 0.634903, 0.849345" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.122144, 0.161219, 0.237947, 0.417692",\
            "0.122969, 0.161642, 0.238025, 0.417736",\
            "0.125051, 0.162736, 0.238324, 0.417824",\
            "0.122274, 0.162782, 0.239223, 0.418071" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0199208, 0.0207391, 0.0211536, 0.01688",\
            "0.01992, 0.0207385, 0.0214584, 0.01765",\
            "0.0202006, 0.0210055, 0.0221612, 0.0193113",\
            "0.0212778, 0.022067, 0.0237381, 0.0227981" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0431, 0.0928, 0.2");
          index_2 ("0.001, 0.006, 0.02, 0.06");
          values ( \
            "0.0245096, 0.0248858, 0.0257702, 0.0268176",\
            "0.0249941, 0.025152, 0.0259371, 0.0268637",\
            "0.0258972, 0.0258429, 0.0264854, 0.0272254",\
            "0.0275218, 0.0274328, 0.0278965, 0.0284062" \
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
}
