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
      capacitance : 0.00438886;
      rise_capacitance : 0.00438103;
      fall_capacitance : 0.00438886;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.245");
        }
        fall_constraint (scalar) {
          values ("0.44");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.00303626, 0.00287751, 0.00280783, 0.00279734, 0.00285898, 0.00320285, 0.0041141" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0110321, 0.0109337, 0.0109236, 0.0109294, 0.0110337, 0.0113666, 0.0122094" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00686316;
      rise_capacitance : 0.00686316;
      fall_capacitance : 0.00683947;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.191, 0.085, 0.156", \
            "0.307, 0.203, 0.271", \
            "1.074, 0.958, 1.115" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.073, 0.028, 0.025", \
            "0.199, 0.137, 0.135", \
            "0.797, 0.73, 0.847" \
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
            "0.25, 0.26, 0.348" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.004, 0.061, 0.133", \
            "0.082, 0.106, 0.186", \
            "0.856, 0.695, 0.888" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-8.92475e-05, -0.000215905, -0.00019483, -5.53905e-05, 0.000338147, 0.00123814, 0.00320816" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00905442, 0.00897544, 0.00895942, 0.0090169, 0.00933376, 0.010093, 0.0118496" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00297438;
      rise_capacitance : 0.00297438;
      fall_capacitance : 0.00295611;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.11, 0, 0.024", \
            "0.231, 0.124, 0.142", \
            "1.047, 0.885, 1.01" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.06, 0.18, 0.476", \
            "-0.058, 0.075, 0.374", \
            "-0.507, -0.365, -0.005" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.367");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-3.9966e-05, -0.00016701, -0.000143811, -0.000136425, -2.80783e-05, 0.000266641, 0.000968167" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0040292, 0.0039873, 0.00397785, 0.00401809, 0.00412152, 0.00440538, 0.00507918" \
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
            "0.173734, 0.323176, 0.402104, 0.523486, 0.714368, 1.0258, 1.54359", \
            "0.203155, 0.35232, 0.431297, 0.552769, 0.743724, 1.05517, 1.57295", \
            "0.234777, 0.383404, 0.46239, 0.583916, 0.774933, 1.08642, 1.60423", \
            "0.299109, 0.44653, 0.525413, 0.646876, 0.837889, 1.14944, 1.6673", \
            "0.398029, 0.556389, 0.635948, 0.757257, 0.947975, 1.25946, 1.77732", \
            "0.526007, 0.712333, 0.795595, 0.919409, 1.11204, 1.42339, 1.94093", \
            "0.678115, 0.917902, 1.01303, 1.14154, 1.33383, 1.64637, 2.16656" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0580738, 0.200741, 0.294759, 0.446476, 0.702837, 1.13806, 1.87555", \
            "0.0577899, 0.200722, 0.294788, 0.446568, 0.702932, 1.13811, 1.87555", \
            "0.0573154, 0.200603, 0.294741, 0.446521, 0.702912, 1.13811, 1.87555", \
            "0.0585907, 0.200442, 0.294476, 0.446227, 0.702696, 1.13803, 1.87555", \
            "0.0738701, 0.207352, 0.298426, 0.44748, 0.702628, 1.13785, 1.87552", \
            "0.0984586, 0.229892, 0.315193, 0.459618, 0.709688, 1.14108, 1.87591", \
            "0.133301, 0.28572, 0.358438, 0.485067, 0.722443, 1.14957, 1.88286" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.16458, 0.294279, 0.358719, 0.45636, 0.615656, 0.879894, 1.31988", \
            "0.204045, 0.333812, 0.398272, 0.495919, 0.655223, 0.91947, 1.35946", \
            "0.240179, 0.370221, 0.434742, 0.532402, 0.691717, 0.955971, 1.39596", \
            "0.300768, 0.430941, 0.49557, 0.593273, 0.752601, 1.01687, 1.45687", \
            "0.388158, 0.51631, 0.579958, 0.677368, 0.836674, 1.10097, 1.541", \
            "0.49766, 0.628507, 0.692455, 0.789077, 0.946607, 1.20906, 1.64909", \
            "0.618227, 0.754211, 0.818523, 0.915634, 1.07404, 1.33678, 1.77423" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0460616, 0.163298, 0.231515, 0.348124, 0.554196, 0.90624, 1.49653", \
            "0.0460689, 0.163488, 0.231664, 0.34818, 0.554208, 0.906242, 1.49654", \
            "0.0465701, 0.163737, 0.231849, 0.348318, 0.554232, 0.906236, 1.49653", \
            "0.0458647, 0.163981, 0.232095, 0.348436, 0.554256, 0.906241, 1.49653", \
            "0.0469369, 0.161353, 0.229732, 0.347006, 0.553873, 0.906198, 1.49653", \
            "0.0503272, 0.163086, 0.229832, 0.344627, 0.549502, 0.902608, 1.49487", \
            "0.0583302, 0.166162, 0.232057, 0.346724, 0.55114, 0.901063, 1.49034" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          values ( \
            "0.581822, 0.752311, 0.827103, 0.935136, 1.10158, 1.36901, 1.81013", \
            "0.618361, 0.788777, 0.863558, 0.971592, 1.13803, 1.40546, 1.84659", \
            "0.65365, 0.824098, 0.898895, 1.00693, 1.17337, 1.4408, 1.88193", \
            "0.714832, 0.88528, 0.960076, 1.06811, 1.23455, 1.50198, 1.94313", \
            "0.804089, 0.974519, 1.04931, 1.15734, 1.32379, 1.59122, 2.03238", \
            "0.928415, 1.09878, 1.17355, 1.28158, 1.44803, 1.71546, 2.15663", \
            "1.23325, 1.41773, 1.4822, 1.5786, 1.73682, 2.00054, 2.44018" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0885186, 0.204141, 0.272613, 0.387248, 0.586018, 0.929377, 1.51424", \
            "0.0884387, 0.204179, 0.272636, 0.387227, 0.585998, 0.929391, 1.51423", \
            "0.0886577, 0.204162, 0.27264, 0.387235, 0.58602, 0.929387, 1.51424", \
            "0.0886522, 0.204159, 0.272633, 0.387217, 0.586017, 0.929395, 1.51424", \
            "0.0886766, 0.204142, 0.272645, 0.387233, 0.58602, 0.929381, 1.51424", \
            "0.088487, 0.204145, 0.27259, 0.387229, 0.586, 0.929378, 1.51424", \
            "0.116329, 0.194306, 0.243558, 0.350452, 0.553392, 0.90492, 1.4952" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0138677, 0.0141145, 0.0141579, 0.0141878, 0.0142044, 0.0142142, 0.0140824", \
            "0.0136206, 0.0138486, 0.0138966, 0.0139325, 0.0139527, 0.0139613, 0.0138242", \
            "0.0134423, 0.0136464, 0.0136988, 0.0137434, 0.0137723, 0.0137874, 0.013647", \
            "0.0132617, 0.0134035, 0.013459, 0.013511, 0.0135507, 0.0135777, 0.0134329", \
            "0.0132684, 0.0133057, 0.0133513, 0.0134007, 0.0134477, 0.0134844, 0.0133246", \
            "0.0138444, 0.013715, 0.0137381, 0.0137726, 0.0138163, 0.0138574, 0.0136608", \
            "0.0155453, 0.0151183, 0.015099, 0.0151029, 0.0151249, 0.0151573, 0.0148798" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0132983, 0.0135005, 0.0135505, 0.0135901, 0.0136186, 0.0136378, 0.0136501", \
            "0.0134979, 0.0136781, 0.0137233, 0.0137615, 0.0137909, 0.0138113, 0.0138254", \
            "0.0136135, 0.0138042, 0.0138485, 0.0138864, 0.0139162, 0.0139376, 0.013953", \
            "0.0138337, 0.0140211, 0.014066, 0.0141049, 0.0141362, 0.0141591, 0.0141774", \
            "0.0141473, 0.0143122, 0.0143581, 0.014399, 0.0144324, 0.0144567, 0.0144804", \
            "0.0147618, 0.0148946, 0.0149412, 0.014984, 0.0150194, 0.0150426, 0.015084", \
            "0.0167992, 0.016832, 0.0168528, 0.016874, 0.016899, 0.0169274, 0.0171294" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.0149532, 0.0149005, 0.0149494, 0.0149968, 0.0150325, 0.015055, 0.0150806", \
            "0.0148896, 0.0148339, 0.0148821, 0.0149292, 0.0149648, 0.0149871, 0.0150164", \
            "0.0148413, 0.0147854, 0.0148334, 0.0148805, 0.014916, 0.0149383, 0.0149714", \
            "0.0147822, 0.0147282, 0.0147768, 0.0148244, 0.0148601, 0.0148826, 0.0149238", \
            "0.0148073, 0.0147508, 0.0147992, 0.0148465, 0.0148822, 0.0149047, 0.0149655", \
            "0.0150047, 0.014946, 0.014994, 0.0150414, 0.0150773, 0.0151002, 0.0152236", \
            "0.0243699, 0.0239193, 0.0238795, 0.0238658, 0.0238765, 0.023906, 0.0244058" \
          );
        }
      }
    }
  }
}
