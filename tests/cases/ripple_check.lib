/* ripple_check.lib  stand-in Liberty of su_fa_1 for the ripple check tests */

library (ripple_check) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sumcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sumcell_typ_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (su_fa_1) {
    area : 60;
    pin (CO) {
      direction : "output";
      function : "((A&B)|(A&CI)|(B&CI))";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CI";
        sdf_cond : "(A == 1'b1) && (B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.1, 0.1", \
            "0.1, 0.1" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.05, 0.05", \
            "0.05, 0.05" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.07, 0.07", \
            "0.07, 0.07" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.04, 0.04", \
            "0.04, 0.04" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        sdf_cond : "(A == 1'b0) && (B == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.2, 0.2", \
            "0.2, 0.2" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.05, 0.05", \
            "0.05, 0.05" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.15, 0.15", \
            "0.15, 0.15" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.04, 0.04", \
            "0.04, 0.04" \
          );
        }
      }
    }
    pin (S) {
      direction : "output";
      function : "(A^B^CI)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
      max_transition : 2.5074;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.0025;
      max_transition : 2.5074;
    }
  }
}
