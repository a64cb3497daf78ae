/* sumcell_slow_1p08V_125C.lib  written by sumcell char from ngspice on the extracted cells */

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
  cell (su_xnx2_1) {
    area : 29.0304;
    cell_leakage_power : 1423.06;
    leakage_power () {
      value : 1154.8;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1476.46;
      when : "!A&B";
    }
    leakage_power () {
      value : 1369.49;
      when : "A&!B";
    }
    leakage_power () {
      value : 1691.5;
      when : "A&B";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.528345, 0.619633, 0.691458, 0.955134, 1.69144, 2.45863", \
            "0.565547, 0.656799, 0.728679, 0.992339, 1.72859, 2.49583", \
            "0.688003, 0.779262, 0.851096, 1.11474, 1.85097, 2.61819", \
            "0.913517, 1.00484, 1.07661, 1.34013, 2.07633, 2.84335", \
            "1.11917, 1.21055, 1.2823, 1.54572, 2.28186, 3.04901", \
            "1.6254, 1.71692, 1.78868, 2.05191, 2.78786, 3.55492" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0733685, 0.147615, 0.239449, 0.61138, 1.66339, 2.75967", \
            "0.0733684, 0.14753, 0.239404, 0.61138, 1.66344, 2.75957", \
            "0.0733673, 0.147535, 0.239438, 0.61131, 1.66353, 2.75991", \
            "0.0733975, 0.14761, 0.23947, 0.611488, 1.66371, 2.75999", \
            "0.0734772, 0.147647, 0.23951, 0.611397, 1.66358, 2.76011", \
            "0.0738217, 0.147716, 0.239521, 0.611263, 1.66389, 2.76035" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.249623, 0.332602, 0.392535, 0.587522, 1.1186, 1.67192", \
            "0.28565, 0.36862, 0.42855, 0.623523, 1.15456, 1.70795", \
            "0.382931, 0.465799, 0.525698, 0.720678, 1.25178, 1.80506", \
            "0.547459, 0.632663, 0.692836, 0.88768, 1.41885, 1.97214", \
            "0.681082, 0.770634, 0.831871, 1.02732, 1.55843, 2.11177", \
            "0.97454, 1.07355, 1.13704, 1.33313, 1.86467, 2.4179" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0482195, 0.115032, 0.17771, 0.421281, 1.13292, 1.87859", \
            "0.0481575, 0.115035, 0.177591, 0.420891, 1.13282, 1.87809", \
            "0.0479525, 0.114954, 0.177691, 0.420912, 1.13306, 1.87853", \
            "0.0515376, 0.116969, 0.178553, 0.421326, 1.13326, 1.87869", \
            "0.0565016, 0.121384, 0.181565, 0.421819, 1.133, 1.87853", \
            "0.067231, 0.131022, 0.18798, 0.423749, 1.13422, 1.87999" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.298827, 0.395392, 0.47166, 0.738368, 1.47479, 2.2418", \
            "0.337447, 0.434008, 0.510261, 0.776979, 1.51343, 2.28038", \
            "0.461384, 0.557899, 0.63415, 0.900847, 1.63727, 2.40422", \
            "0.686394, 0.782884, 0.859103, 1.12583, 1.8624, 2.62934", \
            "0.890163, 0.986812, 1.06299, 1.32983, 2.06637, 2.83342", \
            "1.39055, 1.4874, 1.56358, 1.83043, 2.56706, 3.33409" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0512695, 0.144958, 0.240813, 0.610763, 1.66092, 2.75751", \
            "0.0512151, 0.145151, 0.240809, 0.610925, 1.66123, 2.75725", \
            "0.0512944, 0.145185, 0.240815, 0.61109, 1.66108, 2.75763", \
            "0.05144, 0.145317, 0.240773, 0.61071, 1.66151, 2.75718", \
            "0.0518298, 0.145255, 0.240829, 0.611168, 1.66158, 2.75737", \
            "0.0524861, 0.145765, 0.240895, 0.61069, 1.66166, 2.75754" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.396229, 0.479127, 0.53829, 0.733326, 1.2647, 1.81817", \
            "0.431375, 0.514301, 0.573418, 0.768517, 1.29987, 1.85332", \
            "0.538878, 0.621787, 0.680918, 0.87601, 1.40747, 1.96085", \
            "0.744831, 0.827816, 0.886953, 1.08217, 1.61356, 2.16686", \
            "0.928591, 1.01213, 1.07138, 1.2666, 1.79802, 2.35132", \
            "1.35534, 1.44089, 1.50055, 1.69567, 2.22696, 2.78034" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0604633, 0.12214, 0.182794, 0.426195, 1.13811, 1.88349", \
            "0.060515, 0.122173, 0.182739, 0.426512, 1.13815, 1.88368", \
            "0.0605486, 0.122141, 0.18276, 0.426769, 1.13789, 1.88333", \
            "0.0616511, 0.122683, 0.183033, 0.426939, 1.1384, 1.88394", \
            "0.0656324, 0.124363, 0.183892, 0.427132, 1.13849, 1.88367", \
            "0.0748295, 0.128509, 0.186572, 0.427601, 1.13913, 1.88453" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.194666, 0.291201, 0.367417, 0.634161, 1.37062, 2.13748", \
            "0.228033, 0.324463, 0.400669, 0.667427, 1.40389, 2.1709", \
            "0.346955, 0.443553, 0.519729, 0.786605, 1.52318, 2.29029", \
            "0.583237, 0.686041, 0.762879, 1.02985, 1.76653, 2.53375", \
            "0.794624, 0.904771, 0.98303, 1.25024, 1.98677, 2.75396", \
            "1.30679, 1.43158, 1.5117, 1.779, 2.51605, 3.28312" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0513384, 0.145155, 0.240786, 0.610708, 1.66142, 2.75763", \
            "0.0514315, 0.145312, 0.240725, 0.611047, 1.66097, 2.75754", \
            "0.0521762, 0.145753, 0.240986, 0.610846, 1.66142, 2.75733", \
            "0.0625932, 0.150945, 0.243777, 0.611629, 1.6611, 2.75747", \
            "0.0727424, 0.157671, 0.248109, 0.612036, 1.66168, 2.75789", \
            "0.0913199, 0.170863, 0.255181, 0.613571, 1.66265, 2.75827" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.184879, 0.267857, 0.327723, 0.522512, 1.05353, 1.60676", \
            "0.222521, 0.305413, 0.365331, 0.560179, 1.09122, 1.64442", \
            "0.355457, 0.43837, 0.498301, 0.693327, 1.22446, 1.77778", \
            "0.618084, 0.705346, 0.765761, 0.96112, 1.4922, 2.04558", \
            "0.855518, 0.948891, 1.01087, 1.20674, 1.73789, 2.29122", \
            "1.43446, 1.53899, 1.60286, 1.79969, 2.33103, 2.88417" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0478064, 0.114781, 0.177553, 0.42114, 1.13292, 1.87841", \
            "0.0478056, 0.114857, 0.177654, 0.421423, 1.13274, 1.87855", \
            "0.0482089, 0.11524, 0.177833, 0.421259, 1.133, 1.87843", \
            "0.0564062, 0.119077, 0.179903, 0.421913, 1.13324, 1.87813", \
            "0.065429, 0.12574, 0.184456, 0.423052, 1.1332, 1.87875", \
            "0.0813227, 0.136965, 0.191596, 0.424944, 1.13381, 1.87943" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.415421, 0.506768, 0.578778, 0.842624, 1.57878, 2.34592", \
            "0.449009, 0.540388, 0.612362, 0.87626, 1.61241, 2.37944", \
            "0.580005, 0.671347, 0.743335, 1.00712, 1.74316, 2.51024", \
            "0.864512, 0.955756, 1.02765, 1.29129, 2.02745, 2.79457", \
            "1.14998, 1.24003, 1.3114, 1.57495, 2.31093, 3.07818", \
            "1.85421, 1.94015, 2.01065, 2.27318, 3.00917, 3.77599" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.073343, 0.147557, 0.239389, 0.61144, 1.66353, 2.75981", \
            "0.0733546, 0.147598, 0.239406, 0.611326, 1.66335, 2.75949", \
            "0.0733411, 0.147514, 0.239378, 0.611432, 1.6635, 2.75999", \
            "0.0729509, 0.147455, 0.239376, 0.61136, 1.66357, 2.76011", \
            "0.0716661, 0.147249, 0.239325, 0.611305, 1.66371, 2.76027", \
            "0.0703978, 0.147454, 0.239219, 0.611107, 1.66362, 2.76024" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.306908, 0.389871, 0.449236, 0.644491, 1.17593, 1.72925", \
            "0.340427, 0.4235, 0.482844, 0.678103, 1.20957, 1.76293", \
            "0.464465, 0.54746, 0.606707, 0.801908, 1.33346, 1.88677", \
            "0.72327, 0.804924, 0.863783, 1.05871, 1.59013, 2.14354", \
            "0.955298, 1.03442, 1.09237, 1.28688, 1.81831, 2.37148", \
            "1.498, 1.5739, 1.63121, 1.82442, 2.35447, 2.90776" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0610538, 0.122426, 0.182909, 0.426388, 1.13845, 1.88393", \
            "0.0609804, 0.122418, 0.182881, 0.427013, 1.13798, 1.88355", \
            "0.0609184, 0.122358, 0.182878, 0.426358, 1.13793, 1.88384", \
            "0.0598935, 0.122414, 0.182909, 0.426625, 1.13877, 1.8842", \
            "0.0597554, 0.122201, 0.182679, 0.426891, 1.13848, 1.8844", \
            "0.0608257, 0.123476, 0.183301, 0.425664, 1.13763, 1.88422" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0106372, 0.0106126, 0.0106457, 0.0107125, 0.0107592, 0.0107698", \
            "0.0106507, 0.0106259, 0.0106584, 0.0107248, 0.0107718, 0.0107825", \
            "0.0113844, 0.0113586, 0.0113891, 0.0114515, 0.0114981, 0.0115099", \
            "0.0131607, 0.013134, 0.0131629, 0.0132223, 0.0132695, 0.0132849", \
            "0.0148664, 0.0148373, 0.0148634, 0.0149198, 0.0149698, 0.0149871", \
            "0.0191407, 0.0191058, 0.0191269, 0.0191711, 0.0192244, 0.0192491" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011724, 0.0117647, 0.011817, 0.0118963, 0.0119336, 0.0119389", \
            "0.0116352, 0.0116758, 0.0117282, 0.0118071, 0.0118448, 0.0118495", \
            "0.0118392, 0.0118771, 0.0119267, 0.0120063, 0.0120475, 0.0120535", \
            "0.0127673, 0.012775, 0.0128144, 0.0128954, 0.0129477, 0.0129571", \
            "0.0137894, 0.0137732, 0.0138009, 0.0138741, 0.0139337, 0.0139481", \
            "0.0166189, 0.0165449, 0.0165604, 0.0166163, 0.0166785, 0.0166955" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0127376, 0.0127988, 0.0128448, 0.0129145, 0.0129459, 0.0129491", \
            "0.012856, 0.0129168, 0.0129613, 0.0130312, 0.0130632, 0.0130667", \
            "0.0140551, 0.0141142, 0.0141546, 0.0142233, 0.0142583, 0.0142628", \
            "0.0165931, 0.016647, 0.0166815, 0.0167509, 0.0167931, 0.0168009", \
            "0.0189395, 0.018986, 0.0190192, 0.0190849, 0.0191369, 0.0191464", \
            "0.0247306, 0.0247675, 0.0247967, 0.0248523, 0.0249107, 0.0249333" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00974829, 0.00981208, 0.00986081, 0.00992949, 0.00995993, 0.00996354", \
            "0.00963397, 0.0096979, 0.00974625, 0.00981506, 0.00984523, 0.00984888", \
            "0.00982938, 0.00988964, 0.00993507, 0.0100062, 0.0100399, 0.0100442", \
            "0.0109855, 0.0110109, 0.0110485, 0.0111229, 0.0111674, 0.0111761", \
            "0.0122554, 0.0122485, 0.0122754, 0.0123465, 0.0123994, 0.012412", \
            "0.0157844, 0.0157204, 0.015732, 0.0157849, 0.0158462, 0.0158641" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00666635, 0.00673218, 0.0067802, 0.0068475, 0.00687704, 0.0068808", \
            "0.00681434, 0.00687664, 0.00692161, 0.00699072, 0.00702245, 0.00702662", \
            "0.00802238, 0.00807103, 0.00810823, 0.00817999, 0.0082192, 0.0082274", \
            "0.0106735, 0.0106869, 0.0107146, 0.0107853, 0.0108403, 0.0108571", \
            "0.01309, 0.0130718, 0.0130874, 0.0131523, 0.0132153, 0.0132349", \
            "0.018911, 0.0188271, 0.0188264, 0.0188615, 0.0189292, 0.0189606" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00855484, 0.00860768, 0.00865696, 0.00872847, 0.00876338, 0.00876818", \
            "0.00883811, 0.00888491, 0.00893531, 0.0090069, 0.00904369, 0.009049", \
            "0.0103802, 0.0104126, 0.0104566, 0.0105305, 0.0105759, 0.0105843", \
            "0.013556, 0.0135576, 0.0135915, 0.0136666, 0.0137243, 0.0137409", \
            "0.0164661, 0.016423, 0.0164471, 0.016514, 0.0165844, 0.0166073", \
            "0.0234704, 0.0233597, 0.0233734, 0.023416, 0.0234832, 0.0235076" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00914144, 0.00911588, 0.00915279, 0.00922692, 0.00927222, 0.00927992", \
            "0.00932701, 0.00930023, 0.00933607, 0.00940948, 0.00945562, 0.00946411", \
            "0.0107267, 0.0106941, 0.0107251, 0.0107937, 0.0108439, 0.0108545", \
            "0.0139787, 0.0139328, 0.0139575, 0.0140248, 0.0140893, 0.0141038", \
            "0.0171675, 0.0170995, 0.0171098, 0.0171751, 0.0172425, 0.017271", \
            "0.0250016, 0.0248746, 0.024871, 0.0249139, 0.0249758, 0.0250035" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00687495, 0.00695623, 0.00700535, 0.00707138, 0.00709747, 0.00710025", \
            "0.00698117, 0.00705889, 0.00710564, 0.00717367, 0.00720274, 0.00720586", \
            "0.00818912, 0.00824535, 0.00828457, 0.00835734, 0.00839767, 0.00840399", \
            "0.0108336, 0.0108557, 0.010886, 0.0109559, 0.011011, 0.0110239", \
            "0.0132341, 0.0132243, 0.0132437, 0.0133086, 0.0133775, 0.0133942", \
            "0.019028, 0.0189464, 0.0189506, 0.0189886, 0.0190533, 0.0190832" \
          );
        }
      }
    }
    pin (XN) {
      direction : "output";
      function : "!(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.368466, 0.457018, 0.529172, 0.793474, 1.52974, 2.29673", \
            "0.404478, 0.493012, 0.565163, 0.82951, 1.56571, 2.33263", \
            "0.501387, 0.589915, 0.662044, 0.926411, 1.66269, 2.42965", \
            "0.665387, 0.754088, 0.826048, 1.09033, 1.82668, 2.5938", \
            "0.800975, 0.890297, 0.962047, 1.22589, 1.96242, 2.72941", \
            "1.0987, 1.1899, 1.2615, 1.52476, 2.2608, 3.0278" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0608237, 0.142609, 0.237056, 0.61096, 1.66331, 2.75955", \
            "0.0608205, 0.142635, 0.237093, 0.6109, 1.66298, 2.75943", \
            "0.0608654, 0.142664, 0.237135, 0.610923, 1.66302, 2.75934", \
            "0.0629436, 0.143292, 0.237265, 0.611007, 1.66342, 2.75965", \
            "0.0664518, 0.144489, 0.237711, 0.610768, 1.66315, 2.75949", \
            "0.0748646, 0.147478, 0.239091, 0.610867, 1.66291, 2.76009" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.404015, 0.502673, 0.566892, 0.763701, 1.2945, 1.84774", \
            "0.441218, 0.539857, 0.60406, 0.800901, 1.33173, 1.88506", \
            "0.563751, 0.66233, 0.72656, 0.923336, 1.45423, 2.00755", \
            "0.789347, 0.887983, 0.952178, 1.14901, 1.67999, 2.23307", \
            "0.995176, 1.09374, 1.15791, 1.35478, 1.88574, 2.43881", \
            "1.50176, 1.60053, 1.66459, 1.86134, 2.39248, 2.94555" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0632941, 0.130519, 0.188698, 0.423981, 1.13329, 1.87927", \
            "0.063293, 0.130456, 0.188768, 0.424111, 1.13336, 1.87895", \
            "0.0632128, 0.130452, 0.188739, 0.424475, 1.13329, 1.87919", \
            "0.0631655, 0.130485, 0.188594, 0.424105, 1.13391, 1.87881", \
            "0.0634137, 0.13051, 0.188637, 0.424787, 1.13412, 1.87969", \
            "0.063776, 0.130596, 0.18863, 0.423878, 1.13475, 1.88025" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.263323, 0.365112, 0.44263, 0.710066, 1.44644, 2.21346", \
            "0.298518, 0.400279, 0.477812, 0.745213, 1.48158, 2.24867", \
            "0.406682, 0.508144, 0.585623, 0.853062, 1.58958, 2.35663", \
            "0.613411, 0.716008, 0.793328, 1.06053, 1.79727, 2.56431", \
            "0.793184, 0.901857, 0.980003, 1.24726, 1.98387, 2.75112", \
            "1.21245, 1.33317, 1.41318, 1.68076, 2.41779, 3.18474" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0561662, 0.149222, 0.243643, 0.611231, 1.66104, 2.7569", \
            "0.0561029, 0.149326, 0.243505, 0.610977, 1.66102, 2.75722", \
            "0.0557946, 0.149139, 0.243437, 0.611208, 1.66113, 2.75683", \
            "0.0594029, 0.150043, 0.243503, 0.611076, 1.66123, 2.75697", \
            "0.0662306, 0.155167, 0.246189, 0.611526, 1.66139, 2.75701", \
            "0.0791706, 0.165697, 0.252346, 0.612673, 1.66212, 2.75777" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.417517, 0.500995, 0.560377, 0.755922, 1.28751, 1.84082", \
            "0.456112, 0.539596, 0.598966, 0.794505, 1.32611, 1.87946", \
            "0.580076, 0.663447, 0.722779, 0.918305, 1.44995, 2.00341", \
            "0.805012, 0.888396, 0.947691, 1.14314, 1.67475, 2.22818", \
            "1.00893, 1.09235, 1.15161, 1.34693, 1.87873, 2.43217", \
            "1.50918, 1.59265, 1.65195, 1.84726, 2.37917, 2.93274" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0606155, 0.122698, 0.183201, 0.426696, 1.1378, 1.88325", \
            "0.060678, 0.122634, 0.183176, 0.42663, 1.13765, 1.88294", \
            "0.0606238, 0.122722, 0.183233, 0.426455, 1.1382, 1.88369", \
            "0.0607305, 0.122795, 0.183368, 0.427051, 1.13836, 1.88383", \
            "0.0609577, 0.12284, 0.183358, 0.426763, 1.13807, 1.88376", \
            "0.0611785, 0.123053, 0.183468, 0.426824, 1.13897, 1.8844" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.303182, 0.391661, 0.463776, 0.72812, 1.46444, 2.23153", \
            "0.340916, 0.429389, 0.501549, 0.765699, 1.50208, 2.2692", \
            "0.474489, 0.563005, 0.635014, 0.8992, 1.63552, 2.4026", \
            "0.748445, 0.836213, 0.90792, 1.17179, 1.90791, 2.67512", \
            "1.00158, 1.08698, 1.15815, 1.42153, 2.15779, 2.92485", \
            "1.60388, 1.68642, 1.75674, 2.01878, 2.75442, 3.52144" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.060871, 0.142645, 0.237126, 0.610815, 1.66324, 2.75937", \
            "0.0608707, 0.142636, 0.237148, 0.610971, 1.66322, 2.75918", \
            "0.060662, 0.142712, 0.237153, 0.610982, 1.66301, 2.75945", \
            "0.0602197, 0.14263, 0.237065, 0.610984, 1.66322, 2.75977", \
            "0.0599697, 0.14267, 0.237068, 0.610981, 1.66319, 2.75987", \
            "0.0612467, 0.143401, 0.237137, 0.610048, 1.66342, 2.75945" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.313486, 0.397016, 0.456465, 0.651934, 1.18349, 1.73688", \
            "0.346902, 0.430467, 0.48992, 0.685432, 1.21695, 1.77037", \
            "0.467588, 0.551026, 0.610399, 0.805844, 1.33738, 1.89078", \
            "0.724209, 0.806324, 0.865245, 1.06037, 1.59176, 2.14527", \
            "0.956568, 1.03601, 1.09405, 1.28865, 1.81985, 2.37322", \
            "1.50039, 1.57677, 1.63411, 1.8272, 2.35716, 2.91062" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0605353, 0.122681, 0.183051, 0.426848, 1.13778, 1.8837", \
            "0.0605909, 0.122703, 0.183087, 0.426344, 1.13822, 1.88373", \
            "0.0603885, 0.122588, 0.183021, 0.426972, 1.13824, 1.88364", \
            "0.0592947, 0.122491, 0.183035, 0.427021, 1.13833, 1.88389", \
            "0.0589844, 0.12203, 0.182759, 0.426559, 1.138, 1.8838", \
            "0.0603448, 0.123531, 0.183451, 0.425456, 1.13723, 1.88425" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.182523, 0.281783, 0.358907, 0.626054, 1.36242, 2.1293", \
            "0.216199, 0.315299, 0.392414, 0.659513, 1.39586, 2.16293", \
            "0.339824, 0.438366, 0.515444, 0.782786, 1.51931, 2.28635", \
            "0.578623, 0.683402, 0.761251, 1.02868, 1.76534, 2.53254", \
            "0.79006, 0.902197, 0.981532, 1.24926, 1.98598, 2.75311", \
            "1.30153, 1.42817, 1.50944, 1.77747, 2.51417, 3.28136" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0519479, 0.147129, 0.242504, 0.611255, 1.66113, 2.75703", \
            "0.0517922, 0.147232, 0.242463, 0.611142, 1.66105, 2.75743", \
            "0.0518006, 0.147532, 0.242638, 0.611231, 1.66096, 2.7575", \
            "0.0626282, 0.152805, 0.245563, 0.611632, 1.66104, 2.75754", \
            "0.0726873, 0.159553, 0.249706, 0.612624, 1.66127, 2.75722", \
            "0.0917786, 0.1726, 0.256911, 0.614, 1.66226, 2.75774" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.291202, 0.389745, 0.453911, 0.65076, 1.18165, 1.73488", \
            "0.324727, 0.423299, 0.487436, 0.684216, 1.21511, 1.76842", \
            "0.455603, 0.554092, 0.618263, 0.815034, 1.34612, 1.89931", \
            "0.738062, 0.837012, 0.901283, 1.09825, 1.62943, 2.1826", \
            "1.01341, 1.11602, 1.18068, 1.37821, 1.90915, 2.46269", \
            "1.69232, 1.80442, 1.87157, 2.07055, 2.60144, 3.15471" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0631163, 0.130514, 0.188802, 0.42391, 1.13323, 1.8794", \
            "0.0633262, 0.130558, 0.188832, 0.424434, 1.13379, 1.87944", \
            "0.0633252, 0.130646, 0.188895, 0.424382, 1.13346, 1.87902", \
            "0.0646606, 0.131414, 0.189477, 0.424528, 1.13418, 1.87968", \
            "0.0714448, 0.135083, 0.191705, 0.424696, 1.13434, 1.87929", \
            "0.0854866, 0.145956, 0.199341, 0.427365, 1.13484, 1.88036" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011724, 0.0117647, 0.011817, 0.0118963, 0.0119336, 0.0119389", \
            "0.0116352, 0.0116758, 0.0117282, 0.0118071, 0.0118448, 0.0118495", \
            "0.0118392, 0.0118771, 0.0119267, 0.0120063, 0.0120475, 0.0120535", \
            "0.0127673, 0.012775, 0.0128144, 0.0128954, 0.0129477, 0.0129571", \
            "0.0137894, 0.0137732, 0.0138009, 0.0138741, 0.0139337, 0.0139481", \
            "0.0166189, 0.0165449, 0.0165604, 0.0166163, 0.0166785, 0.0166955" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0106372, 0.0106126, 0.0106457, 0.0107125, 0.0107592, 0.0107698", \
            "0.0106507, 0.0106259, 0.0106584, 0.0107248, 0.0107718, 0.0107825", \
            "0.0113844, 0.0113586, 0.0113891, 0.0114515, 0.0114981, 0.0115099", \
            "0.0131607, 0.013134, 0.0131629, 0.0132223, 0.0132695, 0.0132849", \
            "0.0148664, 0.0148373, 0.0148634, 0.0149198, 0.0149698, 0.0149871", \
            "0.0191407, 0.0191058, 0.0191269, 0.0191711, 0.0192244, 0.0192491" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00974829, 0.00981208, 0.00986081, 0.00992949, 0.00995993, 0.00996354", \
            "0.00963397, 0.0096979, 0.00974625, 0.00981506, 0.00984523, 0.00984888", \
            "0.00982938, 0.00988964, 0.00993507, 0.0100062, 0.0100399, 0.0100442", \
            "0.0109855, 0.0110109, 0.0110485, 0.0111229, 0.0111674, 0.0111761", \
            "0.0122554, 0.0122485, 0.0122754, 0.0123465, 0.0123994, 0.012412", \
            "0.0157844, 0.0157204, 0.015732, 0.0157849, 0.0158462, 0.0158641" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0127376, 0.0127988, 0.0128448, 0.0129145, 0.0129459, 0.0129491", \
            "0.012856, 0.0129168, 0.0129613, 0.0130312, 0.0130632, 0.0130667", \
            "0.0140551, 0.0141142, 0.0141546, 0.0142233, 0.0142583, 0.0142628", \
            "0.0165931, 0.016647, 0.0166815, 0.0167509, 0.0167931, 0.0168009", \
            "0.0189395, 0.018986, 0.0190192, 0.0190849, 0.0191369, 0.0191464", \
            "0.0247306, 0.0247675, 0.0247967, 0.0248523, 0.0249107, 0.0249333" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00855484, 0.00860768, 0.00865696, 0.00872847, 0.00876338, 0.00876818", \
            "0.00883811, 0.00888491, 0.00893531, 0.0090069, 0.00904369, 0.009049", \
            "0.0103802, 0.0104126, 0.0104566, 0.0105305, 0.0105759, 0.0105843", \
            "0.013556, 0.0135576, 0.0135915, 0.0136666, 0.0137243, 0.0137409", \
            "0.0164661, 0.016423, 0.0164471, 0.016514, 0.0165844, 0.0166073", \
            "0.0234704, 0.0233597, 0.0233734, 0.023416, 0.0234832, 0.0235076" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00666635, 0.00673218, 0.0067802, 0.0068475, 0.00687704, 0.0068808", \
            "0.00681434, 0.00687664, 0.00692161, 0.00699072, 0.00702245, 0.00702662", \
            "0.00802238, 0.00807103, 0.00810823, 0.00817999, 0.0082192, 0.0082274", \
            "0.0106735, 0.0106869, 0.0107146, 0.0107853, 0.0108403, 0.0108571", \
            "0.01309, 0.0130718, 0.0130874, 0.0131523, 0.0132153, 0.0132349", \
            "0.018911, 0.0188271, 0.0188264, 0.0188615, 0.0189292, 0.0189606" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00687495, 0.00695623, 0.00700535, 0.00707138, 0.00709747, 0.00710025", \
            "0.00698117, 0.00705889, 0.00710564, 0.00717367, 0.00720274, 0.00720586", \
            "0.00818912, 0.00824535, 0.00828457, 0.00835734, 0.00839767, 0.00840399", \
            "0.0108336, 0.0108557, 0.010886, 0.0109559, 0.011011, 0.0110239", \
            "0.0132341, 0.0132243, 0.0132437, 0.0133086, 0.0133775, 0.0133942", \
            "0.019028, 0.0189464, 0.0189506, 0.0189886, 0.0190533, 0.0190832" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00914144, 0.00911588, 0.00915279, 0.00922692, 0.00927222, 0.00927992", \
            "0.00932701, 0.00930023, 0.00933607, 0.00940948, 0.00945562, 0.00946411", \
            "0.0107267, 0.0106941, 0.0107251, 0.0107937, 0.0108439, 0.0108545", \
            "0.0139787, 0.0139328, 0.0139575, 0.0140248, 0.0140893, 0.0141038", \
            "0.0171675, 0.0170995, 0.0171098, 0.0171751, 0.0172425, 0.017271", \
            "0.0250016, 0.0248746, 0.024871, 0.0249139, 0.0249758, 0.0250035" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00292139;
      rise_capacitance : 0.00292145;
      fall_capacitance : 0.00292134;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00345112;
      rise_capacitance : 0.00345105;
      fall_capacitance : 0.00345119;
      max_transition : 2.5074;
    }
  }
}
