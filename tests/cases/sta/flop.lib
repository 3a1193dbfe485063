library (sta_case_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (load_2) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.002, 0.102");
  }
  cell (at_dffr_1) {
    area : 40;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.1207");
        }
        fall_constraint (scalar) {
          values ("0.1411");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0851");
        }
        fall_constraint (scalar) {
          values ("0.0851");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0104");
        }
        fall_constraint (scalar) {
          values ("0.0104");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (load_2) {
          values ("0.2113, 0.4113");
        }
        cell_fall (load_2) {
          values ("0.2113, 0.4113");
        }
        rise_transition (scalar) {
          values ("0.03");
        }
        fall_transition (scalar) {
          values ("0.03");
        }
      }
    }
  }
}
