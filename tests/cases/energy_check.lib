/* energy_check.lib  stand-in Liberty of su_xnx2_1 for the energy check tests */

library (energy_check) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  cell (su_xnx2_1) {
    area : 29.0304;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0135581, 0.0134592, 0.0134832", \
            "0.0137782, 0.0137013, 0.0137704" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0147578, 0.014771, 0.0148284", \
            "0.0146958, 0.0147657, 0.0148639" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0159088, 0.0159627, 0.0160175", \
            "0.0164394, 0.0165439, 0.0166345" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.012021, 0.0120776, 0.0121368", \
            "0.0119078, 0.0120231, 0.0121102" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0120082, 0.0119061, 0.011932", \
            "0.0126724, 0.0125922, 0.0126705" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00857874, 0.00865677, 0.00871641", \
            "0.00906536, 0.0091878, 0.00927252" \
          );
        }
      }
    }
    pin (XN) {
      direction : "output";
      function : "!(A^B)";
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0147578, 0.014771, 0.0148284", \
            "0.0146958, 0.0147657, 0.0148639" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0135581, 0.0134592, 0.0134832", \
            "0.0137782, 0.0137013, 0.0137704" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "0.00857874, 0.00865677, 0.00871641", \
            "0.00906536, 0.0091878, 0.00927252" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0120082, 0.0119061, 0.011932", \
            "0.0126724, 0.0125922, 0.0126705" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00302095;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00353854;
    }
  }
}
