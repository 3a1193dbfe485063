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
      capacitance : 0.00459395;
      rise_capacitance : 0.00456321;
      fall_capacitance : 0.00459395;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.12, 0.501, 4.18" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.266, 0.501, 4.18" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "0.00359951, 0.00339367, 0.00343721, 0.0035229, 0.00391319, 0.00499266, 0.00755343" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0136464, 0.0135293, 0.013573, 0.01371, 0.0141661, 0.0152322, 0.0176776" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00701411;
      rise_capacitance : 0.00701411;
      fall_capacitance : 0.00697949;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.114, 0.049, 0.207", \
            "0.231, 0.166, 0.332", \
            "0.866, 0.758, 1.083" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.042, 0.01, 0.049", \
            "0.159, 0.117, 0.167", \
            "0.564, 0.525, 0.727" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.024, 0.109, 0.262", \
            "0.004, 0.066, 0.242", \
            "0.183, 0.186, 0.25" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.002, 0.045, 0.05", \
            "0.076, 0.094, 0.105", \
            "0.776, 0.638, 0.865" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.000299086, -0.000376131, -0.000218563, 0.00021953, 0.00123762, 0.00348926, 0.00822045" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.0113108, 0.0110386, 0.0111047, 0.0115625, 0.0124561, 0.0145509, 0.0190702" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00313302;
      rise_capacitance : 0.00313222;
      fall_capacitance : 0.00313302;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.066, -0.005, 0.122", \
            "0.178, 0.106, 0.243", \
            "0.943, 0.751, 1.063" \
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
            "-0.367, -0.244, -0.053" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.195, 0.501, 4.18" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ( \
            "-0.000320315, -0.000284487, -0.000278436, -0.000151687, 0.000219896, 0.00111197, 0.00310322" \
          );
        }
        fall_power (energy_7) {
          values ( \
            "0.00499854, 0.00495959, 0.0050722, 0.00520433, 0.00558028, 0.00645978, 0.00841805" \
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
            "0.104323, 0.198834, 0.248702, 0.324685, 0.446188, 0.644844, 0.975275", \
            "0.134709, 0.228642, 0.278543, 0.355169, 0.476789, 0.675485, 1.00591", \
            "0.165824, 0.25895, 0.308799, 0.385524, 0.50717, 0.705898, 1.03632", \
            "0.215077, 0.312632, 0.362661, 0.439709, 0.561219, 0.759946, 1.0904", \
            "0.279141, 0.389106, 0.440877, 0.519473, 0.641517, 0.840095, 1.17044", \
            "0.355, 0.48979, 0.545972, 0.625861, 0.748298, 0.948095, 1.27926", \
            "0.433606, 0.605992, 0.675946, 0.762848, 0.886117, 1.08438, 1.415" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0369771, 0.127902, 0.188169, 0.286689, 0.452981, 0.735253, 1.21266", \
            "0.0359593, 0.127683, 0.188213, 0.286827, 0.453068, 0.735368, 1.21268", \
            "0.0362179, 0.127561, 0.188, 0.2869, 0.453184, 0.735409, 1.21268", \
            "0.0436161, 0.130286, 0.189422, 0.287434, 0.453099, 0.735262, 1.21263", \
            "0.0556188, 0.140579, 0.197496, 0.293059, 0.456134, 0.736204, 1.21269", \
            "0.0726403, 0.165248, 0.215231, 0.30388, 0.462595, 0.740853, 1.21603", \
            "0.0972406, 0.215502, 0.25977, 0.333487, 0.475378, 0.744742, 1.21957" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.104082, 0.184977, 0.224412, 0.282688, 0.378108, 0.536123, 0.799084", \
            "0.140731, 0.221916, 0.261396, 0.319895, 0.41527, 0.573287, 0.836301", \
            "0.171526, 0.252727, 0.292255, 0.352373, 0.447773, 0.605788, 0.868807", \
            "0.215522, 0.295191, 0.334509, 0.394633, 0.49001, 0.648026, 0.911089", \
            "0.271137, 0.352173, 0.391201, 0.450414, 0.544399, 0.701999, 0.965073", \
            "0.332872, 0.416149, 0.455451, 0.514737, 0.609425, 0.766243, 1.02735", \
            "0.38373, 0.472021, 0.511606, 0.570877, 0.66582, 0.823185, 1.08526" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0298789, 0.10121, 0.142026, 0.212434, 0.335313, 0.546899, 0.902576", \
            "0.0294888, 0.101419, 0.142166, 0.212485, 0.335462, 0.54681, 0.902526", \
            "0.0299989, 0.101487, 0.142321, 0.212719, 0.335419, 0.546909, 0.902569", \
            "0.0296115, 0.10023, 0.141388, 0.212254, 0.33546, 0.546841, 0.90253", \
            "0.0318735, 0.100475, 0.140522, 0.209842, 0.332794, 0.545151, 0.902251", \
            "0.0347639, 0.10213, 0.141887, 0.21155, 0.33313, 0.542935, 0.899035", \
            "0.0412814, 0.105238, 0.143718, 0.212799, 0.334475, 0.54486, 0.899326" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          values ( \
            "0.356137, 0.461005, 0.506923, 0.574148, 0.674734, 0.835364, 1.09929", \
            "0.391077, 0.495935, 0.541854, 0.607984, 0.708563, 0.869206, 1.13314", \
            "0.421042, 0.525796, 0.571738, 0.639484, 0.740067, 0.900691, 1.16462", \
            "0.464101, 0.568922, 0.614842, 0.681947, 0.782528, 0.94315, 1.20709", \
            "0.525268, 0.630007, 0.675928, 0.742835, 0.843415, 1.00404, 1.26799", \
            "0.654283, 0.760601, 0.799595, 0.857935, 0.952693, 1.11048, 1.37334", \
            "0.890842, 1.01363, 1.05286, 1.11074, 1.2051, 1.3626, 1.62536" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0539053, 0.125916, 0.167599, 0.237804, 0.356413, 0.562285, 0.913816", \
            "0.0539091, 0.125912, 0.167599, 0.237449, 0.356572, 0.562189, 0.91375", \
            "0.0539669, 0.125914, 0.167692, 0.237753, 0.356533, 0.56229, 0.913812", \
            "0.0539603, 0.125917, 0.1676, 0.237451, 0.356572, 0.562189, 0.91375", \
            "0.0537544, 0.125931, 0.167586, 0.2374, 0.356574, 0.562215, 0.913767", \
            "0.0668843, 0.114327, 0.146227, 0.213405, 0.334672, 0.545931, 0.901654", \
            "0.0926205, 0.125742, 0.151369, 0.21564, 0.335518, 0.546117, 0.901899" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0169829, 0.0172793, 0.0173383, 0.0172492, 0.0172732, 0.0172971, 0.017304", \
            "0.0165993, 0.0168759, 0.0169483, 0.0169333, 0.0169733, 0.0170067, 0.0170161", \
            "0.0164533, 0.0166359, 0.0167072, 0.0168947, 0.0169472, 0.0169886, 0.017003", \
            "0.0164949, 0.0164859, 0.0165448, 0.016517, 0.0165762, 0.0166286, 0.0166523", \
            "0.0171563, 0.0169545, 0.0169721, 0.0170189, 0.0170831, 0.0171444, 0.0171768", \
            "0.0191902, 0.0186013, 0.0185745, 0.0186235, 0.0186479, 0.0186898, 0.0187241", \
            "0.0239258, 0.0226686, 0.0225424, 0.0224882, 0.0224537, 0.0224585, 0.0224697" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0165216, 0.0167552, 0.0168149, 0.0167455, 0.0167778, 0.016824, 0.016845", \
            "0.0167826, 0.0170041, 0.017056, 0.0166434, 0.0166703, 0.0167653, 0.0167955", \
            "0.0171065, 0.0173367, 0.0173892, 0.0174344, 0.0174597, 0.0174827, 0.0175192", \
            "0.0175116, 0.0177402, 0.0177956, 0.017854, 0.0178793, 0.0179258, 0.0179676", \
            "0.0182933, 0.0184517, 0.0185041, 0.0185942, 0.0186178, 0.0186578, 0.0186968", \
            "0.0199104, 0.020001, 0.020052, 0.0201511, 0.0201762, 0.0202138, 0.0202436", \
            "0.0234151, 0.0233978, 0.0234422, 0.0235304, 0.0235573, 0.0235956, 0.0236186" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.018643, 0.0184341, 0.0184878, 0.0185138, 0.018552, 0.0186023, 0.0186205", \
            "0.0185296, 0.0183584, 0.0184119, 0.0185058, 0.0185435, 0.0185671, 0.0185862", \
            "0.018492, 0.0183267, 0.0183813, 0.018284, 0.0183248, 0.0183846, 0.018405", \
            "0.018578, 0.0184092, 0.0184625, 0.0185524, 0.0185911, 0.0187523, 0.0187732", \
            "0.0188447, 0.0186799, 0.0187333, 0.0188266, 0.0188659, 0.0189273, 0.0189496", \
            "0.0306864, 0.0300552, 0.0300053, 0.030023, 0.0300373, 0.0301209, 0.0301694", \
            "0.034873, 0.0337203, 0.0335702, 0.0334873, 0.0334324, 0.0334324, 0.0334555" \
          );
        }
      }
    }
  }
}
