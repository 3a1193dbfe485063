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
    area : 43.5456;
    cell_leakage_power : 1402.69;
    leakage_power () {
      value : 1102.57;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1448.15;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1481.48;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1014.63;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2153.36;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1608.07;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 1078.92;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1424.5;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1610.32;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1048.71;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1394.29;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1467.24;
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
      capacitance : 0.00449422;
      rise_capacitance : 0.00447516;
      fall_capacitance : 0.00449422;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.195, 0.501, 4.18" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.436, 0.501, 4.18" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.00296062, 0.00285127, 0.00278496, 0.00278063, 0.00285695, 0.00320235, 0.00411715" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0110865, 0.010941, 0.0109271, 0.0109379, 0.0110401, 0.0113723, 0.0122081" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00692225;
      rise_capacitance : 0.00692225;
      fall_capacitance : 0.00690418;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.191, 0.085, 0.156", \
            "0.307, 0.203, 0.271", \
            "1.078, 0.958, 1.115" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.075, 0.028, 0.024", \
            "0.199, 0.137, 0.135", \
            "0.793, 0.73, 0.847" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.036, 0.147, 0.425", \
            "0.011, 0.098, 0.357", \
            "0.231, 0.257, 0.348" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.004, 0.061, 0.133", \
            "0.082, 0.106, 0.186", \
            "0.862, 0.698, 0.888" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.000135638, -0.000221956, -0.000202956, -5.60754e-05, 0.000343743, 0.00124777, 0.00320811" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00913034, 0.00899897, 0.00894674, 0.00901419, 0.0093315, 0.0100929, 0.0118495" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00304258;
      rise_capacitance : 0.00304258;
      fall_capacitance : 0.00302633;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.11, 0, 0.024", \
            "0.231, 0.124, 0.142", \
            "1.05, 0.887, 1.01" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.06, 0.181, 0.476", \
            "-0.059, 0.075, 0.374", \
            "-0.507, -0.365, -0.005" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.317, 0.534, 4.18" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.000119653, -0.000202347, -0.000177885, -0.000161755, -4.97085e-05, 0.000253489, 0.000968238" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00404686, 0.00397058, 0.00397628, 0.00402124, 0.00412621, 0.00440895, 0.00507924" \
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
            "0.173212, 0.322635, 0.401528, 0.521886, 0.712708, 1.0241, 1.54194", \
            "0.202494, 0.351747, 0.430705, 0.551055, 0.741958, 1.05336, 1.57119", \
            "0.234426, 0.383077, 0.462045, 0.583342, 0.774288, 1.08576, 1.6036", \
            "0.298908, 0.446349, 0.525224, 0.646553, 0.837548, 1.14905, 1.66691", \
            "0.397877, 0.556272, 0.635826, 0.757336, 0.948013, 1.25944, 1.7773", \
            "0.525926, 0.712267, 0.795523, 0.919541, 1.11216, 1.42344, 1.94097", \
            "0.678126, 0.917923, 1.01306, 1.14168, 1.33401, 1.6465, 2.16667" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0580741, 0.200814, 0.294721, 0.446523, 0.702806, 1.13809, 1.87556", \
            "0.0580994, 0.200745, 0.294779, 0.446631, 0.702877, 1.13816, 1.87557", \
            "0.0572396, 0.200619, 0.294674, 0.446759, 0.703025, 1.13821, 1.8756", \
            "0.0586265, 0.200446, 0.294453, 0.446465, 0.702793, 1.13813, 1.87558", \
            "0.0737848, 0.207365, 0.298411, 0.447824, 0.70279, 1.1379, 1.87556", \
            "0.098437, 0.229892, 0.315186, 0.46007, 0.709829, 1.14117, 1.87592", \
            "0.133309, 0.285762, 0.358396, 0.485778, 0.722873, 1.14971, 1.88291" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.165238, 0.295002, 0.359542, 0.45724, 0.616194, 0.880784, 1.31418", \
            "0.203931, 0.333749, 0.398239, 0.49463, 0.653737, 0.918246, 1.35276", \
            "0.240178, 0.370267, 0.434788, 0.532597, 0.691787, 0.956222, 1.39164", \
            "0.300806, 0.431013, 0.49564, 0.594214, 0.753453, 1.01781, 1.45455", \
            "0.388192, 0.516387, 0.580035, 0.678233, 0.837485, 1.1018, 1.54013", \
            "0.497626, 0.628518, 0.692471, 0.789685, 0.94712, 1.20955, 1.64913", \
            "0.618172, 0.754218, 0.818521, 0.915976, 1.07429, 1.33699, 1.77442" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0461269, 0.163425, 0.231561, 0.348599, 0.554357, 0.906315, 1.49657", \
            "0.0462096, 0.163534, 0.231608, 0.348646, 0.554311, 0.90627, 1.4966", \
            "0.046588, 0.163726, 0.231841, 0.34874, 0.554342, 0.90632, 1.4966", \
            "0.0458851, 0.164004, 0.232114, 0.348972, 0.554443, 0.90631, 1.49657", \
            "0.0468591, 0.161361, 0.229748, 0.347372, 0.554101, 0.906295, 1.4966", \
            "0.050345, 0.163129, 0.229897, 0.345213, 0.549572, 0.902654, 1.49491", \
            "0.0580923, 0.166139, 0.232001, 0.347294, 0.551285, 0.901127, 1.49039" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          values ( \
            "0.580936, 0.751625, 0.826408, 0.934267, 1.10065, 1.36842, 1.80791", \
            "0.617391, 0.788075, 0.862865, 0.971982, 1.13838, 1.40614, 1.84585", \
            "0.652678, 0.823347, 0.898139, 1.00682, 1.1732, 1.44095, 1.88084", \
            "0.713938, 0.884584, 0.95938, 1.06897, 1.23536, 1.50311, 1.94329", \
            "0.803309, 0.97392, 1.04871, 1.1579, 1.32429, 1.59202, 2.03258", \
            "0.927911, 1.09846, 1.17324, 1.28214, 1.44856, 1.71626, 2.15719", \
            "1.23311, 1.41748, 1.48195, 1.57848, 1.73661, 2.00045, 2.44008" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0885196, 0.204182, 0.272611, 0.387692, 0.5862, 0.929445, 1.51429", \
            "0.0886337, 0.204155, 0.272619, 0.387662, 0.586223, 0.929466, 1.5143", \
            "0.0886691, 0.204149, 0.272618, 0.387721, 0.586212, 0.929465, 1.5143", \
            "0.0886891, 0.20417, 0.272645, 0.387679, 0.586167, 0.929445, 1.51428", \
            "0.0886891, 0.204171, 0.272644, 0.387749, 0.586239, 0.92947, 1.5143", \
            "0.0886734, 0.204129, 0.272582, 0.387736, 0.586264, 0.929482, 1.51429", \
            "0.116383, 0.194158, 0.24344, 0.351405, 0.553621, 0.905006, 1.49527" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0137612, 0.0140039, 0.0140485, 0.0140552, 0.014065, 0.0140887, 0.0140823", \
            "0.0135729, 0.0138076, 0.0138586, 0.0138411, 0.0138562, 0.0138791, 0.0138711", \
            "0.0134109, 0.0136208, 0.0136763, 0.0137092, 0.0137328, 0.0137592, 0.0137523", \
            "0.0132416, 0.0133859, 0.0134413, 0.0135593, 0.0135955, 0.013632, 0.0136304", \
            "0.0132692, 0.0133055, 0.0133514, 0.013409, 0.0134536, 0.0134966, 0.0135048", \
            "0.0138479, 0.0137187, 0.0137429, 0.0137888, 0.0138319, 0.0138798, 0.0138967", \
            "0.0155355, 0.0151099, 0.0150924, 0.0151041, 0.015126, 0.0151581, 0.0151783" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0139241, 0.014079, 0.0141201, 0.0142349, 0.0142844, 0.0143207, 0.0144432", \
            "0.0141548, 0.0143043, 0.0143324, 0.0142174, 0.0142823, 0.014298, 0.014553", \
            "0.0142728, 0.0144217, 0.0144442, 0.0143305, 0.0143987, 0.0144322, 0.014789", \
            "0.0144882, 0.0146367, 0.0146585, 0.0146617, 0.0147262, 0.0147502, 0.0152384", \
            "0.0148151, 0.0149385, 0.0149607, 0.01497, 0.0150179, 0.0150499, 0.0156221", \
            "0.0154308, 0.0155274, 0.0155508, 0.015564, 0.0155941, 0.0156377, 0.0161092", \
            "0.0167665, 0.016806, 0.016827, 0.0168147, 0.0168394, 0.0168858, 0.0170872" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.0149308, 0.014848, 0.0148959, 0.0149467, 0.0149858, 0.0150369, 0.015245", \
            "0.0148328, 0.0147767, 0.0148245, 0.0148823, 0.0149214, 0.0149628, 0.0152066", \
            "0.0147771, 0.0147252, 0.0147731, 0.0148077, 0.0148471, 0.0148825, 0.0151565", \
            "0.014727, 0.0146796, 0.0147279, 0.0147437, 0.0147848, 0.0148283, 0.0151506", \
            "0.0147559, 0.0147097, 0.0147575, 0.0148211, 0.0148617, 0.0149133, 0.0152973", \
            "0.0149565, 0.0149142, 0.014962, 0.0150193, 0.0150603, 0.0151055, 0.0155503", \
            "0.0243419, 0.0238964, 0.0238566, 0.023861, 0.023877, 0.0239104, 0.0244093" \
          );
        }
      }
    }
  }
}
