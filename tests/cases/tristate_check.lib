/* tristate_check.lib  RBL disable tables of su_latbit_1, written for the tests of tristate_check.py */

library (disable_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  cell (su_latbit_1) {
    pin (RBL) {
      direction : "inout";
      three_state : "!RE";
      timing () {
        related_pin : "RE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00926, 0.00926", \
            "0.0150, 0.0150" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0420, 0.0420", \
            "0.0500, 0.0500" \
          );
        }
      }
    }
  }
}
