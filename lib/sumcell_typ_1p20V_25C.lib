/* sumcell_typ_1p20V_25C.lib  written by sumcell char from ngspice on the extracted cells */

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
  cell (su_xnx2_1) {
    area : 29.0304;
    cell_leakage_power : 254.921;
    leakage_power () {
      value : 212.164;
      when : "!A&!B";
    }
    leakage_power () {
      value : 270.754;
      when : "!A&B";
    }
    leakage_power () {
      value : 239.089;
      when : "A&!B";
    }
    leakage_power () {
      value : 297.678;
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
            "0.3227, 0.382177, 0.428258, 0.596979, 1.06752, 1.55757", \
            "0.36035, 0.419854, 0.465942, 0.634625, 1.10515, 1.59517", \
            "0.471429, 0.530969, 0.576986, 0.745609, 1.21615, 1.70619", \
            "0.662152, 0.721615, 0.767616, 0.936061, 1.40656, 1.89676", \
            "0.835495, 0.895056, 0.941075, 1.10935, 1.57987, 2.07009", \
            "1.26586, 1.32556, 1.3715, 1.53981, 2.01022, 2.50031" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0479215, 0.0947394, 0.154086, 0.394683, 1.07514, 1.78424", \
            "0.0479316, 0.0947526, 0.154083, 0.394658, 1.07524, 1.78444", \
            "0.0479362, 0.0947351, 0.154092, 0.394741, 1.07512, 1.78421", \
            "0.0479918, 0.0947901, 0.154123, 0.394718, 1.07526, 1.78444", \
            "0.0481537, 0.0948131, 0.154158, 0.394662, 1.07543, 1.78456", \
            "0.0484258, 0.0949534, 0.154171, 0.394725, 1.0752, 1.78464" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.161547, 0.212887, 0.248795, 0.365057, 0.681346, 1.01086", \
            "0.195029, 0.246389, 0.282294, 0.398546, 0.714957, 1.04444", \
            "0.279293, 0.330427, 0.366266, 0.482515, 0.798918, 1.12833", \
            "0.408321, 0.463259, 0.499891, 0.616493, 0.93307, 1.26247", \
            "0.512543, 0.5705, 0.607803, 0.724604, 1.04122, 1.37085", \
            "0.747687, 0.811266, 0.849865, 0.967124, 1.28373, 1.61338" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0303094, 0.0698006, 0.1068, 0.253083, 0.679998, 1.12815", \
            "0.0303035, 0.0697887, 0.106859, 0.253063, 0.680318, 1.12792", \
            "0.0305437, 0.0696235, 0.106749, 0.252982, 0.680551, 1.12812", \
            "0.0350217, 0.0733591, 0.109054, 0.25328, 0.681003, 1.12845", \
            "0.0386199, 0.0763967, 0.11105, 0.253904, 0.681349, 1.12861", \
            "0.0453669, 0.082371, 0.11495, 0.254672, 0.682535, 1.12929" \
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
            "0.182959, 0.243619, 0.291825, 0.462162, 0.932783, 1.42281", \
            "0.221811, 0.282486, 0.3307, 0.500999, 0.971631, 1.4617", \
            "0.336012, 0.396613, 0.444812, 0.615197, 1.08587, 1.57584", \
            "0.532504, 0.593203, 0.641389, 0.811777, 1.28255, 1.77261", \
            "0.711044, 0.77182, 0.820012, 0.99039, 1.46111, 1.95117", \
            "1.15385, 1.2148, 1.26295, 1.43333, 1.90428, 2.39427" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0317819, 0.0918233, 0.153881, 0.394369, 1.07406, 1.78281", \
            "0.0317718, 0.0916941, 0.153885, 0.394383, 1.07415, 1.78308", \
            "0.0317336, 0.0918251, 0.153924, 0.394336, 1.0741, 1.78323", \
            "0.032137, 0.0919131, 0.153926, 0.394189, 1.07408, 1.78302", \
            "0.0323983, 0.0919545, 0.153989, 0.394074, 1.07425, 1.78317", \
            "0.0329184, 0.0921272, 0.154051, 0.394161, 1.07414, 1.78305" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.236208, 0.287407, 0.323479, 0.440556, 0.757256, 1.08668", \
            "0.270821, 0.321973, 0.358042, 0.475142, 0.791835, 1.12134", \
            "0.371041, 0.422249, 0.458316, 0.5754, 0.892136, 1.22168", \
            "0.545981, 0.597881, 0.634122, 0.751269, 1.06798, 1.39744", \
            "0.695704, 0.748485, 0.784864, 0.902069, 1.21872, 1.54813", \
            "1.05319, 1.10839, 1.14508, 1.26219, 1.57884, 1.90837" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0369519, 0.0744643, 0.111071, 0.257031, 0.683668, 1.13117", \
            "0.036956, 0.0745065, 0.111071, 0.257205, 0.683762, 1.13112", \
            "0.0371215, 0.0747016, 0.11111, 0.257158, 0.683374, 1.13128", \
            "0.0408245, 0.0761389, 0.111916, 0.257265, 0.68413, 1.13146", \
            "0.0443426, 0.0777889, 0.11315, 0.257204, 0.684163, 1.13185", \
            "0.0511121, 0.0808525, 0.114702, 0.257592, 0.684651, 1.13188" \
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
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.119332, 0.179979, 0.228189, 0.398474, 0.869156, 1.35926", \
            "0.153874, 0.214449, 0.262626, 0.433, 0.903658, 1.39375", \
            "0.213056, 0.273781, 0.32195, 0.492337, 0.96307, 1.45333", \
            "0.271899, 0.333806, 0.38204, 0.552391, 1.02331, 1.51344", \
            "0.478804, 0.548707, 0.59805, 0.768528, 1.23931, 1.72952", \
            "0.66506, 0.74047, 0.790428, 0.960892, 1.43179, 1.9218", \
            "1.12459, 1.20936, 1.26038, 1.43028, 1.90108, 2.39124" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0317608, 0.091813, 0.153824, 0.394348, 1.07415, 1.78301", \
            "0.0319337, 0.0918577, 0.15389, 0.39436, 1.07413, 1.78294", \
            "0.0324819, 0.0922486, 0.153996, 0.394356, 1.07413, 1.78325", \
            "0.0353179, 0.0931767, 0.154664, 0.394447, 1.07419, 1.78329", \
            "0.0459478, 0.100314, 0.15863, 0.395198, 1.07424, 1.78319", \
            "0.0531221, 0.105418, 0.161232, 0.395889, 1.07447, 1.78346", \
            "0.0654826, 0.114911, 0.166078, 0.396285, 1.07483, 1.78385" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.121357, 0.172729, 0.208614, 0.324825, 0.641146, 0.970582", \
            "0.161583, 0.212898, 0.248796, 0.365042, 0.681426, 1.01085", \
            "0.22862, 0.279948, 0.315856, 0.432188, 0.74867, 1.07796", \
            "0.296529, 0.348017, 0.384014, 0.500352, 0.816845, 1.14618", \
            "0.542915, 0.600395, 0.637363, 0.754302, 1.07061, 1.40014", \
            "0.766729, 0.828394, 0.866008, 0.983018, 1.29977, 1.62914", \
            "1.32343, 1.39073, 1.42934, 1.54598, 1.86303, 2.19248" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0301467, 0.0696682, 0.106771, 0.252818, 0.680525, 1.12764", \
            "0.0302277, 0.0697573, 0.106824, 0.253079, 0.680598, 1.1278", \
            "0.0303623, 0.0698619, 0.106918, 0.253112, 0.680657, 1.12768", \
            "0.0312742, 0.0703416, 0.107191, 0.253132, 0.680774, 1.12784", \
            "0.0405506, 0.076109, 0.110726, 0.253781, 0.680859, 1.12818", \
            "0.046465, 0.0802281, 0.113226, 0.254508, 0.681351, 1.12882", \
            "0.056063, 0.0867961, 0.116964, 0.255224, 0.682078, 1.1297" \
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
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.257914, 0.317425, 0.363537, 0.532323, 1.00278, 1.49293", \
            "0.295509, 0.355034, 0.401148, 0.569912, 1.0404, 1.53044", \
            "0.362926, 0.422514, 0.468632, 0.637286, 1.10793, 1.59792", \
            "0.43422, 0.493778, 0.539827, 0.708478, 1.17891, 1.66919", \
            "0.725833, 0.784604, 0.830616, 0.999023, 1.46939, 1.95957", \
            "1.00427, 1.0611, 1.10678, 1.27491, 1.74544, 2.23538", \
            "1.68895, 1.74366, 1.78863, 1.9564, 2.42627, 2.91656" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.047931, 0.0947563, 0.154063, 0.394685, 1.07518, 1.78455", \
            "0.0479393, 0.0947536, 0.154065, 0.394708, 1.07521, 1.78453", \
            "0.0479421, 0.0947494, 0.15407, 0.394715, 1.0754, 1.7845", \
            "0.0478925, 0.0947029, 0.154069, 0.394689, 1.07535, 1.78461", \
            "0.0471875, 0.0945973, 0.154054, 0.394689, 1.07544, 1.78466", \
            "0.0464597, 0.0945585, 0.154022, 0.394707, 1.07551, 1.78463", \
            "0.0464875, 0.0949053, 0.154057, 0.394427, 1.07547, 1.78472" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.18246, 0.23385, 0.270025, 0.38725, 0.704014, 1.03353", \
            "0.218137, 0.269569, 0.305748, 0.422913, 0.739771, 1.06922", \
            "0.280244, 0.331596, 0.367719, 0.484894, 0.801724, 1.13124", \
            "0.344542, 0.395516, 0.431602, 0.548693, 0.865551, 1.19503", \
            "0.57553, 0.62369, 0.65903, 0.775543, 1.09218, 1.42182", \
            "0.774112, 0.820846, 0.855872, 0.97187, 1.2879, 1.61756", \
            "1.25059, 1.29481, 1.3293, 1.44497, 1.76089, 2.08935" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0373925, 0.0746186, 0.111166, 0.25704, 0.683916, 1.13165", \
            "0.0374067, 0.0746451, 0.111204, 0.256845, 0.684192, 1.13166", \
            "0.0372443, 0.0746415, 0.111156, 0.256936, 0.68384, 1.13142", \
            "0.0368922, 0.0745754, 0.111323, 0.256983, 0.684205, 1.13124", \
            "0.0362792, 0.0745273, 0.110753, 0.256868, 0.684472, 1.132", \
            "0.036623, 0.0750722, 0.111192, 0.255617, 0.683554, 1.13195", \
            "0.0376558, 0.0758578, 0.111794, 0.256552, 0.682703, 1.13143" \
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
            "0.0135581, 0.0134592, 0.0134832, 0.0135556, 0.0136175, 0.0136322", \
            "0.0137782, 0.013678, 0.0137013, 0.0137704, 0.0138337, 0.0138489", \
            "0.0154449, 0.015345, 0.0153631, 0.0154256, 0.0154876, 0.0155048", \
            "0.0187974, 0.0186917, 0.0187066, 0.0187584, 0.0188244, 0.0188468", \
            "0.0219587, 0.0218505, 0.0218584, 0.0219012, 0.0219723, 0.0219969", \
            "0.0299016, 0.0297788, 0.0297819, 0.0298201, 0.0298756, 0.0299097" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0147578, 0.014771, 0.0148284, 0.0149269, 0.0149814, 0.0149898", \
            "0.0146958, 0.0147095, 0.0147657, 0.0148639, 0.0149191, 0.0149274", \
            "0.0155894, 0.0155825, 0.0156298, 0.0157273, 0.0157923, 0.0158045", \
            "0.0179203, 0.0178492, 0.0178702, 0.0179519, 0.0180306, 0.0180514", \
            "0.0203103, 0.0201853, 0.0201987, 0.020259, 0.0203371, 0.0203638", \
            "0.0267433, 0.0265291, 0.0265056, 0.0265283, 0.0266098, 0.0266291" \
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
            "0.0159088, 0.0159627, 0.0160175, 0.0161099, 0.0161517, 0.0161566", \
            "0.0164394, 0.0164918, 0.0165439, 0.0166345, 0.0166809, 0.0166866", \
            "0.0191472, 0.0191923, 0.0192372, 0.0193243, 0.0193795, 0.0193883", \
            "0.0241587, 0.02419, 0.0242252, 0.0243101, 0.0243829, 0.0243962", \
            "0.0287837, 0.0288034, 0.0288371, 0.0289074, 0.028995, 0.0290188", \
            "0.0402829, 0.0402874, 0.0403152, 0.0403805, 0.0404572, 0.0404918" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012021, 0.0120776, 0.0121368, 0.0122237, 0.0122626, 0.012267", \
            "0.0119078, 0.0119648, 0.0120231, 0.0121102, 0.0121498, 0.0121543", \
            "0.0129192, 0.0129483, 0.0129999, 0.0130918, 0.013144, 0.0131512", \
            "0.01568, 0.0156192, 0.0156477, 0.0157276, 0.0158007, 0.0158166", \
            "0.0185008, 0.018385, 0.0183956, 0.0184603, 0.0185344, 0.0185573", \
            "0.026075, 0.0258785, 0.0258626, 0.0258878, 0.0259612, 0.0259853" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00843424, 0.00849379, 0.00855208, 0.00863724, 0.00868068, 0.00868546", \
            "0.00895353, 0.00900271, 0.00905803, 0.00914571, 0.00919223, 0.00919791", \
            "0.0103293, 0.0103601, 0.0104029, 0.0104899, 0.0105506, 0.0105615", \
            "0.0117775, 0.0117829, 0.0118198, 0.0119038, 0.0119694, 0.0119851", \
            "0.0170532, 0.016969, 0.0169853, 0.0170482, 0.0171363, 0.0171606", \
            "0.0217791, 0.0216239, 0.0216229, 0.0216598, 0.0217487, 0.0217813", \
            "0.0333753, 0.0330943, 0.0330584, 0.0330508, 0.0331108, 0.0331453" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0109189, 0.0109468, 0.0109992, 0.011089, 0.0111432, 0.0111517", \
            "0.011764, 0.0117813, 0.0118314, 0.011923, 0.0119813, 0.0119926", \
            "0.0134964, 0.0134954, 0.0135409, 0.0136361, 0.0137036, 0.0137178", \
            "0.0152946, 0.0152712, 0.0153136, 0.0154016, 0.0154751, 0.0154932", \
            "0.0219374, 0.0218195, 0.0218349, 0.0219221, 0.0220143, 0.0220346", \
            "0.0279241, 0.0277539, 0.0277502, 0.0277961, 0.0278917, 0.0279304", \
            "0.0426671, 0.0423582, 0.04234, 0.0423395, 0.0424246, 0.0424624" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0120082, 0.0119061, 0.011932, 0.0120119, 0.0120793, 0.0120923", \
            "0.0126724, 0.0125688, 0.0125922, 0.0126705, 0.01274, 0.0127543", \
            "0.0142824, 0.0141748, 0.0141933, 0.0142698, 0.0143406, 0.0143586", \
            "0.0160644, 0.0159515, 0.0159633, 0.0160312, 0.0161092, 0.0161295", \
            "0.0232817, 0.0231272, 0.0231319, 0.0231838, 0.0232711, 0.0233022", \
            "0.0300785, 0.0298666, 0.029853, 0.0298868, 0.0299722, 0.0300122", \
            "0.046883, 0.0465806, 0.0465393, 0.0465455, 0.0466076, 0.0466379" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00857874, 0.00865677, 0.00871641, 0.00879885, 0.00884015, 0.00884328", \
            "0.00906536, 0.00913296, 0.0091878, 0.00927252, 0.00932298, 0.00932861", \
            "0.0104456, 0.0104872, 0.0105329, 0.0106173, 0.0106824, 0.0106933", \
            "0.0118949, 0.0119059, 0.0119476, 0.0120275, 0.0120989, 0.0121152", \
            "0.0171466, 0.0170655, 0.0170812, 0.0171476, 0.017239, 0.0172599", \
            "0.0218434, 0.0216964, 0.0216919, 0.0217308, 0.0218228, 0.02186", \
            "0.0333645, 0.0330883, 0.0330474, 0.0330477, 0.0331043, 0.0331418" \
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
            "0.227287, 0.2841, 0.330278, 0.499379, 0.969899, 1.45998", \
            "0.260759, 0.317573, 0.363761, 0.532848, 1.00343, 1.49348", \
            "0.343844, 0.400713, 0.446889, 0.615944, 1.08646, 1.57666", \
            "0.472743, 0.530498, 0.57646, 0.745208, 1.21592, 1.70596", \
            "0.576924, 0.635679, 0.681604, 0.850102, 1.32051, 1.81082", \
            "0.811783, 0.87282, 0.918624, 1.08662, 1.55697, 2.04698" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0392748, 0.0913351, 0.15248, 0.394438, 1.07505, 1.78435", \
            "0.0392799, 0.0913384, 0.152504, 0.394421, 1.07499, 1.78413", \
            "0.039636, 0.0914496, 0.152567, 0.394468, 1.07507, 1.78399", \
            "0.0433918, 0.0927038, 0.152984, 0.394372, 1.07522, 1.78441", \
            "0.0465676, 0.0938926, 0.153561, 0.39438, 1.07519, 1.78445", \
            "0.0528372, 0.0965316, 0.154657, 0.394524, 1.07525, 1.78414" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.257664, 0.318082, 0.356379, 0.473789, 0.790115, 1.11954", \
            "0.295352, 0.355758, 0.394067, 0.511454, 0.8278, 1.15722", \
            "0.406465, 0.46684, 0.505162, 0.622551, 0.938873, 1.26836", \
            "0.597357, 0.657626, 0.695896, 0.813304, 1.12962, 1.4591", \
            "0.770858, 0.831203, 0.869475, 0.986865, 1.30314, 1.63267", \
            "1.20161, 1.26198, 1.30023, 1.4176, 1.73403, 2.06334" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.039562, 0.0786939, 0.113199, 0.254628, 0.680916, 1.12819", \
            "0.0394438, 0.0786898, 0.113206, 0.254616, 0.680913, 1.12848", \
            "0.0395507, 0.0787123, 0.11319, 0.254778, 0.681111, 1.12871", \
            "0.0395915, 0.0786242, 0.113072, 0.254781, 0.68079, 1.12867", \
            "0.0397001, 0.0787479, 0.113091, 0.254221, 0.681558, 1.12857", \
            "0.0399014, 0.0788239, 0.113152, 0.254597, 0.681015, 1.12917" \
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
            "0.158493, 0.222884, 0.271816, 0.442459, 0.91312, 1.40318", \
            "0.193189, 0.257528, 0.306444, 0.477125, 0.947772, 1.43792", \
            "0.294901, 0.358578, 0.407415, 0.578074, 1.0489, 1.53894", \
            "0.467385, 0.536055, 0.585288, 0.755981, 1.2268, 1.71694", \
            "0.615116, 0.687921, 0.737645, 0.908394, 1.37926, 1.86943", \
            "0.969993, 1.04986, 1.10062, 1.27111, 1.7421, 2.23218" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.035308, 0.0945581, 0.155586, 0.394361, 1.07398, 1.78276", \
            "0.0351659, 0.0945576, 0.155534, 0.394627, 1.07386, 1.78301", \
            "0.0350942, 0.0943728, 0.155438, 0.394475, 1.07396, 1.78305", \
            "0.0419428, 0.0982779, 0.157225, 0.394706, 1.07401, 1.78279", \
            "0.0466405, 0.101808, 0.159117, 0.394993, 1.07413, 1.78326", \
            "0.0540611, 0.10822, 0.162657, 0.395346, 1.07444, 1.7833" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.250397, 0.30189, 0.338102, 0.455433, 0.772249, 1.10181", \
            "0.289251, 0.340709, 0.376927, 0.494256, 0.811123, 1.14065", \
            "0.403376, 0.454825, 0.490989, 0.608309, 0.925138, 1.25467", \
            "0.599974, 0.651487, 0.687577, 0.804859, 1.12186, 1.45143", \
            "0.778421, 0.829955, 0.8661, 0.98336, 1.30036, 1.63003", \
            "1.22115, 1.2727, 1.30885, 1.42602, 1.74323, 2.07273" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0371361, 0.0748459, 0.111243, 0.256969, 0.683708, 1.13123", \
            "0.0371356, 0.0748047, 0.111448, 0.256895, 0.683624, 1.13127", \
            "0.0371316, 0.0748829, 0.111336, 0.257148, 0.683406, 1.13138", \
            "0.0373456, 0.0750029, 0.111455, 0.25714, 0.683916, 1.13156", \
            "0.0374403, 0.0750919, 0.111554, 0.256989, 0.684169, 1.13103", \
            "0.037658, 0.075067, 0.111553, 0.257243, 0.684131, 1.13181" \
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
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.186872, 0.243652, 0.289832, 0.458893, 0.929421, 1.41963", \
            "0.227186, 0.283953, 0.330097, 0.499158, 0.969683, 1.45989", \
            "0.294532, 0.351294, 0.397411, 0.566413, 1.03696, 1.52719", \
            "0.363555, 0.420163, 0.466293, 0.635169, 1.1058, 1.59598", \
            "0.624177, 0.678684, 0.724307, 0.892964, 1.36351, 1.85348", \
            "0.856403, 0.909897, 0.955121, 1.12291, 1.5935, 2.08357", \
            "1.42408, 1.4754, 1.52042, 1.68743, 2.15739, 2.6476" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0393096, 0.0913573, 0.152537, 0.394423, 1.07511, 1.78425", \
            "0.039294, 0.0913928, 0.152509, 0.394431, 1.07517, 1.78437", \
            "0.0392432, 0.0913549, 0.152514, 0.394447, 1.07522, 1.78435", \
            "0.039107, 0.0913591, 0.152533, 0.394452, 1.07504, 1.78428", \
            "0.038671, 0.091394, 0.152532, 0.394383, 1.07521, 1.7841", \
            "0.0392403, 0.0916662, 0.152413, 0.394066, 1.07519, 1.78449", \
            "0.0403267, 0.0922968, 0.152806, 0.394021, 1.07475, 1.78434" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.186836, 0.238419, 0.274663, 0.391964, 0.708722, 1.03823", \
            "0.22162, 0.273175, 0.309421, 0.426702, 0.743503, 1.07293", \
            "0.282149, 0.333624, 0.369781, 0.487013, 0.803807, 1.13336", \
            "0.345682, 0.396769, 0.432871, 0.550047, 0.866863, 1.19633", \
            "0.576797, 0.625071, 0.660401, 0.776888, 1.09361, 1.42306", \
            "0.775962, 0.822806, 0.857925, 0.973806, 1.28975, 1.61932", \
            "1.25428, 1.29866, 1.33322, 1.44882, 1.76451, 2.09293" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.037115, 0.0747679, 0.111191, 0.256849, 0.683914, 1.13107", \
            "0.037104, 0.0747848, 0.111165, 0.257055, 0.683749, 1.13131", \
            "0.0369356, 0.0747237, 0.111178, 0.257032, 0.683818, 1.13129", \
            "0.0364597, 0.0746306, 0.111234, 0.256808, 0.684073, 1.131", \
            "0.0357981, 0.0743142, 0.110731, 0.256832, 0.683725, 1.13177", \
            "0.0361407, 0.0748949, 0.111221, 0.255431, 0.683936, 1.13171", \
            "0.0372236, 0.0757846, 0.111706, 0.256588, 0.682175, 1.12998" \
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
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.111094, 0.173545, 0.222263, 0.392763, 0.863437, 1.35351", \
            "0.147088, 0.209281, 0.257921, 0.428489, 0.899311, 1.38932", \
            "0.20862, 0.270547, 0.31918, 0.489755, 0.960662, 1.45069", \
            "0.268309, 0.33144, 0.380193, 0.550819, 1.02175, 1.51175", \
            "0.475493, 0.54653, 0.596437, 0.767229, 1.23822, 1.72835", \
            "0.66128, 0.737936, 0.788401, 0.959249, 1.43018, 1.92033", \
            "1.11891, 1.20516, 1.25665, 1.42697, 1.89786, 2.3878" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0323164, 0.0930347, 0.154738, 0.394246, 1.07403, 1.78316", \
            "0.0321149, 0.0930402, 0.154806, 0.394382, 1.07407, 1.78319", \
            "0.0322605, 0.0932401, 0.154832, 0.39434, 1.074, 1.78288", \
            "0.0353468, 0.0942307, 0.15557, 0.394481, 1.07403, 1.783", \
            "0.0460631, 0.101377, 0.159629, 0.395295, 1.0742, 1.78289", \
            "0.0536059, 0.106507, 0.162333, 0.39592, 1.07432, 1.78322", \
            "0.065909, 0.116068, 0.167188, 0.396509, 1.07491, 1.78369" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.192914, 0.253253, 0.291551, 0.408955, 0.725287, 1.05475", \
            "0.230505, 0.29082, 0.329101, 0.446498, 0.762802, 1.09224", \
            "0.297886, 0.358198, 0.396496, 0.513954, 0.830399, 1.15967", \
            "0.369003, 0.429359, 0.467568, 0.584986, 0.901338, 1.23091", \
            "0.655583, 0.717454, 0.756045, 0.873592, 1.1901, 1.51961", \
            "0.924485, 0.989935, 1.02934, 1.14724, 1.46366, 1.7932", \
            "1.59726, 1.66779, 1.7078, 1.82627, 2.14286, 2.47261" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0394307, 0.0787233, 0.113184, 0.254488, 0.681027, 1.12884", \
            "0.0395683, 0.0787017, 0.11322, 0.254794, 0.680966, 1.12893", \
            "0.0395541, 0.078775, 0.113289, 0.254827, 0.681352, 1.12902", \
            "0.0395913, 0.0788702, 0.113299, 0.25483, 0.681343, 1.12849", \
            "0.0433814, 0.080691, 0.114443, 0.254878, 0.681715, 1.12911", \
            "0.0485659, 0.0847567, 0.117172, 0.255453, 0.681282, 1.12865", \
            "0.0569447, 0.0904184, 0.120627, 0.256944, 0.682413, 1.13041" \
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
            "0.0147578, 0.014771, 0.0148284, 0.0149269, 0.0149814, 0.0149898", \
            "0.0146958, 0.0147095, 0.0147657, 0.0148639, 0.0149191, 0.0149274", \
            "0.0155894, 0.0155825, 0.0156298, 0.0157273, 0.0157923, 0.0158045", \
            "0.0179203, 0.0178492, 0.0178702, 0.0179519, 0.0180306, 0.0180514", \
            "0.0203103, 0.0201853, 0.0201987, 0.020259, 0.0203371, 0.0203638", \
            "0.0267433, 0.0265291, 0.0265056, 0.0265283, 0.0266098, 0.0266291" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0135581, 0.0134592, 0.0134832, 0.0135556, 0.0136175, 0.0136322", \
            "0.0137782, 0.013678, 0.0137013, 0.0137704, 0.0138337, 0.0138489", \
            "0.0154449, 0.015345, 0.0153631, 0.0154256, 0.0154876, 0.0155048", \
            "0.0187974, 0.0186917, 0.0187066, 0.0187584, 0.0188244, 0.0188468", \
            "0.0219587, 0.0218505, 0.0218584, 0.0219012, 0.0219723, 0.0219969", \
            "0.0299016, 0.0297788, 0.0297819, 0.0298201, 0.0298756, 0.0299097" \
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
            "0.012021, 0.0120776, 0.0121368, 0.0122237, 0.0122626, 0.012267", \
            "0.0119078, 0.0119648, 0.0120231, 0.0121102, 0.0121498, 0.0121543", \
            "0.0129192, 0.0129483, 0.0129999, 0.0130918, 0.013144, 0.0131512", \
            "0.01568, 0.0156192, 0.0156477, 0.0157276, 0.0158007, 0.0158166", \
            "0.0185008, 0.018385, 0.0183956, 0.0184603, 0.0185344, 0.0185573", \
            "0.026075, 0.0258785, 0.0258626, 0.0258878, 0.0259612, 0.0259853" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0159088, 0.0159627, 0.0160175, 0.0161099, 0.0161517, 0.0161566", \
            "0.0164394, 0.0164918, 0.0165439, 0.0166345, 0.0166809, 0.0166866", \
            "0.0191472, 0.0191923, 0.0192372, 0.0193243, 0.0193795, 0.0193883", \
            "0.0241587, 0.02419, 0.0242252, 0.0243101, 0.0243829, 0.0243962", \
            "0.0287837, 0.0288034, 0.0288371, 0.0289074, 0.028995, 0.0290188", \
            "0.0402829, 0.0402874, 0.0403152, 0.0403805, 0.0404572, 0.0404918" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0109189, 0.0109468, 0.0109992, 0.011089, 0.0111432, 0.0111517", \
            "0.011764, 0.0117813, 0.0118314, 0.011923, 0.0119813, 0.0119926", \
            "0.0134964, 0.0134954, 0.0135409, 0.0136361, 0.0137036, 0.0137178", \
            "0.0152946, 0.0152712, 0.0153136, 0.0154016, 0.0154751, 0.0154932", \
            "0.0219374, 0.0218195, 0.0218349, 0.0219221, 0.0220143, 0.0220346", \
            "0.0279241, 0.0277539, 0.0277502, 0.0277961, 0.0278917, 0.0279304", \
            "0.0426671, 0.0423582, 0.04234, 0.0423395, 0.0424246, 0.0424624" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00843424, 0.00849379, 0.00855208, 0.00863724, 0.00868068, 0.00868546", \
            "0.00895353, 0.00900271, 0.00905803, 0.00914571, 0.00919223, 0.00919791", \
            "0.0103293, 0.0103601, 0.0104029, 0.0104899, 0.0105506, 0.0105615", \
            "0.0117775, 0.0117829, 0.0118198, 0.0119038, 0.0119694, 0.0119851", \
            "0.0170532, 0.016969, 0.0169853, 0.0170482, 0.0171363, 0.0171606", \
            "0.0217791, 0.0216239, 0.0216229, 0.0216598, 0.0217487, 0.0217813", \
            "0.0333753, 0.0330943, 0.0330584, 0.0330508, 0.0331108, 0.0331453" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00857874, 0.00865677, 0.00871641, 0.00879885, 0.00884015, 0.00884328", \
            "0.00906536, 0.00913296, 0.0091878, 0.00927252, 0.00932298, 0.00932861", \
            "0.0104456, 0.0104872, 0.0105329, 0.0106173, 0.0106824, 0.0106933", \
            "0.0118949, 0.0119059, 0.0119476, 0.0120275, 0.0120989, 0.0121152", \
            "0.0171466, 0.0170655, 0.0170812, 0.0171476, 0.017239, 0.0172599", \
            "0.0218434, 0.0216964, 0.0216919, 0.0217308, 0.0218228, 0.02186", \
            "0.0333645, 0.0330883, 0.0330474, 0.0330477, 0.0331043, 0.0331418" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0120082, 0.0119061, 0.011932, 0.0120119, 0.0120793, 0.0120923", \
            "0.0126724, 0.0125688, 0.0125922, 0.0126705, 0.01274, 0.0127543", \
            "0.0142824, 0.0141748, 0.0141933, 0.0142698, 0.0143406, 0.0143586", \
            "0.0160644, 0.0159515, 0.0159633, 0.0160312, 0.0161092, 0.0161295", \
            "0.0232817, 0.0231272, 0.0231319, 0.0231838, 0.0232711, 0.0233022", \
            "0.0300785, 0.0298666, 0.029853, 0.0298868, 0.0299722, 0.0300122", \
            "0.046883, 0.0465806, 0.0465393, 0.0465455, 0.0466076, 0.0466379" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00302095;
      rise_capacitance : 0.00302091;
      fall_capacitance : 0.00302099;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00353854;
      rise_capacitance : 0.0035388;
      fall_capacitance : 0.00353827;
      max_transition : 2.5074;
    }
  }
}
