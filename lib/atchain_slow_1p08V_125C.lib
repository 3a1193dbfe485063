/* written by make characterise */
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
  cell (at_dffr_1) {
    area : 41.7312;
    cell_leakage_power : 1355;
    leakage_power () {
      value : 1167.45;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1447.6;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1393.46;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1027.52;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1767.84;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1352.94;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 1231.11;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1511.27;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1464.86;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1187.47;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1467.62;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1240.83;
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
      capacitance : 0.00204514;
      rise_capacitance : 0.0020367;
      fall_capacitance : 0.00204514;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.301");
        }
        fall_constraint (scalar) {
          values ("0.283");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.0102557, 0.0101035, 0.00999529, 0.00984689, 0.00981094, 0.00997342, 0.0106067" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0106899, 0.0106124, 0.0105321, 0.0104116, 0.0103668, 0.0105308, 0.0111378" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00615007;
      rise_capacitance : 0.00615007;
      fall_capacitance : 0.00612423;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.043, -0.164, -0.616", \
            "0.078, -0.049, -0.502", \
            "0.651, 0.528, 0.087" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.05, -0.032, -0.243", \
            "0.188, 0.089, -0.117", \
            "0.905, 0.81, 0.614" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.109, 0.237, 0.704", \
            "0.088, 0.199, 0.605", \
            "0.477, 0.534, 0.732" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.008, 0.07, 0.281", \
            "-0.099, -0.033, 0.169", \
            "-0.374, -0.281, -0.244" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.000585974, 0.000414613, 0.000369361, 0.000355612, 0.000435202, 0.000694179, 0.00134253" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00744644, 0.00729629, 0.00726265, 0.00724937, 0.00731895, 0.00753444, 0.00809058" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00316526;
      rise_capacitance : 0.00316526;
      fall_capacitance : 0.00314709;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.124, -0.25, -0.752", \
            "-0.02, -0.147, -0.646", \
            "0.598, 0.469, -0.052" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.165, 0.293, 0.792", \
            "0.068, 0.195, 0.691", \
            "-0.356, -0.228, 0.261" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.291");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.000156235, 3.04834e-05, 5.14386e-05, 5.96874e-05, 0.000167331, 0.00046142, 0.00116149" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0038735, 0.00383196, 0.00382177, 0.00386188, 0.00396464, 0.00424742, 0.00491943" \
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
            "0.363598, 0.512399, 0.59111, 0.711722, 0.901974, 1.21348, 1.73145", \
            "0.400532, 0.549278, 0.62801, 0.748619, 0.93887, 1.25038, 1.76835", \
            "0.436492, 0.585283, 0.664017, 0.784625, 0.974876, 1.28638, 1.80435", \
            "0.505189, 0.654001, 0.732729, 0.853335, 1.04358, 1.35509, 1.87305", \
            "0.618638, 0.767443, 0.846166, 0.966771, 1.15702, 1.46852, 1.9865", \
            "0.785146, 0.933941, 1.01265, 1.13323, 1.32348, 1.63499, 2.15296", \
            "1.0148, 1.16335, 1.24201, 1.36263, 1.55289, 1.86441, 2.38238" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0571284, 0.200919, 0.293758, 0.444551, 0.70105, 1.13734, 1.87568", \
            "0.0570669, 0.200994, 0.293795, 0.444547, 0.701037, 1.13735, 1.87568", \
            "0.0573263, 0.200918, 0.293782, 0.444568, 0.701048, 1.13734, 1.87568", \
            "0.0570703, 0.200929, 0.293787, 0.444566, 0.701056, 1.13734, 1.87568", \
            "0.0570569, 0.200994, 0.29381, 0.444569, 0.701052, 1.13736, 1.87568", \
            "0.0573309, 0.200884, 0.293799, 0.444581, 0.701076, 1.13736, 1.87568", \
            "0.0575302, 0.200831, 0.293805, 0.444642, 0.701162, 1.13738, 1.87567" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.314294, 0.483913, 0.558543, 0.663288, 0.826211, 1.09158, 1.53192", \
            "0.351673, 0.521199, 0.595807, 0.700553, 0.863477, 1.12884, 1.56919", \
            "0.388052, 0.55765, 0.632262, 0.736999, 0.899919, 1.16529, 1.60563", \
            "0.456674, 0.626224, 0.700853, 0.805593, 0.968516, 1.23389, 1.67424", \
            "0.569999, 0.739309, 0.813885, 0.918629, 1.08157, 1.34696, 1.78731", \
            "0.738636, 0.908223, 0.982755, 1.08751, 1.2505, 1.51591, 1.95628", \
            "0.975761, 1.14868, 1.22322, 1.32799, 1.49098, 1.7564, 2.19679" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0681936, 0.202292, 0.267156, 0.375349, 0.572082, 0.917464, 1.5048", \
            "0.0683595, 0.202349, 0.267186, 0.375359, 0.572077, 0.917475, 1.50479", \
            "0.0683094, 0.202339, 0.267155, 0.375338, 0.57208, 0.917469, 1.5048", \
            "0.0682753, 0.202362, 0.267153, 0.37535, 0.572073, 0.917463, 1.5048", \
            "0.068492, 0.202341, 0.267122, 0.375299, 0.572058, 0.917468, 1.5048", \
            "0.0707561, 0.20265, 0.267225, 0.375338, 0.57211, 0.917506, 1.50481", \
            "0.0783121, 0.204688, 0.268255, 0.37575, 0.572286, 0.917576, 1.50485" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          values ( \
            "0.450799, 0.593535, 0.660504, 0.761436, 0.922942, 1.18821, 1.62865", \
            "0.487185, 0.629947, 0.696907, 0.797835, 0.959339, 1.22462, 1.66506", \
            "0.522435, 0.665192, 0.732155, 0.833084, 0.994588, 1.25986, 1.70031", \
            "0.584006, 0.726807, 0.793763, 0.894691, 1.05619, 1.32147, 1.76193", \
            "0.674115, 0.81689, 0.883846, 0.984775, 1.14628, 1.41156, 1.85203", \
            "0.827835, 0.97362, 1.03755, 1.13552, 1.29507, 1.55946, 1.99946", \
            "1.14189, 1.30296, 1.3679, 1.46635, 1.62598, 1.89033, 2.33031" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0662941, 0.173767, 0.243093, 0.361157, 0.565999, 0.915788, 1.50484", \
            "0.0661871, 0.173795, 0.243093, 0.361173, 0.566015, 0.915782, 1.50485", \
            "0.0662123, 0.173806, 0.243124, 0.361173, 0.565987, 0.915783, 1.50484", \
            "0.0662216, 0.173782, 0.243097, 0.361168, 0.566001, 0.915777, 1.50485", \
            "0.0662367, 0.173793, 0.243103, 0.361174, 0.566003, 0.915777, 1.50485", \
            "0.0876975, 0.170172, 0.235088, 0.351833, 0.557743, 0.909268, 1.49937", \
            "0.117987, 0.180962, 0.241897, 0.355898, 0.559937, 0.910356, 1.49985" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.019216, 0.0193012, 0.0193462, 0.0193931, 0.0194363, 0.0194709, 0.0193208", \
            "0.0190512, 0.0191377, 0.0191824, 0.019229, 0.0192721, 0.0193066, 0.0191479", \
            "0.0189319, 0.0190198, 0.0190644, 0.0191103, 0.0191532, 0.0191877, 0.0190193", \
            "0.0187907, 0.018891, 0.0189358, 0.0189806, 0.0190234, 0.0190569, 0.0188711", \
            "0.0188716, 0.0189711, 0.0190137, 0.0190569, 0.0190986, 0.0191321, 0.0189129", \
            "0.0191875, 0.0192802, 0.0193199, 0.019363, 0.0194036, 0.0194371, 0.0191573", \
            "0.0200397, 0.0201259, 0.0201648, 0.0202053, 0.0202446, 0.020277, 0.0198914" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0184768, 0.0186209, 0.0186685, 0.0187043, 0.0187284, 0.0187436, 0.0187544", \
            "0.0183445, 0.0184813, 0.0185293, 0.0185654, 0.0185898, 0.0186054, 0.0186173", \
            "0.0182056, 0.0183483, 0.0183974, 0.0184345, 0.0184597, 0.0184757, 0.0184891", \
            "0.0180349, 0.0181643, 0.0182118, 0.0182486, 0.0182741, 0.0182904, 0.0183066", \
            "0.0179538, 0.0180698, 0.0181185, 0.0181587, 0.0181881, 0.0182076, 0.0182334", \
            "0.0180955, 0.0181631, 0.0182121, 0.0182567, 0.0182919, 0.0183169, 0.0183738", \
            "0.0197854, 0.0197565, 0.0197928, 0.0198316, 0.0198661, 0.0198927, 0.0201512" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.0130398, 0.0131336, 0.0131873, 0.0132294, 0.013258, 0.0132753, 0.0132994", \
            "0.0129747, 0.0130687, 0.0131217, 0.0131634, 0.0131916, 0.0132088, 0.0132379", \
            "0.01292, 0.0130151, 0.0130679, 0.0131095, 0.0131377, 0.013155, 0.013189", \
            "0.0128608, 0.0129561, 0.0130094, 0.0130514, 0.0130798, 0.0130972, 0.0131423", \
            "0.0128813, 0.0129734, 0.0130262, 0.0130683, 0.0130968, 0.0131143, 0.0131853", \
            "0.0211565, 0.0209144, 0.0209139, 0.0209337, 0.0209682, 0.0210066, 0.0211748", \
            "0.022599, 0.0220946, 0.0220423, 0.0220184, 0.0220217, 0.0220455, 0.0226657" \
          );
        }
      }
    }
  }
}
