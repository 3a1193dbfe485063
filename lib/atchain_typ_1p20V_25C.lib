/* written by make liberty, with the constraints of lib/ each confirmed by its check deck */
library (atchain_typ_1p20V_25C) {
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
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 214.084;
    leakage_power () {
      value : 195.925;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 198.362;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 239.886;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 170.261;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 261.594;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 200.507;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 204.457;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 203.672;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 261.241;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 204.407;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 203.622;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 225.071;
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
      capacitance : 0.00666333;
      rise_capacitance : 0.00657749;
      fall_capacitance : 0.00666333;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.08, 0.501, 4.18" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.109, 0.501, 4.18" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.00116055, -0.00109838, -0.00111713, -0.000919686, -0.000332911, 0.00109345, 0.00430137" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00927842, 0.00923575, 0.00937973, 0.00962774, 0.0102207, 0.0116071, 0.0147213" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00729525;
      rise_capacitance : 0.00729525;
      fall_capacitance : 0.00718706;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.084, 0.158, 0.482", \
            "0.208, 0.294, 0.632", \
            "0.749, 0.889, 1.889" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.034, 0.015, 0.061", \
            "0.15, 0.123, 0.201", \
            "0.523, 0.441, 0.616" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.027, -0.067, 0.146", \
            "-0.045, -0.147, -0.266", \
            "0.074, -0.127, -0.755" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.004, 0.018, -0.013", \
            "0.021, -0.05, -0.145", \
            "0.585, 0.384, 0.527" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.000175292, -0.000396966, -0.000311497, 8.54737e-05, 0.000965011, 0.00293047, 0.00697041" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0100055, 0.00962765, 0.00972336, 0.00999903, 0.0106633, 0.0123229, 0.0160891" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00370837;
      rise_capacitance : 0.00370837;
      fall_capacitance : 0.00362885;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.048, 0.051, 0.299", \
            "0.139, 0.126, 0.37", \
            "0.776, 0.634, 1.141" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.011, 0.04, 0.123", \
            "-0.075, -0.019, 0.063", \
            "-0.214, -0.138, -0.02" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.094, 0.501, 4.18" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.00236624, -0.00237356, -0.00237402, -0.00237389, -0.00237381, -0.00237384, -0.00237382" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00236784, 0.00237315, 0.00237618, 0.00237777, 0.00237839, 0.00237918, 0.0023785" \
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
            "0.0744221, 0.156304, 0.20221, 0.274203, 0.393285, 0.591504, 0.921776", \
            "0.107418, 0.188813, 0.234779, 0.306428, 0.42556, 0.623811, 0.954103", \
            "0.135024, 0.217848, 0.263835, 0.335789, 0.454954, 0.653258, 0.9836", \
            "0.17332, 0.261971, 0.308592, 0.381239, 0.500351, 0.698615, 1.02893", \
            "0.219692, 0.320444, 0.367893, 0.441373, 0.561376, 0.759527, 1.08972", \
            "0.267061, 0.39134, 0.442088, 0.515824, 0.634992, 0.833624, 1.16478", \
            "0.298799, 0.456949, 0.518019, 0.595275, 0.713917, 0.911135, 1.24113" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0277718, 0.115517, 0.174646, 0.274567, 0.444296, 0.731124, 1.21054", \
            "0.0279855, 0.115612, 0.174706, 0.274653, 0.444398, 0.731151, 1.21052", \
            "0.0305785, 0.116082, 0.174782, 0.274596, 0.444367, 0.731104, 1.21048", \
            "0.0383927, 0.12022, 0.177407, 0.275941, 0.444603, 0.731153, 1.21053", \
            "0.0500205, 0.128634, 0.183122, 0.280285, 0.447398, 0.732546, 1.21057", \
            "0.0663239, 0.149849, 0.197239, 0.287381, 0.450543, 0.734967, 1.21324", \
            "0.0903918, 0.192216, 0.231488, 0.307638, 0.457984, 0.736465, 1.21494" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0957787, 0.176652, 0.215756, 0.273243, 0.36866, 0.526636, 0.789581", \
            "0.131484, 0.21244, 0.251574, 0.310585, 0.406065, 0.564069, 0.827033", \
            "0.157231, 0.237887, 0.277035, 0.337192, 0.432642, 0.590653, 0.853631", \
            "0.192956, 0.271679, 0.310145, 0.370117, 0.465571, 0.623596, 0.886622", \
            "0.235398, 0.315028, 0.353659, 0.412986, 0.507157, 0.664186, 0.927232", \
            "0.281703, 0.362297, 0.401103, 0.460662, 0.555459, 0.712368, 0.973522", \
            "0.319782, 0.403275, 0.442239, 0.501812, 0.596916, 0.754385, 1.0165" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0302992, 0.100605, 0.141628, 0.212714, 0.336027, 0.547387, 0.903009", \
            "0.0301795, 0.100653, 0.141658, 0.212621, 0.335863, 0.547452, 0.903067", \
            "0.0294507, 0.100591, 0.141628, 0.212707, 0.33584, 0.547439, 0.903062", \
            "0.0302239, 0.0984334, 0.139985, 0.211631, 0.335783, 0.547398, 0.90305", \
            "0.0305436, 0.0993139, 0.139855, 0.209992, 0.332872, 0.545141, 0.902231", \
            "0.0325887, 0.100024, 0.14059, 0.211374, 0.333617, 0.54371, 0.899225", \
            "0.0365621, 0.101909, 0.14174, 0.212234, 0.334739, 0.545362, 0.899844" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          values ( \
            "0.0830551, 0.154195, 0.189867, 0.245837, 0.340526, 0.498362, 0.761241", \
            "0.118851, 0.189709, 0.225397, 0.282147, 0.376812, 0.534654, 0.797564", \
            "0.151893, 0.223029, 0.258719, 0.315623, 0.410356, 0.568232, 0.831143", \
            "0.203509, 0.280368, 0.316032, 0.373092, 0.467733, 0.6256, 0.888531", \
            "0.272523, 0.361767, 0.398132, 0.455419, 0.549972, 0.707684, 0.97048", \
            "0.358042, 0.465365, 0.502821, 0.560131, 0.654372, 0.812042, 1.07477", \
            "0.456617, 0.584268, 0.623028, 0.680473, 0.774394, 0.931726, 1.19419" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0265682, 0.0889431, 0.13047, 0.204305, 0.330363, 0.543747, 0.899775", \
            "0.0260749, 0.0887903, 0.130369, 0.204, 0.330401, 0.543656, 0.899739", \
            "0.0279271, 0.0889955, 0.13041, 0.204256, 0.33034, 0.543746, 0.899776", \
            "0.0350255, 0.09158, 0.131386, 0.204048, 0.330452, 0.543686, 0.899767", \
            "0.0476035, 0.0996356, 0.135845, 0.20664, 0.331207, 0.543852, 0.89975", \
            "0.0666339, 0.112341, 0.143125, 0.210697, 0.332915, 0.54466, 0.900375", \
            "0.0948317, 0.128932, 0.152926, 0.216153, 0.335435, 0.546146, 0.901519" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.00862949, 0.00900653, 0.00905655, 0.0091864, 0.00921463, 0.00923516, 0.00924622", \
            "0.00880937, 0.00913046, 0.00919896, 0.00947617, 0.00951623, 0.00954353, 0.00955747", \
            "0.00865569, 0.00891047, 0.00898101, 0.00886354, 0.00891195, 0.00894831, 0.00896789", \
            "0.00904765, 0.0091251, 0.0091972, 0.00924605, 0.00930913, 0.00935865, 0.00938879", \
            "0.00998442, 0.0098667, 0.00990977, 0.0099813, 0.0100457, 0.0101049, 0.0101453", \
            "0.0123481, 0.0118772, 0.0118738, 0.0119058, 0.0119494, 0.0119899, 0.012036", \
            "0.0176156, 0.0165059, 0.0164165, 0.0163832, 0.016372, 0.0163899, 0.0164213" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.00924082, 0.00949749, 0.00955754, 0.00938965, 0.00941772, 0.00944211, 0.00945691", \
            "0.00959896, 0.00983664, 0.00989547, 0.00975056, 0.00978134, 0.00979701, 0.00981865", \
            "0.00972911, 0.00996156, 0.0100217, 0.0100789, 0.0101138, 0.0102354, 0.0102627", \
            "0.0102016, 0.0104064, 0.0104677, 0.0105662, 0.0106046, 0.0106368, 0.0106686", \
            "0.0111033, 0.0113068, 0.0113687, 0.0113925, 0.0114319, 0.0114653, 0.0114975", \
            "0.0131603, 0.0132928, 0.0133528, 0.0134779, 0.0135191, 0.0135554, 0.013585", \
            "0.0174875, 0.0175275, 0.0175834, 0.0176952, 0.0177378, 0.0177762, 0.0178044" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.0126342, 0.0129055, 0.0129535, 0.0129795, 0.0129986, 0.0130416, 0.0130499", \
            "0.012605, 0.0128618, 0.0129205, 0.0129417, 0.0129699, 0.0130072, 0.0130212", \
            "0.0125196, 0.0127624, 0.012829, 0.0128597, 0.0128975, 0.0129326, 0.0129529", \
            "0.0126537, 0.012761, 0.012827, 0.0130205, 0.0130751, 0.013059, 0.0130899", \
            "0.013069, 0.0129324, 0.0129751, 0.013032, 0.0130828, 0.0132105, 0.0132489", \
            "0.0142159, 0.0136816, 0.013674, 0.0137376, 0.0137716, 0.0138127, 0.0138564", \
            "0.0166378, 0.0154662, 0.0153669, 0.0153416, 0.0153245, 0.0153239, 0.0153537" \
          );
        }
      }
    }
  }
}
