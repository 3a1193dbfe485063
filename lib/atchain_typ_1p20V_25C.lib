/* written by make characterise */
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
  cell (at_dffr_1) {
    area : 41.7312;
    cell_leakage_power : 250.551;
    leakage_power () {
      value : 241.331;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 253.884;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 266.186;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 223.98;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 295.927;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 243.439;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 235.495;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 248.05;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 274.063;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 235.176;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 247.73;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 241.349;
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
      capacitance : 0.00210517;
      rise_capacitance : 0.00210128;
      fall_capacitance : 0.00210517;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.197");
        }
        fall_constraint (scalar) {
          values ("0.193");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.0125743, 0.0123706, 0.0121664, 0.0121362, 0.0123198, 0.0130972, 0.015066" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0132425, 0.0131164, 0.0130063, 0.0129639, 0.0131906, 0.0139686, 0.0159649" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00616403;
      rise_capacitance : 0.00616403;
      fall_capacitance : 0.00607425;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.028, -0.132, -0.419", \
            "0.092, -0.015, -0.307", \
            "0.45, 0.344, 0.083" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.03, -0.036, -0.167", \
            "0.162, 0.083, -0.035", \
            "0.683, 0.608, 0.553" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.065, 0.176, 0.475", \
            "0.06, 0.145, 0.397", \
            "0.378, 0.406, 0.545" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.005, 0.058, 0.187", \
            "-0.078, -0.031, 0.068", \
            "-0.265, -0.195, -0.23" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.000676402, 0.000406775, 0.000419851, 0.000499738, 0.000804077, 0.00157895, 0.00337367" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00918736, 0.00893885, 0.00895469, 0.00905279, 0.00933045, 0.0100476, 0.0117496" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00325168;
      rise_capacitance : 0.00324972;
      fall_capacitance : 0.00325168;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.077, -0.188, -0.511", \
            "0.017, -0.093, -0.421", \
            "0.477, 0.362, 0.017" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.099, 0.209, 0.532", \
            "0.018, 0.127, 0.451", \
            "-0.27, -0.16, 0.161" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.208");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "8.45652e-08, -2.47389e-05, -2.92669e-05, 0.000112605, 0.000477025, 0.00136104, 0.0033384" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.004792, 0.00479008, 0.00488627, 0.00499959, 0.00538681, 0.00625904, 0.00821843" \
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
            "0.22185, 0.315458, 0.365222, 0.441707, 0.562979, 0.761769, 1.09231", \
            "0.257801, 0.351421, 0.401168, 0.47765, 0.598907, 0.797703, 1.12824", \
            "0.290245, 0.383989, 0.433727, 0.510193, 0.631462, 0.830248, 1.16079", \
            "0.34499, 0.438757, 0.488497, 0.564978, 0.686248, 0.885038, 1.21557", \
            "0.425131, 0.518845, 0.56854, 0.645037, 0.766299, 0.965088, 1.29562", \
            "0.535284, 0.628806, 0.678519, 0.75501, 0.876271, 1.07506, 1.40559", \
            "0.67674, 0.770111, 0.819734, 0.896203, 1.01746, 1.21625, 1.54679" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0361748, 0.127846, 0.187606, 0.285405, 0.451935, 0.734769, 1.21261", \
            "0.0356838, 0.127782, 0.187667, 0.28543, 0.451941, 0.734758, 1.21261", \
            "0.0358624, 0.127826, 0.187535, 0.285407, 0.451943, 0.734759, 1.21261", \
            "0.0365263, 0.127815, 0.187556, 0.285442, 0.451931, 0.734777, 1.2126", \
            "0.0365275, 0.127735, 0.187568, 0.285437, 0.451943, 0.734775, 1.2126", \
            "0.0361828, 0.127782, 0.187609, 0.285473, 0.451974, 0.734775, 1.2126", \
            "0.0368329, 0.12755, 0.187513, 0.285362, 0.451999, 0.734793, 1.21262" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.19484, 0.300246, 0.346138, 0.410022, 0.508345, 0.667386, 0.930747", \
            "0.230948, 0.336345, 0.382292, 0.446186, 0.54451, 0.703555, 0.966912", \
            "0.263485, 0.368895, 0.414809, 0.478706, 0.577032, 0.736079, 0.999437", \
            "0.318408, 0.423498, 0.469432, 0.533311, 0.631645, 0.790695, 1.05406", \
            "0.399461, 0.50467, 0.55055, 0.614477, 0.712838, 0.871899, 1.13527", \
            "0.513294, 0.619512, 0.665347, 0.729249, 0.82761, 0.986681, 1.25008", \
            "0.663928, 0.775082, 0.821151, 0.885142, 0.983541, 1.14261, 1.40597" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0425712, 0.125343, 0.164632, 0.229612, 0.347399, 0.554518, 0.90782", \
            "0.0425542, 0.125408, 0.164655, 0.229657, 0.347357, 0.554529, 0.907826", \
            "0.0422686, 0.125467, 0.164676, 0.229664, 0.347407, 0.554528, 0.907826", \
            "0.0424357, 0.125365, 0.164507, 0.229551, 0.347369, 0.554525, 0.907818", \
            "0.0433675, 0.125438, 0.164597, 0.229628, 0.347409, 0.554547, 0.907826", \
            "0.0458981, 0.12616, 0.164939, 0.229739, 0.347462, 0.554552, 0.907847", \
            "0.0539018, 0.129662, 0.166881, 0.230686, 0.347856, 0.554741, 0.907899" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          values ( \
            "0.281118, 0.37005, 0.41117, 0.472486, 0.569654, 0.728473, 0.991925", \
            "0.315226, 0.404087, 0.445208, 0.506518, 0.603692, 0.762509, 1.02595", \
            "0.345738, 0.434675, 0.475802, 0.537106, 0.634292, 0.79311, 1.05655", \
            "0.389129, 0.477959, 0.519081, 0.580382, 0.677568, 0.836389, 1.09984", \
            "0.450395, 0.539187, 0.580281, 0.641603, 0.738777, 0.8976, 1.16105", \
            "0.605158, 0.701663, 0.741332, 0.800889, 0.896726, 1.05492, 1.31798", \
            "0.817617, 0.923, 0.963269, 1.02311, 1.11889, 1.27689, 1.53994" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0411286, 0.10804, 0.149716, 0.220388, 0.343076, 0.553051, 0.907674", \
            "0.0415861, 0.107878, 0.149667, 0.220417, 0.343053, 0.553064, 0.907683", \
            "0.041715, 0.107867, 0.149664, 0.220437, 0.343046, 0.553075, 0.907684", \
            "0.0415391, 0.107917, 0.14974, 0.220452, 0.343065, 0.553063, 0.907682", \
            "0.0413343, 0.107962, 0.149691, 0.22037, 0.343078, 0.553056, 0.907678", \
            "0.0672133, 0.11068, 0.147789, 0.21621, 0.338612, 0.549279, 0.90443", \
            "0.0899309, 0.118207, 0.152585, 0.219007, 0.340118, 0.550055, 0.905056" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0238562, 0.0238871, 0.0239454, 0.0239991, 0.0240569, 0.0241025, 0.0241349", \
            "0.0235444, 0.023643, 0.0236961, 0.0237498, 0.0238073, 0.0238529, 0.0238841", \
            "0.0233942, 0.0234875, 0.0235349, 0.0235926, 0.0236501, 0.0236957, 0.0237269", \
            "0.023498, 0.0235831, 0.023624, 0.0236856, 0.0237413, 0.0237857, 0.0238181", \
            "0.0237978, 0.0238637, 0.0239207, 0.0239782, 0.0240316, 0.0240748, 0.0241072", \
            "0.0247638, 0.0248545, 0.024904, 0.0249582, 0.0250071, 0.0250527, 0.0250851", \
            "0.0270798, 0.027139, 0.0271889, 0.0272364, 0.0272844, 0.0273288, 0.0273612" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0228202, 0.0229691, 0.023028, 0.0230726, 0.0231036, 0.0231236, 0.0231359", \
            "0.0226291, 0.0227217, 0.0227781, 0.0228211, 0.0228514, 0.0228707, 0.0228827", \
            "0.0223662, 0.022484, 0.0225413, 0.0225866, 0.0226186, 0.0226392, 0.022652", \
            "0.0223189, 0.0224028, 0.0224623, 0.0225121, 0.0225481, 0.0225717, 0.0225867", \
            "0.0224815, 0.022518, 0.0225786, 0.0226321, 0.0226732, 0.0227015, 0.0227199", \
            "0.023275, 0.0232314, 0.0232871, 0.0233433, 0.0233907, 0.0234257, 0.0234496", \
            "0.0255439, 0.025294, 0.0253334, 0.0253832, 0.0254308, 0.0254681, 0.0254958" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.0162657, 0.0163254, 0.0163883, 0.016439, 0.0164744, 0.0164966, 0.0165101", \
            "0.016162, 0.0162053, 0.0162673, 0.0163187, 0.0163543, 0.0163769, 0.0163907", \
            "0.0161524, 0.0162103, 0.0162732, 0.0163252, 0.0163609, 0.0163835, 0.0163973", \
            "0.0162007, 0.0162559, 0.0163195, 0.0163704, 0.0164059, 0.0164283, 0.0164423", \
            "0.0164153, 0.0164671, 0.0165309, 0.0165829, 0.0166193, 0.0166423, 0.0166567", \
            "0.0284548, 0.0277572, 0.0276935, 0.0276687, 0.0276775, 0.0277071, 0.0277429", \
            "0.0326522, 0.0315049, 0.0313451, 0.0312348, 0.0311761, 0.0311615, 0.0311839" \
          );
        }
      }
    }
  }
}
