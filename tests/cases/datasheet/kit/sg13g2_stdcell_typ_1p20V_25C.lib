library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3");
    index_2 ("0.001, 0.0234");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.3");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.2105, 0.9", \
            "0.9, 0.9" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00312;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0815, 0.9, 2.1, 4.1" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1225, 0.9, 2.1, 4.1" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00152;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0425, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0615, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0835, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00475;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1045, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0885, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1035, 0.9, 2.1, 4.1" \
          );
        }
      }
    }
  }
}
