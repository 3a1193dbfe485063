library (sta_case_kit) {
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
  lu_table_template (pulse_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 1.0186");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 50;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) {
          values ("0.0926, 0.85");
        }
        fall_constraint (pulse_2) {
          values ("0.1311, 0.85");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0613");
        }
        fall_constraint (scalar) {
          values ("0.0613");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0122");
        }
        fall_constraint (scalar) {
          values ("0.0122");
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
        cell_rise (scalar) {
          values ("0.1502");
        }
        cell_fall (scalar) {
          values ("0.1502");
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
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.0377");
        }
        cell_fall (scalar) {
          values ("0.0377");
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
