/* sumcell_slow_1p08V_125C.lib  test case: su_latbit_1 in the form of the first latch stub, two-point tables */

library (sumcell_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sumcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sumcell_slow_1p08V_125C;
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
    cell_leakage_power : 1475;
    leakage_power () {
      value : 1250;
      when : "!D&!RE&!WE";
    }
    leakage_power () {
      value : 1300;
      when : "!D&!RBL&RE&!WE";
    }
    leakage_power () {
      value : 1350;
      when : "!D&RBL&RE&!WE";
    }
    leakage_power () {
      value : 1400;
      when : "D&!RE&!WE";
    }
    leakage_power () {
      value : 1450;
      when : "D&!RBL&RE&!WE";
    }
    leakage_power () {
      value : 1500;
      when : "D&RBL&RE&!WE";
    }
    leakage_power () {
      value : 1550;
      when : "!D&!RE&WE";
    }
    leakage_power () {
      value : 1600;
      when : "!D&RE&WE";
    }
    leakage_power () {
      value : 1650;
      when : "D&!RE&WE";
    }
    leakage_power () {
      value : 1700;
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
          values ("0.225, 0.3375", "0.27, 0.3825");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.1125, 0.16875", "0.135, 0.19125");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.225, 0.3375", "0.27, 0.3825");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.1125, 0.16875", "0.135, 0.19125");
        }
      }
      timing () {
        related_pin : "WE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.225, 0.3375", "0.27, 0.3825");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.1125, 0.16875", "0.135, 0.19125");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.225, 0.3375", "0.27, 0.3825");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.1125, 0.16875", "0.135, 0.19125");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.12, 0.18", "0.144, 0.204");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.06, 0.09", "0.072, 0.102");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.12, 0.18", "0.144, 0.204");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.06, 0.09", "0.072, 0.102");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.075, 0.1125", "0.09, 0.1275");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.0375, 0.05625", "0.045, 0.06375");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.075, 0.1125", "0.09, 0.1275");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.0375, 0.05625", "0.045, 0.06375");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.015, 0.0165", "0.018, 0.0195");
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.021, 0.0225", "0.024, 0.0255");
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.03, 0.0315", "0.033, 0.0345");
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.036, 0.0375", "0.039, 0.0405");
        }
      }
      internal_power () {
        related_pin : "RE";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.0075, 0.009", "0.0105, 0.012");
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.0135, 0.015", "0.0165, 0.018");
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
          values ("0.075, 0.075", "0.075, 0.075");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ("0.075, 0.075", "0.075, 0.075");
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ("0.03, 0.03", "0.03, 0.03");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ("0.03, 0.03", "0.03, 0.03");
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
          values ("0.15, 0.15");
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
