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
      capacitance : 0.00298436;
      rise_capacitance : 0.00297863;
      fall_capacitance : 0.00299008;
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
            "0.0249753, 0.0537931, 0.120509, 0.257379, 0.60914",\
            "0.0486598, 0.0807978, 0.147809, 0.284882, 0.636767",\
            "0.0740209, 0.129361, 0.202687, 0.339856, 0.691874",\
            "0.106208, 0.20284, 0.326268, 0.477247, 0.829191",\
            "0.132429, 0.274763, 0.464274, 0.689221, 1.0585" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0189028, 0.0573628, 0.152133, 0.347959, 0.85167",\
            "0.0321565, 0.059879, 0.15217, 0.347919, 0.851664",\
            "0.0559318, 0.0862361, 0.158164, 0.347961, 0.851669",\
            "0.100265, 0.154023, 0.222683, 0.368552, 0.851653",\
            "0.156192, 0.240438, 0.344015, 0.473713, 0.875047" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0257433, 0.0544473, 0.120249, 0.256693, 0.607313",\
            "0.0507632, 0.0821989, 0.149058, 0.285725, 0.636482",\
            "0.0809963, 0.133838, 0.205595, 0.342264, 0.693141",\
            "0.125709, 0.218397, 0.336822, 0.483987, 0.834432",\
            "0.172891, 0.310287, 0.49223, 0.708453, 1.07088" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0177659, 0.0536536, 0.142295, 0.325441, 0.796713",\
            "0.0292241, 0.0553269, 0.142305, 0.325421, 0.796719",\
            "0.0527029, 0.0795141, 0.146973, 0.32545, 0.79672",\
            "0.0965484, 0.145881, 0.206838, 0.342482, 0.796722",\
            "0.152429, 0.231377, 0.325139, 0.440125, 0.815068" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.00305406, 0.0032887, 0.00335264, 0.00337425, 0.00338383",\
            "0.00310265, 0.00318242, 0.0033001, 0.00335994, 0.00339227",\
            "0.00318861, 0.00318566, 0.00326258, 0.00334519, 0.00340593",\
            "0.00352714, 0.00337726, 0.00331234, 0.00332958, 0.00338799",\
            "0.00425807, 0.00388732, 0.00361866, 0.00347311, 0.00342695" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "-0.000238379, -2.41903e-05, 3.20533e-05, 5.61007e-05, 6.71348e-05",\
            "-0.000332071, -0.000175578, -4.70208e-05, 1.68234e-05, 5.07057e-05",\
            "-0.000264999, -0.00023624, -0.000132188, -4.15591e-05, 2.1131e-05",\
            "8.97377e-05, -5.59675e-05, -0.000108256, -7.64885e-05, -1.31087e-05",\
            "0.000843715, 0.00048914, 0.000214944, 7.11033e-05, 2.81574e-05" \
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
      capacitance : 0.0157182;
      rise_capacitance : 0.0157195;
      fall_capacitance : 0.015717;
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
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          values ( \
            "-0.00503456, -0.00500026, -0.00493938, -0.00483087, -0.00471792" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          values ( \
            "0.00511498, 0.00506378, 0.00496238, 0.00486023, 0.00473631" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          values ( \
            "-0.0160977, -0.0161, -0.0161192, -0.0161135, -0.0161235" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          values ( \
            "0.0161614, 0.0161664, 0.0161509, 0.0161562, 0.0161525" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.00212793;
      rise_capacitance : 0.00212738;
      fall_capacitance : 0.00212849;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.492187, 0.523437",\
            "0.734375, 0.763672" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.46875, 0.501953",\
            "0.666016, 0.699219" \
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
            "0.365234, 0.453125",\
            "0.576172, 0.662109" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.2");
          values ( \
            "0.669922, 0.648437",\
            "0.927734, 0.908203" \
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
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0167996, 0.0167181, 0.0167238, 0.017846, 0.0210509" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0276738, 0.0282222, 0.0293444, 0.0326266, 0.0386632" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.016817, 0.0168603, 0.0173744, 0.0194335, 0.0230663" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.021382, 0.0213155, 0.0212456, 0.0220058, 0.0247025" \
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
            "0.345075, 0.385237, 0.455952, 0.539753, 0.688296",\
            "0.349232, 0.389151, 0.459781, 0.543613, 0.692206",\
            "0.356286, 0.395886, 0.466344, 0.550038, 0.698545",\
            "0.368062, 0.407311, 0.477441, 0.560615, 0.708721",\
            "0.391379, 0.430211, 0.499669, 0.581566, 0.728544" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.0806333, 0.107675, 0.164463, 0.250011, 0.428068",\
            "0.0805764, 0.107774, 0.16459, 0.250124, 0.428151",\
            "0.0808883, 0.10763, 0.164494, 0.249963, 0.428036",\
            "0.0806789, 0.107319, 0.163898, 0.249152, 0.427377",\
            "0.0800403, 0.106593, 0.162486, 0.247041, 0.425541" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.362987, 0.45809, 0.663772, 0.951602, 1.50195",\
            "0.368224, 0.46132, 0.661051, 0.940495, 1.47731",\
            "0.379399, 0.469867, 0.661351, 0.928644, 1.44535",\
            "0.402454, 0.490189, 0.672558, 0.925628, 1.41779",\
            "0.450002, 0.535587, 0.710366, 0.951008, 1.42075" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.227983, 0.324817, 0.565322, 0.908517, 1.52426",\
            "0.223872, 0.316655, 0.548783, 0.883794, 1.48991",\
            "0.218714, 0.305924, 0.525809, 0.848226, 1.43913",\
            "0.213805, 0.294842, 0.500326, 0.80693, 1.37783",\
            "0.210578, 0.286446, 0.479276, 0.771156, 1.32246" \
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
            "0.432396, 0.629097, 1.09269, 1.75525, 3.03882",\
            "0.43971, 0.634924, 1.09738, 1.75976, 3.04398",\
            "0.456196, 0.649325, 1.10948, 1.7709, 3.05547",\
            "0.48775, 0.679165, 1.13642, 1.7959, 3.08001",\
            "0.54544, 0.735692, 1.19056, 1.84779, 3.13055" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.342834, 0.534648, 0.985548, 1.60205, 2.76757",\
            "0.342702, 0.534367, 0.985502, 1.60205, 2.76757",\
            "0.342356, 0.53404, 0.985436, 1.60204, 2.76757",\
            "0.341823, 0.533786, 0.985373, 1.60204, 2.76757",\
            "0.341584, 0.533763, 0.985348, 1.60205, 2.76757" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.518422, 0.541063, 0.623171, 0.721675, 0.873373",\
            "0.504539, 0.531954, 0.615748, 0.714182, 0.865981",\
            "0.482817, 0.518624, 0.605293, 0.703819, 0.855612",\
            "0.460575, 0.5073, 0.597358, 0.695976, 0.847767",\
            "0.452683, 0.506068, 0.598728, 0.697517, 0.849345" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.122144, 0.15448, 0.212929, 0.284877, 0.417692",\
            "0.122674, 0.154787, 0.213011, 0.284919, 0.417725",\
            "0.124021, 0.155493, 0.213208, 0.284987, 0.417781",\
            "0.125101, 0.156455, 0.213645, 0.285166, 0.41788",\
            "0.122274, 0.155833, 0.214508, 0.285606, 0.418071" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.0199208, 0.0205879, 0.0213574, 0.0202035, 0.01688",\
            "0.0199014, 0.0205675, 0.0214648, 0.0205441, 0.0173954",\
            "0.0200128, 0.0206687, 0.0217205, 0.0211649, 0.0183306",\
            "0.0203487, 0.0209945, 0.0222186, 0.0222078, 0.019939",\
            "0.0212778, 0.0219124, 0.0232962, 0.0240423, 0.0227981" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0356, 0.0632, 0.112, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
          values ( \
            "0.0245096, 0.0248275, 0.025464, 0.0262493, 0.0268176",\
            "0.0248406, 0.0250149, 0.0255872, 0.0263135, 0.0268369",\
            "0.0253816, 0.025389, 0.0258793, 0.0265241, 0.0269783",\
            "0.0262053, 0.0261049, 0.02651, 0.0270435, 0.0274127",\
            "0.0275218, 0.0274177, 0.0277344, 0.0281281, 0.0284062" \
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
      capacitance : 0.00726523;
      rise_capacitance : 0.00726176;
      fall_capacitance : 0.0072687;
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
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          values ( \
            "-0.00238926, -0.00241989, -0.00246393, -0.00245495, -0.00232205" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          values ( \
            "0.00630992, 0.00625194, 0.00622006, 0.00623558, 0.00636793" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          values ( \
            "-0.00165268, -0.00169949, -0.0017409, -0.00173112, -0.00159553" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          values ( \
            "0.00554606, 0.00550661, 0.00547902, 0.00548924, 0.00561877" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1;
      capacitance : 0.0020131;
      rise_capacitance : 0.00201256;
      fall_capacitance : 0.00201364;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.421875, 0.966797",\
            "0.662109, 1.20508" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.375, 0.931641",\
            "0.570312, 1.12695" \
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
            "0.396484, 0.826172",\
            "0.603516, 1.03125" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 1");
          values ( \
            "0.462891, 0.964844",\
            "0.730469, 1.23242" \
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
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0170274, 0.0169573, 0.0170164, 0.0181702, 0.0207283" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0222652, 0.022497, 0.0235511, 0.0270558, 0.0331713" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0167483, 0.0168105, 0.0173999, 0.0195317, 0.02304" \
          );
        }
        fall_power (pin_energy_template) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1");
          values ( \
            "0.0181384, 0.0180701, 0.0180486, 0.0189788, 0.0215893" \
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
            "0.14179, 0.189457, 0.272143, 0.420068, 0.808611",\
            "0.157395, 0.204876, 0.287554, 0.435531, 0.824073",\
            "0.195899, 0.242953, 0.325639, 0.474046, 0.862414",\
            "0.28961, 0.338285, 0.421054, 0.572249, 0.958585",\
            "0.444779, 0.507905, 0.597721, 0.753046, 1.13734" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0506153, 0.0901989, 0.183979, 0.39104, 0.949815",\
            "0.0505002, 0.0901232, 0.184086, 0.391051, 0.949795",\
            "0.0501339, 0.0901743, 0.184839, 0.391241, 0.949307",\
            "0.056891, 0.0934975, 0.188051, 0.39221, 0.946787",\
            "0.0857024, 0.121024, 0.203311, 0.401981, 0.94815" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.226298, 0.28046, 0.359318, 0.491635, 0.824132",\
            "0.242693, 0.296576, 0.375056, 0.507697, 0.840295",\
            "0.285536, 0.339192, 0.417349, 0.550322, 0.882976",\
            "0.388019, 0.442812, 0.523402, 0.654367, 0.98662",\
            "0.549428, 0.603295, 0.686991, 0.826538, 1.14873" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0678549, 0.101117, 0.168731, 0.330383, 0.772007",\
            "0.0677698, 0.100561, 0.168499, 0.330764, 0.77211",\
            "0.067608, 0.100042, 0.1684, 0.331101, 0.77219",\
            "0.0681114, 0.102836, 0.169776, 0.32922, 0.771551",\
            "0.0664056, 0.102746, 0.179879, 0.331875, 0.76209" \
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
            "0.223012, 0.267278, 0.344375, 0.496842, 0.885892",\
            "0.238119, 0.282549, 0.359459, 0.511817, 0.900863",\
            "0.280882, 0.325724, 0.402313, 0.554167, 0.943188",\
            "0.393134, 0.439543, 0.517511, 0.666241, 1.05516",\
            "0.589556, 0.63727, 0.71894, 0.871463, 1.25229" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0502899, 0.0853033, 0.180799, 0.395025, 0.95073",\
            "0.0502011, 0.0853808, 0.180441, 0.394854, 0.95072",\
            "0.0504915, 0.0858413, 0.179691, 0.394119, 0.950711",\
            "0.0517674, 0.088844, 0.178723, 0.390728, 0.950599",\
            "0.0547165, 0.0920069, 0.186404, 0.38903, 0.94245" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.203037, 0.256426, 0.334697, 0.462673, 0.794228",\
            "0.21754, 0.270874, 0.349335, 0.477091, 0.808647",\
            "0.255212, 0.308454, 0.388396, 0.515125, 0.846234",\
            "0.357644, 0.41041, 0.493115, 0.620039, 0.948444",\
            "0.561267, 0.625772, 0.716364, 0.857683, 1.17483" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0641612, 0.0989897, 0.164099, 0.324473, 0.770662",\
            "0.0641294, 0.0990754, 0.164196, 0.324306, 0.770599",\
            "0.0638615, 0.0999729, 0.165347, 0.323324, 0.769919",\
            "0.0641775, 0.100847, 0.171166, 0.322451, 0.766198",\
            "0.0944288, 0.127864, 0.195554, 0.338128, 0.758362" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0187176, 0.0188075, 0.0189299, 0.01901, 0.0190607",\
            "0.0189398, 0.0190342, 0.0191578, 0.0192394, 0.0192912",\
            "0.01987, 0.0199658, 0.0200885, 0.0201764, 0.020235",\
            "0.0231198, 0.0231889, 0.0232984, 0.023392, 0.0234657",\
            "0.0321557, 0.0321306, 0.0321771, 0.0322577, 0.0323427" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.0532, 0.141, 0.376, 1");
          index_2 ("0.001, 0.008, 0.025, 0.06, 0.15");
          values ( \
            "0.0187678, 0.0188207, 0.0189472, 0.0190268, 0.0190752",\
            "0.0186723, 0.0187378, 0.0188632, 0.0189435, 0.0189911",\
            "0.0191419, 0.0192192, 0.0193409, 0.0194234, 0.0194746",\
            "0.021978, 0.0220342, 0.0221479, 0.0222406, 0.0223078",\
            "0.0308813, 0.0308156, 0.030876, 0.0309767, 0.0310658" \
          );
        }
      }
    }
  }
}
