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
    area : 43.5456;
    cell_leakage_power : 249.673;
    leakage_power () {
      value : 231.094;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 253.006;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 271.978;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 209.612;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 325.126;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 248.938;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 224.455;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 246.367;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 268.394;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 224.234;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 246.146;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 246.721;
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
      capacitance : 0.00449059;
      rise_capacitance : 0.00446522;
      fall_capacitance : 0.00449059;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.173");
        }
        fall_constraint (scalar) {
          values ("0.27");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.00368431, 0.00345934, 0.00349051, 0.00350729, 0.00394591, 0.00497849, 0.00755367" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0135681, 0.0135358, 0.0135843, 0.0137057, 0.0141635, 0.0152208, 0.0176779" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00695419;
      rise_capacitance : 0.00695419;
      fall_capacitance : 0.00692658;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.114, 0.049, 0.207", \
            "0.231, 0.166, 0.332", \
            "0.868, 0.758, 1.083" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.042, 0.01, 0.049", \
            "0.159, 0.117, 0.167", \
            "0.57, 0.525, 0.727" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.024, 0.109, 0.262", \
            "0.01, 0.066, 0.242", \
            "0.203, 0.188, 0.249" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.002, 0.045, 0.05", \
            "0.078, 0.094, 0.105", \
            "0.785, 0.638, 0.865" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.000266547, -0.000396743, -0.000209422, 0.000217352, 0.00123255, 0.00348109, 0.00822051" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.011237, 0.0111108, 0.0111274, 0.0115682, 0.0124528, 0.0145523, 0.0190696" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00306152;
      rise_capacitance : 0.00305618;
      fall_capacitance : 0.00306152;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.066, -0.005, 0.122", \
            "0.178, 0.106, 0.243", \
            "0.95, 0.751, 1.063" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.034, 0.132, 0.28", \
            "-0.065, 0.044, 0.196", \
            "-0.368, -0.244, -0.053" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.249");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.000246502, -0.000266325, -0.000273419, -0.000127899, 0.000236841, 0.00112329, 0.00310301" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00498424, 0.00498378, 0.00507832, 0.00519317, 0.00558163, 0.00645604, 0.00841853" \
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
            "0.104342, 0.198824, 0.248717, 0.325621, 0.447219, 0.645965, 0.976393", \
            "0.134969, 0.228826, 0.278733, 0.355732, 0.477397, 0.676175, 1.00662", \
            "0.165918, 0.259056, 0.308887, 0.385877, 0.507559, 0.706372, 1.03684", \
            "0.215137, 0.312712, 0.362746, 0.439594, 0.561166, 0.759966, 1.09045", \
            "0.279199, 0.389151, 0.440932, 0.519171, 0.641284, 0.839925, 1.1703", \
            "0.355089, 0.489878, 0.546023, 0.625639, 0.748059, 0.947945, 1.27916", \
            "0.433569, 0.605948, 0.675907, 0.762772, 0.88588, 1.08422, 1.41488" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.036833, 0.127852, 0.188237, 0.286573, 0.452981, 0.735235, 1.21261", \
            "0.0351837, 0.127718, 0.188185, 0.286566, 0.453009, 0.735254, 1.21261", \
            "0.0362687, 0.127493, 0.18802, 0.28641, 0.452932, 0.73522, 1.21261", \
            "0.0436349, 0.130295, 0.189425, 0.286737, 0.452828, 0.735113, 1.2126", \
            "0.0554465, 0.140536, 0.19748, 0.292237, 0.455781, 0.736046, 1.21267", \
            "0.0724611, 0.165147, 0.215227, 0.302753, 0.462032, 0.740634, 1.21596", \
            "0.0971058, 0.215518, 0.259801, 0.332386, 0.47458, 0.744465, 1.21952" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.104013, 0.184997, 0.224426, 0.283401, 0.378888, 0.536917, 0.799973", \
            "0.140996, 0.222113, 0.261589, 0.320584, 0.416097, 0.574134, 0.837191", \
            "0.171499, 0.252701, 0.292186, 0.351245, 0.446759, 0.604803, 0.867865", \
            "0.215403, 0.295069, 0.334388, 0.393365, 0.488861, 0.646923, 0.909999", \
            "0.271122, 0.352075, 0.391121, 0.449347, 0.54352, 0.701163, 0.96425", \
            "0.332826, 0.416203, 0.455508, 0.514127, 0.608936, 0.765842, 1.02698", \
            "0.383667, 0.472019, 0.511597, 0.570359, 0.665488, 0.822943, 1.08505" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0298802, 0.101178, 0.141939, 0.211713, 0.335083, 0.546791, 0.902468", \
            "0.0293232, 0.10127, 0.142148, 0.21178, 0.335108, 0.546794, 0.902458", \
            "0.0300345, 0.10136, 0.142297, 0.211876, 0.335159, 0.5468, 0.902462", \
            "0.0294572, 0.100217, 0.141381, 0.211539, 0.335038, 0.546777, 0.902466", \
            "0.0312601, 0.100608, 0.140602, 0.209057, 0.332574, 0.54504, 0.902131", \
            "0.0345811, 0.102173, 0.141863, 0.21054, 0.332767, 0.542899, 0.898946", \
            "0.0411781, 0.105264, 0.143637, 0.211645, 0.334039, 0.544847, 0.899229" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          values ( \
            "0.357093, 0.461811, 0.507741, 0.573618, 0.67427, 0.834807, 1.09879", \
            "0.39129, 0.495986, 0.541912, 0.607802, 0.708449, 0.868986, 1.13298", \
            "0.421653, 0.526344, 0.572255, 0.638159, 0.738804, 0.899342, 1.16334", \
            "0.464559, 0.569253, 0.615186, 0.681087, 0.781734, 0.942272, 1.20626", \
            "0.525023, 0.629695, 0.675614, 0.741507, 0.842152, 1.00269, 1.26668", \
            "0.654336, 0.760756, 0.799755, 0.85792, 0.952795, 1.11056, 1.37347", \
            "0.890969, 1.01376, 1.05302, 1.11098, 1.20549, 1.36297, 1.62576" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0539492, 0.125964, 0.167588, 0.236807, 0.356116, 0.562103, 0.913733", \
            "0.0539925, 0.125811, 0.16766, 0.236758, 0.356103, 0.562122, 0.913738", \
            "0.0540007, 0.12587, 0.16766, 0.236754, 0.35612, 0.562122, 0.913739", \
            "0.0539387, 0.125871, 0.167563, 0.236847, 0.356105, 0.562116, 0.91374", \
            "0.0537146, 0.125916, 0.167589, 0.236825, 0.3561, 0.56211, 0.913739", \
            "0.0669403, 0.114367, 0.146331, 0.211857, 0.334177, 0.545785, 0.901559", \
            "0.0925572, 0.125605, 0.151483, 0.213829, 0.334812, 0.546087, 0.901829" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0171263, 0.0173682, 0.0174252, 0.017468, 0.0174893, 0.0175025, 0.0175085", \
            "0.0166068, 0.0169189, 0.016999, 0.0170561, 0.0170921, 0.0171125, 0.0171221", \
            "0.0165106, 0.0166843, 0.0167658, 0.0168291, 0.0168785, 0.0169109, 0.0169289", \
            "0.0164957, 0.0164983, 0.0165612, 0.0166193, 0.0166793, 0.0167249, 0.0167537", \
            "0.0171854, 0.016993, 0.0170114, 0.0170585, 0.017116, 0.0171676, 0.017206", \
            "0.019177, 0.018576, 0.0185559, 0.0185635, 0.0185931, 0.0186351, 0.0186759", \
            "0.0239402, 0.0226747, 0.0225512, 0.0224764, 0.0224412, 0.0224424, 0.0224628" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0165903, 0.0167855, 0.016846, 0.0168958, 0.0169318, 0.0169562, 0.0169718", \
            "0.0168743, 0.0171312, 0.0171903, 0.0172393, 0.0172774, 0.0173047, 0.0173227", \
            "0.0171915, 0.0174144, 0.0174724, 0.0175216, 0.0175611, 0.0175905, 0.0176103", \
            "0.0175339, 0.0177657, 0.0178263, 0.0178784, 0.0179213, 0.0179535, 0.0179759", \
            "0.0183093, 0.0184995, 0.0185582, 0.0186112, 0.0186564, 0.0186914, 0.0187151", \
            "0.0199272, 0.0200172, 0.0200719, 0.0201268, 0.0201747, 0.0202114, 0.0202343", \
            "0.0234403, 0.0234154, 0.023461, 0.0234994, 0.0235277, 0.0235511, 0.023575" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.0186556, 0.0184876, 0.0185427, 0.0185973, 0.0186392, 0.0186662, 0.0186825", \
            "0.0185741, 0.0183969, 0.0184521, 0.0185068, 0.0185488, 0.018576, 0.0185926", \
            "0.0185555, 0.0183894, 0.0184445, 0.0184992, 0.018541, 0.018568, 0.0185843", \
            "0.0186261, 0.0184539, 0.0185076, 0.0185615, 0.0186029, 0.0186299, 0.0186463", \
            "0.0188356, 0.0186686, 0.0187227, 0.0187775, 0.0188196, 0.0188471, 0.018864", \
            "0.030724, 0.0300833, 0.0300334, 0.0300192, 0.0300367, 0.0300739, 0.0301165", \
            "0.0349079, 0.0337468, 0.0335978, 0.0334946, 0.0334408, 0.0334297, 0.0334541" \
          );
        }
      }
    }
  }
}
