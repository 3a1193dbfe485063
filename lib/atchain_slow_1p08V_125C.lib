/* written by make liberty, with the constraints of lib/ each confirmed by its check deck */
library (atchain_slow_1p08V_125C) {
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
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3, 2.5074");
    index_2 ("0.0186, 0.3, 2.5074");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.3, 2.5074");
  }
  cell (at_dffr_1) {
    area : 34.4736;
    cell_leakage_power : 1216.52;
    leakage_power () {
      value : 912.709;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1026.59;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1347.32;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 843.744;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1680.09;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1370.24;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 1055.2;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1150.01;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1672.08;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1011.66;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1106.47;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1422.17;
      when : "CLK&D&RESET_B&Q";
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00652878;
      rise_capacitance : 0.00649552;
      fall_capacitance : 0.00652878;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.127, 0.501, 4.18" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.174, 0.501, 4.18" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.00079338, -0.000957801, -0.000910469, -0.00088836, -0.000706236, -0.000201376, 0.00100502" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00756848, 0.00742002, 0.00743989, 0.00752052, 0.00770277, 0.00817267, 0.00928517" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00718708;
      rise_capacitance : 0.00718708;
      fall_capacitance : 0.0071823;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.137, 0.213, 0.619", \
            "0.264, 0.341, 0.749", \
            "0.957, 1.06, 2.028" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.055, 0.026, 0.037", \
            "0.186, 0.14, 0.177", \
            "0.721, 0.627, 0.761" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.037, -0.089, -0.03", \
            "-0.073, -0.154, -0.257", \
            "0.068, -0.081, -0.784" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.004, 0.031, 0.045", \
            "0.016, -0.054, -0.097", \
            "0.693, 0.368, 0.161" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-1.21912e-05, -0.000195566, -0.000212198, -0.000113905, 0.000220088, 0.000989632, 0.00266138" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00808343, 0.0078719, 0.00783352, 0.00787528, 0.00807505, 0.00862662, 0.00998226" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0035616;
      rise_capacitance : 0.0035616;
      fall_capacitance : 0.00349374;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.08, 0.074, 0.282", \
            "0.183, 0.164, 0.355", \
            "0.901, 0.672, 0.989" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.015, 0.064, 0.219", \
            "-0.1, -0.025, 0.14", \
            "-0.327, -0.239, -0.022" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.147, 0.501, 4.18" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.00185961, -0.00186171, -0.001861, -0.00186086, -0.00186095, -0.00186124, -0.00186171" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00186867, 0.00186342, 0.00186532, 0.00186599, 0.00186606, 0.00186623, 0.00186516" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          values ( \
            "0.121017, 0.249617, 0.321875, 0.434252, 0.620943, 0.931618, 1.44923", \
            "0.15307, 0.28184, 0.3542, 0.466941, 0.653703, 0.964405, 1.48204", \
            "0.186746, 0.315167, 0.387543, 0.500549, 0.687359, 0.998071, 1.51572", \
            "0.243686, 0.375024, 0.447353, 0.560668, 0.747514, 1.05829, 1.57598", \
            "0.320539, 0.464046, 0.537881, 0.651844, 0.838498, 1.14917, 1.66681", \
            "0.412093, 0.582984, 0.658691, 0.77348, 0.961393, 1.27272, 1.78999", \
            "0.504555, 0.725235, 0.810235, 0.92701, 1.11349, 1.42412, 1.94296" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0428878, 0.18021, 0.271543, 0.425361, 0.68759, 1.13085, 1.87184", \
            "0.042906, 0.180422, 0.271727, 0.425405, 0.687629, 1.13085, 1.87185", \
            "0.0432725, 0.180382, 0.271682, 0.425328, 0.687544, 1.13083, 1.87182", \
            "0.05056, 0.181441, 0.271974, 0.425431, 0.687587, 1.13085, 1.87185", \
            "0.0655631, 0.189995, 0.277644, 0.428516, 0.688346, 1.13088, 1.87186", \
            "0.0891031, 0.20918, 0.290051, 0.436623, 0.693883, 1.13427, 1.873", \
            "0.122467, 0.257838, 0.324938, 0.454805, 0.700471, 1.13857, 1.87751" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.151611, 0.281168, 0.345189, 0.442301, 0.601354, 0.865841, 1.29975", \
            "0.190028, 0.319842, 0.383897, 0.480054, 0.639209, 0.903599, 1.33848", \
            "0.224046, 0.353891, 0.417976, 0.516417, 0.675643, 0.939996, 1.37566", \
            "0.275462, 0.404014, 0.468124, 0.566742, 0.726045, 0.990341, 1.4272", \
            "0.344963, 0.471918, 0.534747, 0.63241, 0.791639, 1.05591, 1.49427", \
            "0.428681, 0.556857, 0.620263, 0.717687, 0.87533, 1.13708, 1.57652", \
            "0.518943, 0.649537, 0.713197, 0.810981, 0.969486, 1.23228, 1.66978" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0477851, 0.162475, 0.231079, 0.349043, 0.555195, 0.907105, 1.49732", \
            "0.0476763, 0.162707, 0.231235, 0.349151, 0.555268, 0.907092, 1.49729", \
            "0.0475835, 0.162748, 0.231286, 0.349138, 0.555153, 0.907085, 1.49733", \
            "0.0456474, 0.162521, 0.231207, 0.34917, 0.555173, 0.907076, 1.49732", \
            "0.0467287, 0.159318, 0.227897, 0.346709, 0.55411, 0.906939, 1.4973", \
            "0.0480753, 0.16094, 0.228736, 0.345336, 0.549882, 0.902728, 1.49484", \
            "0.0527494, 0.162528, 0.230146, 0.347299, 0.552216, 0.902062, 1.4907" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          values ( \
            "0.128876, 0.243962, 0.303103, 0.396864, 0.555268, 0.819371, 1.25679", \
            "0.166142, 0.281028, 0.340191, 0.43434, 0.59278, 0.856911, 1.29463", \
            "0.202527, 0.317182, 0.376363, 0.471367, 0.629849, 0.893974, 1.33196", \
            "0.271234, 0.386711, 0.445883, 0.541054, 0.699585, 0.963749, 1.40214", \
            "0.37396, 0.502562, 0.561816, 0.657064, 0.815429, 1.07956, 1.51841", \
            "0.510065, 0.664417, 0.724873, 0.820097, 0.978179, 1.24205, 1.68112", \
            "0.676371, 0.869302, 0.93187, 1.02711, 1.18454, 1.44817, 1.88742" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0404686, 0.145374, 0.214952, 0.337077, 0.547518, 0.901625, 1.49225", \
            "0.0400705, 0.145306, 0.214912, 0.337038, 0.547442, 0.901637, 1.49229", \
            "0.0403315, 0.145186, 0.214826, 0.336876, 0.547521, 0.901652, 1.49228", \
            "0.0443744, 0.145442, 0.214836, 0.336849, 0.547514, 0.901652, 1.49229", \
            "0.0593305, 0.15187, 0.21754, 0.337748, 0.547638, 0.901642, 1.49227", \
            "0.0848027, 0.168483, 0.226553, 0.34197, 0.54911, 0.902191, 1.49242", \
            "0.123989, 0.196386, 0.241936, 0.349207, 0.552286, 0.903824, 1.49367" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.00715716, 0.00744809, 0.00748358, 0.00735571, 0.00736684, 0.00738161, 0.0073785", \
            "0.0071222, 0.00739185, 0.00743835, 0.00751201, 0.00753174, 0.00755023, 0.00754855", \
            "0.00711641, 0.00735033, 0.0074037, 0.00757003, 0.00759813, 0.00762185, 0.00762248", \
            "0.00710907, 0.00727258, 0.00732762, 0.00731697, 0.00735559, 0.0073869, 0.00739493", \
            "0.00736571, 0.00743665, 0.00748691, 0.00755398, 0.00760176, 0.00764382, 0.00766171", \
            "0.00815049, 0.00807497, 0.00810685, 0.00815932, 0.00820303, 0.00825054, 0.0082794", \
            "0.01011, 0.00976318, 0.00975964, 0.00978242, 0.00981457, 0.00985291, 0.00988651" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00747176, 0.00768511, 0.00772679, 0.00766687, 0.00770014, 0.00771103, 0.00780608", \
            "0.00751534, 0.00773166, 0.00777138, 0.00762038, 0.00766265, 0.00768665, 0.00789909", \
            "0.00769912, 0.00790974, 0.00795004, 0.00799212, 0.00804, 0.00803508, 0.00833817", \
            "0.00787113, 0.00807862, 0.00812169, 0.00813913, 0.00819002, 0.00818688, 0.00860245", \
            "0.00826217, 0.00845247, 0.00849613, 0.00853681, 0.00857842, 0.00858626, 0.00906628", \
            "0.00906859, 0.00923246, 0.0092762, 0.00932202, 0.00935225, 0.00937509, 0.00975628", \
            "0.010796, 0.0109181, 0.0109617, 0.0109907, 0.0110189, 0.0110479, 0.011199" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.0101546, 0.0103829, 0.0104199, 0.0104511, 0.010468, 0.0105136, 0.0105522", \
            "0.0101147, 0.0103607, 0.0104019, 0.0103968, 0.0104174, 0.0104532, 0.010543", \
            "0.0100706, 0.0102936, 0.0103412, 0.0103957, 0.0104224, 0.010462, 0.0105956", \
            "0.0100033, 0.0101891, 0.0102426, 0.0103018, 0.0103399, 0.0103823, 0.010585", \
            "0.0100707, 0.0101475, 0.0101972, 0.0102852, 0.0103313, 0.0103883, 0.0106824", \
            "0.0103896, 0.0102943, 0.0103247, 0.0103839, 0.0104309, 0.0104786, 0.0108675", \
            "0.0112667, 0.0108611, 0.010849, 0.0108677, 0.0108971, 0.0109407, 0.0113897" \
          );
        }
      }
    }
  }
}
