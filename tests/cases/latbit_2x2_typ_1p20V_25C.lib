/* sumcell_typ_1p20V_25C.lib  test case: su_latbit_1 in the form of the first latch stub, two-point tables */

library (sumcell_typ_1p20V_25C) {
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
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294");
    index_2 ("0.0186, 0.3294");
  }
  lu_table_template (width_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.3294");
  }
  cell (su_latbit_1) {
    area : 29.0304;
    cell_leakage_power : 295;
    leakage_power () {
      value : 250;
      when : "!D&!RE&!WE";
    }
    leakage_power () {
      value : 260;
      when : "!D&!RBL&RE&!WE";
    }
    leakage_power () {
      value : 270;
      when : "!D&RBL&RE&!WE";
    }
    leakage_power () {
      value : 280;
      when : "D&!RE&!WE";
    }
    leakage_power () {
      value : 290;
      when : "D&!RBL&RE&!WE";
    }
    leakage_power () {
      value : 300;
      when : "D&RBL&RE&!WE";
    }
    leakage_power () {
      value : 310;
      when : "!D&!RE&WE";
    }
    leakage_power () {
      value : 320;
      when : "!D&RE&WE";
    }
    leakage_power () {
      value : 330;
      when : "D&!RE&WE";
    }
    leakage_power () {
      value : 340;
      when : "D&RE&WE";
    }
    pin (RBL) {
      direction : "inout";
      function : "IQ";
      three_state : "!RE";
      capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.15, 0.225", "0.18, 0.255");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.075, 0.1125", "0.09, 0.1275");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.15, 0.225", "0.18, 0.255");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.075, 0.1125", "0.09, 0.1275");
        }
      }
      timing () {
        related_pin : "WE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.15, 0.225", "0.18, 0.255");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.075, 0.1125", "0.09, 0.1275");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.15, 0.225", "0.18, 0.255");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.075, 0.1125", "0.09, 0.1275");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.08, 0.12", "0.096, 0.136");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.04, 0.06", "0.048, 0.068");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.08, 0.12", "0.096, 0.136");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.04, 0.06", "0.048, 0.068");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.05, 0.075", "0.06, 0.085");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.025, 0.0375", "0.03, 0.0425");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.05, 0.075", "0.06, 0.085");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.025, 0.0375", "0.03, 0.0425");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.01, 0.011", "0.012, 0.013");
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.014, 0.015", "0.016, 0.017");
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.02, 0.021", "0.022, 0.023");
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.024, 0.025", "0.026, 0.027");
        }
      }
      internal_power () {
        related_pin : "RE";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.005, 0.006", "0.007, 0.008");
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.009, 0.01", "0.011, 0.012");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0012;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ("0.02, 0.02", "0.02, 0.02");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
    }
    pin (WE) {
      direction : "input";
      clock : true;
      capacitance : 0.0012;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.0186, 0.3294");
          values ("0.1, 0.1");
        }
      }
    }
    pin (WE_N) {
      direction : "input";
      complementary_pin : "WE";
      capacitance : 0.0012;
    }
    pin (RE) {
      direction : "input";
      capacitance : 0.0015;
    }
    latch (IQ, IQN) {
      enable : "WE";
      data_in : "D";
    }
  }
}
