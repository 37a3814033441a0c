/* atslice_ss_1p08V_125C: written by atslice.liberty from our ngspice runs on the extracted netlists. */
library (atslice_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (atslice_ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : atslice_ss_1p08V_125C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.6");
    index_2 ("0.005, 0.01, 0.02, 0.03, 0.04");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.6");
    index_2 ("0.005, 0.01, 0.02, 0.03, 0.04");
  }
  cell (atslice_maj3_1) {
    area : 14.5152;
    cell_leakage_power : 907.868;
    leakage_power () {
      value : 514.703;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 621.638;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 629.733;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1480.46;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 614.152;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1236.88;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1387.21;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 778.17;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00506878;
      rise_capacitance : 0.00509493;
      fall_capacitance : 0.00504262;
      max_transition : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00458852;
      rise_capacitance : 0.00463308;
      fall_capacitance : 0.00454395;
      max_transition : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00619752;
      rise_capacitance : 0.00623277;
      fall_capacitance : 0.00616228;
      max_transition : 0.6;
    }
    pin (X) {
      direction : output;
      function : "(A&B)|(A&C)|(B&C)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        when : "!B&C";
        sdf_cond : "B == 1'b0 && C == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.19392, 0.22519, 0.278559, 0.328592, 0.377757", \
            "0.203876, 0.235104, 0.288452, 0.338479, 0.387638", \
            "0.222166, 0.253321, 0.306627, 0.356652, 0.405808", \
            "0.261824, 0.292922, 0.346212, 0.396253, 0.445433", \
            "0.398739, 0.433765, 0.490127, 0.541338, 0.59077" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0693546, 0.0995796, 0.163068, 0.229384, 0.297143", \
            "0.0692883, 0.0995192, 0.162999, 0.229307, 0.297064", \
            "0.0692238, 0.0994708, 0.162948, 0.229234, 0.296988", \
            "0.069499, 0.0995853, 0.162992, 0.229203, 0.296943", \
            "0.0846726, 0.112034, 0.171145, 0.23457, 0.300525" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.205088, 0.23862, 0.295663, 0.348579, 0.400226", \
            "0.214577, 0.248077, 0.305106, 0.358015, 0.409652", \
            "0.232013, 0.265452, 0.322462, 0.375374, 0.427017", \
            "0.269607, 0.302965, 0.359973, 0.41292, 0.464591", \
            "0.390652, 0.427581, 0.488211, 0.542966, 0.595145" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0711231, 0.102251, 0.165086, 0.229781, 0.29585", \
            "0.071089, 0.102196, 0.165014, 0.229701, 0.29578", \
            "0.0710375, 0.102185, 0.164983, 0.229653, 0.295708", \
            "0.0711568, 0.102282, 0.165007, 0.229633, 0.29568", \
            "0.0838239, 0.114165, 0.174551, 0.236652, 0.300775" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B&!C";
        sdf_cond : "B == 1'b1 && C == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.200939, 0.231249, 0.283969, 0.333892, 0.383098", \
            "0.211184, 0.241465, 0.29417, 0.344089, 0.393291", \
            "0.229455, 0.259677, 0.312348, 0.362261, 0.411459", \
            "0.268819, 0.298954, 0.35158, 0.401496, 0.450709", \
            "0.409965, 0.44307, 0.498091, 0.548825, 0.598153" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0665291, 0.097388, 0.161839, 0.228798, 0.296993", \
            "0.0664629, 0.0973387, 0.161782, 0.228739, 0.296935", \
            "0.0664417, 0.0972889, 0.161714, 0.22867, 0.296873", \
            "0.0665039, 0.0973357, 0.161724, 0.22863, 0.296821", \
            "0.078051, 0.10697, 0.167993, 0.232692, 0.299473" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.206878, 0.242161, 0.30086, 0.354468, 0.406395", \
            "0.216203, 0.251451, 0.310137, 0.363735, 0.415653", \
            "0.23363, 0.268814, 0.327492, 0.381102, 0.433027", \
            "0.271259, 0.306405, 0.36512, 0.41878, 0.470743", \
            "0.39161, 0.43094, 0.493786, 0.549362, 0.601941" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0757456, 0.106605, 0.168615, 0.23239, 0.297678", \
            "0.0757059, 0.106565, 0.16855, 0.232309, 0.297584", \
            "0.075719, 0.106582, 0.168526, 0.232259, 0.297523", \
            "0.0760395, 0.106833, 0.168642, 0.232299, 0.297516", \
            "0.0912313, 0.120685, 0.179396, 0.240181, 0.303284" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.200939, 0.231249, 0.283969, 0.333892, 0.383098", \
            "0.211184, 0.241465, 0.29417, 0.344089, 0.393291", \
            "0.229455, 0.259677, 0.312348, 0.362261, 0.411459", \
            "0.268819, 0.298954, 0.35158, 0.401496, 0.450709", \
            "0.409965, 0.44307, 0.498091, 0.548825, 0.598153" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0665291, 0.097388, 0.161839, 0.228798, 0.296993", \
            "0.0664629, 0.0973387, 0.161782, 0.228739, 0.296935", \
            "0.0664417, 0.0972889, 0.161714, 0.22867, 0.296873", \
            "0.0665039, 0.0973357, 0.161724, 0.22863, 0.296821", \
            "0.078051, 0.10697, 0.167993, 0.232692, 0.299473" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.206878, 0.242161, 0.30086, 0.354468, 0.406395", \
            "0.216203, 0.251451, 0.310137, 0.363735, 0.415653", \
            "0.23363, 0.268814, 0.327492, 0.381102, 0.433027", \
            "0.271259, 0.306405, 0.36512, 0.41878, 0.470743", \
            "0.39161, 0.43094, 0.493786, 0.549362, 0.601941" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0757456, 0.106605, 0.168615, 0.23239, 0.297678", \
            "0.0757059, 0.106565, 0.16855, 0.232309, 0.297584", \
            "0.075719, 0.106582, 0.168526, 0.232259, 0.297523", \
            "0.0760395, 0.106833, 0.168642, 0.232299, 0.297516", \
            "0.0912313, 0.120685, 0.179396, 0.240181, 0.303284" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A&C";
        sdf_cond : "A == 1'b0 && C == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.198905, 0.228275, 0.280319, 0.33011, 0.379331", \
            "0.211425, 0.240783, 0.292809, 0.342587, 0.391798", \
            "0.230983, 0.260317, 0.312336, 0.362112, 0.411321", \
            "0.269845, 0.299136, 0.351143, 0.400929, 0.45015", \
            "0.408367, 0.439277, 0.492352, 0.542446, 0.591745" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0643253, 0.0954129, 0.160653, 0.228207, 0.296794", \
            "0.064211, 0.0954108, 0.16062, 0.228139, 0.296708", \
            "0.0642967, 0.0953587, 0.160578, 0.228116, 0.296688", \
            "0.0643515, 0.0954054, 0.160599, 0.228113, 0.296678", \
            "0.0712194, 0.10077, 0.163739, 0.230042, 0.2979" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.205299, 0.2389, 0.295971, 0.348895, 0.400546", \
            "0.216929, 0.250522, 0.307584, 0.360501, 0.412141", \
            "0.234344, 0.267918, 0.324982, 0.377906, 0.429548", \
            "0.268232, 0.301793, 0.35889, 0.411846, 0.463511", \
            "0.379354, 0.415285, 0.47444, 0.528272, 0.58027" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0718386, 0.102663, 0.165243, 0.229829, 0.295836", \
            "0.0718309, 0.102639, 0.16519, 0.229778, 0.295779", \
            "0.0718824, 0.102661, 0.165174, 0.229759, 0.29576", \
            "0.0721052, 0.102823, 0.165243, 0.229783, 0.295771", \
            "0.081376, 0.110632, 0.170853, 0.233719, 0.298573" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A&!C";
        sdf_cond : "A == 1'b1 && C == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.196724, 0.22718, 0.279917, 0.329824, 0.379017", \
            "0.208934, 0.239367, 0.292093, 0.341987, 0.39117", \
            "0.228245, 0.25866, 0.311368, 0.361263, 0.410447", \
            "0.266899, 0.297283, 0.349991, 0.399901, 0.449099", \
            "0.403151, 0.435625, 0.489796, 0.540158, 0.589488" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.067738, 0.0979836, 0.162041, 0.228856, 0.29699", \
            "0.0676955, 0.0979579, 0.161986, 0.228776, 0.296915", \
            "0.0677096, 0.0979526, 0.161977, 0.228766, 0.296882", \
            "0.0678614, 0.0980495, 0.162011, 0.228772, 0.296876", \
            "0.0766492, 0.104761, 0.166061, 0.231301, 0.298534" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.190627, 0.221686, 0.276469, 0.328541, 0.379878", \
            "0.202467, 0.233519, 0.288296, 0.340363, 0.391693", \
            "0.220014, 0.251046, 0.305824, 0.3579, 0.409234", \
            "0.253898, 0.284909, 0.339711, 0.391815, 0.443171", \
            "0.361629, 0.3947, 0.451209, 0.504049, 0.555719" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0645472, 0.0958387, 0.159972, 0.225977, 0.293064", \
            "0.0644635, 0.095847, 0.15994, 0.225948, 0.29301", \
            "0.0645293, 0.0958499, 0.159925, 0.225938, 0.292998", \
            "0.0647024, 0.0959422, 0.159956, 0.225952, 0.293003", \
            "0.0727593, 0.102723, 0.164782, 0.229305, 0.295383" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.198905, 0.228275, 0.280319, 0.33011, 0.379331", \
            "0.211425, 0.240783, 0.292809, 0.342587, 0.391798", \
            "0.230983, 0.260317, 0.312336, 0.362112, 0.411321", \
            "0.269845, 0.299136, 0.351143, 0.400929, 0.45015", \
            "0.408367, 0.439277, 0.492352, 0.542446, 0.591745" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0643253, 0.0954129, 0.160653, 0.228207, 0.296794", \
            "0.064211, 0.0954108, 0.16062, 0.228139, 0.296708", \
            "0.0642967, 0.0953587, 0.160578, 0.228116, 0.296688", \
            "0.0643515, 0.0954054, 0.160599, 0.228113, 0.296678", \
            "0.0712194, 0.10077, 0.163739, 0.230042, 0.2979" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.205299, 0.2389, 0.295971, 0.348895, 0.400546", \
            "0.216929, 0.250522, 0.307584, 0.360501, 0.412141", \
            "0.234344, 0.267918, 0.324982, 0.377906, 0.429548", \
            "0.268232, 0.301793, 0.35889, 0.411846, 0.463511", \
            "0.379354, 0.415285, 0.47444, 0.528272, 0.58027" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0718386, 0.102663, 0.165243, 0.229829, 0.295836", \
            "0.0718309, 0.102639, 0.16519, 0.229778, 0.295779", \
            "0.0718824, 0.102661, 0.165174, 0.229759, 0.29576", \
            "0.0721052, 0.102823, 0.165243, 0.229783, 0.295771", \
            "0.081376, 0.110632, 0.170853, 0.233719, 0.298573" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "!A&B";
        sdf_cond : "A == 1'b0 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.212984, 0.242412, 0.29451, 0.344307, 0.393522", \
            "0.22309, 0.252493, 0.304576, 0.354368, 0.403577", \
            "0.241191, 0.270544, 0.322594, 0.372379, 0.421584", \
            "0.280194, 0.30947, 0.361466, 0.41125, 0.460469", \
            "0.427413, 0.458657, 0.512228, 0.562393, 0.611669" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0643507, 0.0954892, 0.160736, 0.228296, 0.296887", \
            "0.0643163, 0.0954428, 0.160676, 0.228228, 0.296815", \
            "0.0643076, 0.0953659, 0.16061, 0.228161, 0.296747", \
            "0.0643488, 0.0954363, 0.16062, 0.228126, 0.296696", \
            "0.0732966, 0.102407, 0.164857, 0.230799, 0.298383" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.212912, 0.248134, 0.306741, 0.360279, 0.412151", \
            "0.223054, 0.258256, 0.316865, 0.370404, 0.422272", \
            "0.239228, 0.274375, 0.33299, 0.386549, 0.438433", \
            "0.272298, 0.307413, 0.366078, 0.419694, 0.471621", \
            "0.375772, 0.41486, 0.477814, 0.533813, 0.586614" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0754979, 0.106444, 0.168481, 0.232274, 0.297561", \
            "0.0754645, 0.106417, 0.168439, 0.232222, 0.297502", \
            "0.0754929, 0.106448, 0.168444, 0.23221, 0.297481", \
            "0.0757291, 0.106629, 0.168532, 0.232244, 0.297491", \
            "0.0878761, 0.118982, 0.17936, 0.240642, 0.30388" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "A&!B";
        sdf_cond : "A == 1'b1 && B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.199781, 0.231001, 0.284301, 0.334275, 0.38339", \
            "0.210207, 0.241395, 0.294679, 0.344649, 0.393755", \
            "0.227795, 0.258923, 0.312185, 0.362165, 0.411282", \
            "0.26494, 0.296011, 0.349269, 0.399282, 0.448438", \
            "0.392707, 0.427138, 0.483361, 0.534697, 0.584201" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0690968, 0.0993984, 0.162936, 0.229261, 0.297027", \
            "0.0690427, 0.0993425, 0.162875, 0.229187, 0.296947", \
            "0.0690772, 0.0993191, 0.16286, 0.22916, 0.296919", \
            "0.0691884, 0.099497, 0.162927, 0.229184, 0.296911", \
            "0.0807753, 0.109683, 0.170335, 0.23428, 0.300487" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.200344, 0.231455, 0.286248, 0.338294, 0.389604", \
            "0.20984, 0.24093, 0.295718, 0.347761, 0.399063", \
            "0.227091, 0.258131, 0.31291, 0.364962, 0.416273", \
            "0.264133, 0.295106, 0.34989, 0.401986, 0.453332", \
            "0.385394, 0.418721, 0.475833, 0.529276, 0.580995" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0645793, 0.0958622, 0.160035, 0.22606, 0.29316", \
            "0.0645591, 0.0958191, 0.159971, 0.226, 0.293091", \
            "0.0645659, 0.0958364, 0.159956, 0.225951, 0.293034", \
            "0.0647263, 0.09596, 0.159968, 0.225962, 0.293012", \
            "0.0746927, 0.104474, 0.166694, 0.230883, 0.29664" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.212984, 0.242412, 0.29451, 0.344307, 0.393522", \
            "0.22309, 0.252493, 0.304576, 0.354368, 0.403577", \
            "0.241191, 0.270544, 0.322594, 0.372379, 0.421584", \
            "0.280194, 0.30947, 0.361466, 0.41125, 0.460469", \
            "0.427413, 0.458657, 0.512228, 0.562393, 0.611669" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0643507, 0.0954892, 0.160736, 0.228296, 0.296887", \
            "0.0643163, 0.0954428, 0.160676, 0.228228, 0.296815", \
            "0.0643076, 0.0953659, 0.16061, 0.228161, 0.296747", \
            "0.0643488, 0.0954363, 0.16062, 0.228126, 0.296696", \
            "0.0732966, 0.102407, 0.164857, 0.230799, 0.298383" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.212912, 0.248134, 0.306741, 0.360279, 0.412151", \
            "0.223054, 0.258256, 0.316865, 0.370404, 0.422272", \
            "0.239228, 0.274375, 0.33299, 0.386549, 0.438433", \
            "0.272298, 0.307413, 0.366078, 0.419694, 0.471621", \
            "0.385394, 0.418721, 0.477814, 0.533813, 0.586614" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0754979, 0.106444, 0.168481, 0.232274, 0.297561", \
            "0.0754645, 0.106417, 0.168439, 0.232222, 0.297502", \
            "0.0754929, 0.106448, 0.168444, 0.23221, 0.297481", \
            "0.0757291, 0.106629, 0.168532, 0.232244, 0.297491", \
            "0.0746927, 0.104474, 0.17936, 0.240642, 0.30388" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_template) {
          values ( \
            "0.00288588, 0.0029574, 0.00302382, 0.00304984, 0.00305874", \
            "0.00273827, 0.00280795, 0.00287522, 0.00290306, 0.00291343", \
            "0.00255236, 0.00261508, 0.00267988, 0.00271009, 0.00272345", \
            "0.00236111, 0.00241362, 0.00247501, 0.00250882, 0.00252755", \
            "0.00236934, 0.00239852, 0.00244264, 0.00247354, 0.00249555" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0105629, 0.0106368, 0.0107042, 0.0107323, 0.010744", \
            "0.010451, 0.0105243, 0.0105932, 0.0106224, 0.010635", \
            "0.0103154, 0.0103831, 0.0104516, 0.0104832, 0.0104982", \
            "0.0101873, 0.0102451, 0.0103125, 0.0103488, 0.0103691", \
            "0.010267, 0.0103003, 0.0103518, 0.0103873, 0.0104124" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (energy_template) {
          values ( \
            "0.00320365, 0.00327031, 0.00333791, 0.00336726, 0.00337859", \
            "0.00307705, 0.0031429, 0.00321159, 0.00324223, 0.00325482", \
            "0.00290009, 0.00296096, 0.00302694, 0.00305921, 0.00307406", \
            "0.0027009, 0.00275179, 0.00281261, 0.00284695, 0.00286611", \
            "0.00265376, 0.00268258, 0.00272589, 0.00275679, 0.00277898" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0106783, 0.0107538, 0.0108191, 0.010845, 0.0108551", \
            "0.0105506, 0.010625, 0.0106921, 0.0107193, 0.0107303", \
            "0.0104115, 0.0104795, 0.0105467, 0.0105769, 0.0105908", \
            "0.0102896, 0.0103476, 0.0104148, 0.0104506, 0.0104704", \
            "0.0104162, 0.0104473, 0.0104965, 0.010531, 0.0105554" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00304477, 0.00311386, 0.00318087, 0.00320855, 0.00321867", \
            "0.00290766, 0.00297543, 0.00304341, 0.00307265, 0.00308413", \
            "0.00272623, 0.00278802, 0.00285341, 0.00288465, 0.00289875", \
            "0.00253101, 0.0025827, 0.00264381, 0.00267788, 0.00269683", \
            "0.00251155, 0.00254055, 0.00258427, 0.00261517, 0.00263726" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0106206, 0.0106953, 0.0107617, 0.0107887, 0.0107995", \
            "0.0105008, 0.0105746, 0.0106427, 0.0106708, 0.0106826", \
            "0.0103635, 0.0104313, 0.0104991, 0.01053, 0.0105445", \
            "0.0102385, 0.0102963, 0.0103636, 0.0103997, 0.0104197", \
            "0.0103416, 0.0103738, 0.0104242, 0.0104592, 0.0104839" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (energy_template) {
          values ( \
            "0.00252612, 0.00258556, 0.0026481, 0.0026783, 0.00269207", \
            "0.00246728, 0.0025264, 0.00258936, 0.00261999, 0.00263432", \
            "0.00239796, 0.00245491, 0.00251712, 0.0025484, 0.00256388", \
            "0.00231559, 0.0023664, 0.00242623, 0.00245915, 0.00247743", \
            "0.00228067, 0.00231351, 0.00235993, 0.00239166, 0.00241395" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0116707, 0.0117395, 0.0118047, 0.0118344, 0.011848", \
            "0.0116593, 0.0117279, 0.0117937, 0.0118236, 0.0118377", \
            "0.0116337, 0.0116998, 0.0117658, 0.0117969, 0.0118124", \
            "0.0115901, 0.0116503, 0.0117171, 0.0117516, 0.0117705", \
            "0.0116111, 0.0116504, 0.011706, 0.0117421, 0.0117667" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_template) {
          values ( \
            "0.00239072, 0.0024523, 0.00251375, 0.00254233, 0.00255473", \
            "0.00232191, 0.00238311, 0.00244512, 0.00247424, 0.00248721", \
            "0.00224292, 0.00230135, 0.00236275, 0.00239275, 0.00240719", \
            "0.00215354, 0.00220531, 0.00226512, 0.00229739, 0.00231517", \
            "0.00213964, 0.00217259, 0.00221937, 0.0022509, 0.002273" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0116824, 0.0117519, 0.011817, 0.0118463, 0.0118599", \
            "0.0116722, 0.0117414, 0.0118071, 0.0118369, 0.0118508", \
            "0.0116462, 0.0117132, 0.0117793, 0.0118102, 0.0118255", \
            "0.0115988, 0.0116603, 0.0117274, 0.0117618, 0.0117806", \
            "0.0116006, 0.0116433, 0.0117015, 0.0117384, 0.0117634" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.00245842, 0.00251893, 0.00258093, 0.00261032, 0.0026234", \
            "0.00239459, 0.00245476, 0.00251724, 0.00254712, 0.00256076", \
            "0.00232044, 0.00237813, 0.00243993, 0.00247058, 0.00248554", \
            "0.00223457, 0.00228585, 0.00234568, 0.00237827, 0.0023963", \
            "0.00221015, 0.00224305, 0.00228965, 0.00232128, 0.00234347" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0116766, 0.0117457, 0.0118108, 0.0118403, 0.011854", \
            "0.0116658, 0.0117347, 0.0118004, 0.0118302, 0.0118442", \
            "0.0116399, 0.0117065, 0.0117725, 0.0118036, 0.011819", \
            "0.0115944, 0.0116553, 0.0117223, 0.0117567, 0.0117756", \
            "0.0116059, 0.0116469, 0.0117037, 0.0117403, 0.011765" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (energy_template) {
          values ( \
            "0.00317725, 0.00324062, 0.0033069, 0.00333485, 0.00334413", \
            "0.00302967, 0.00309223, 0.00315942, 0.00318897, 0.00319976", \
            "0.00283686, 0.0028953, 0.00295978, 0.00299063, 0.00300383", \
            "0.00261576, 0.00266411, 0.00272211, 0.00275449, 0.00277185", \
            "0.0025151, 0.00254187, 0.00258258, 0.00261206, 0.0026333" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0116784, 0.0117539, 0.0118151, 0.0118361, 0.0118421", \
            "0.0115481, 0.0116227, 0.0116856, 0.011708, 0.0117149", \
            "0.011415, 0.0114838, 0.0115471, 0.0115724, 0.011582", \
            "0.0112794, 0.0113403, 0.0114059, 0.0114375, 0.011453", \
            "0.0112454, 0.0112859, 0.0113408, 0.0113761, 0.0113995" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (energy_template) {
          values ( \
            "0.00212177, 0.0021943, 0.00225913, 0.00228152, 0.00228652", \
            "0.00193053, 0.00200127, 0.00206665, 0.00209071, 0.00209726", \
            "0.00171938, 0.0017836, 0.00184637, 0.00187271, 0.00188229", \
            "0.00151039, 0.00156507, 0.00162602, 0.0016568, 0.00167213", \
            "0.0014044, 0.00143938, 0.00148795, 0.0015197, 0.00154118" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0119765, 0.0120499, 0.0121129, 0.0121364, 0.0121444", \
            "0.0118606, 0.0119336, 0.0119986, 0.0120235, 0.0120324", \
            "0.0117103, 0.0117777, 0.0118428, 0.0118704, 0.011882", \
            "0.011553, 0.0116102, 0.0116748, 0.0117082, 0.0117257", \
            "0.0115767, 0.0116108, 0.0116622, 0.0116969, 0.0117211" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.00264951, 0.00271746, 0.00278301, 0.00280819, 0.00281533", \
            "0.0024801, 0.00254675, 0.00261304, 0.00263984, 0.00264851", \
            "0.00227812, 0.00233945, 0.00240308, 0.00243167, 0.00244306", \
            "0.00206308, 0.00211459, 0.00217407, 0.00220564, 0.00222199", \
            "0.00195975, 0.00199062, 0.00203526, 0.00206588, 0.00208724" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0118274, 0.0119019, 0.011964, 0.0119863, 0.0119933", \
            "0.0117044, 0.0117781, 0.0118421, 0.0118657, 0.0118736", \
            "0.0115626, 0.0116307, 0.0116949, 0.0117214, 0.011732", \
            "0.0114162, 0.0114752, 0.0115403, 0.0115728, 0.0115893", \
            "0.0114111, 0.0114483, 0.0115015, 0.0115365, 0.0115603" \
          );
        }
      }
    }
  }
  cell (atslice_tap_1) {
    area : 3.6288;
    dont_use : true;
    dont_touch : true;
  }
  cell (atslice_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 746.821;
    leakage_power () {
      value : 550.81;
      when : "!A&!B";
    }
    leakage_power () {
      value : 559.999;
      when : "!A&B";
    }
    leakage_power () {
      value : 705.666;
      when : "A&!B";
    }
    leakage_power () {
      value : 1170.81;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00469402;
      rise_capacitance : 0.00470979;
      fall_capacitance : 0.00467825;
      max_transition : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00446376;
      rise_capacitance : 0.00443594;
      fall_capacitance : 0.00449157;
      max_transition : 0.6;
    }
    pin (X) {
      direction : output;
      function : "A^B";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.16413, 0.212657, 0.308477, 0.403949, 0.499325", \
            "0.177486, 0.226075, 0.321949, 0.41743, 0.512804", \
            "0.200352, 0.249032, 0.345041, 0.440584, 0.535989", \
            "0.246283, 0.295013, 0.391216, 0.486881, 0.582358", \
            "0.388696, 0.436912, 0.532513, 0.62807, 0.723532" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0999673, 0.165125, 0.296088, 0.42713, 0.558164", \
            "0.0999831, 0.165133, 0.296094, 0.427124, 0.558168", \
            "0.0999797, 0.165124, 0.296089, 0.42713, 0.558164", \
            "0.100172, 0.165183, 0.296103, 0.427125, 0.558173", \
            "0.105938, 0.167237, 0.296528, 0.427336, 0.558349" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.17812, 0.224972, 0.316345, 0.407308, 0.498192", \
            "0.190194, 0.237189, 0.328649, 0.419632, 0.510529", \
            "0.207662, 0.254884, 0.346589, 0.437662, 0.528604", \
            "0.239722, 0.287279, 0.379396, 0.47066, 0.561706", \
            "0.323476, 0.372292, 0.465601, 0.557486, 0.648674" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0986737, 0.15916, 0.282092, 0.405818, 0.529744", \
            "0.0986777, 0.159178, 0.282154, 0.4059, 0.529829", \
            "0.0987101, 0.159183, 0.282166, 0.405927, 0.529867", \
            "0.0990907, 0.159316, 0.2822, 0.405947, 0.529887", \
            "0.106334, 0.164253, 0.284892, 0.407559, 0.53095" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.11084, 0.15912, 0.254872, 0.350318, 0.445653", \
            "0.123486, 0.171948, 0.267841, 0.363347, 0.458714", \
            "0.142035, 0.190666, 0.286743, 0.382337, 0.477754", \
            "0.176372, 0.225382, 0.321794, 0.417562, 0.513088", \
            "0.273141, 0.342971, 0.456311, 0.554827, 0.650896" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.10617, 0.171975, 0.303333, 0.434559, 0.565742", \
            "0.106192, 0.171987, 0.303324, 0.434561, 0.565745", \
            "0.106183, 0.171973, 0.303333, 0.434561, 0.56574", \
            "0.112216, 0.173939, 0.303326, 0.434563, 0.565744", \
            "0.171892, 0.228671, 0.336537, 0.452921, 0.575027" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.107669, 0.153823, 0.24469, 0.334943, 0.424961", \
            "0.120245, 0.166554, 0.25755, 0.347859, 0.437907", \
            "0.139564, 0.18603, 0.277191, 0.367582, 0.457678", \
            "0.177688, 0.224357, 0.315744, 0.406266, 0.496447", \
            "0.298283, 0.363063, 0.468325, 0.56045, 0.650956" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.101253, 0.161053, 0.280427, 0.399689, 0.518881", \
            "0.101297, 0.161048, 0.280426, 0.399685, 0.518877", \
            "0.101227, 0.161051, 0.280425, 0.39969, 0.518884", \
            "0.106997, 0.162831, 0.280434, 0.399689, 0.518884", \
            "0.166348, 0.215884, 0.311546, 0.416399, 0.526993" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.16413, 0.212657, 0.308477, 0.403949, 0.499325", \
            "0.177486, 0.226075, 0.321949, 0.41743, 0.512804", \
            "0.200352, 0.249032, 0.345041, 0.440584, 0.535989", \
            "0.246283, 0.295013, 0.391216, 0.486881, 0.582358", \
            "0.388696, 0.436912, 0.532513, 0.62807, 0.723532" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0999673, 0.165125, 0.296088, 0.42713, 0.558164", \
            "0.0999831, 0.165133, 0.296094, 0.427124, 0.558168", \
            "0.0999797, 0.165124, 0.296089, 0.42713, 0.558164", \
            "0.100172, 0.165183, 0.296103, 0.427125, 0.558173", \
            "0.105938, 0.167237, 0.296528, 0.427336, 0.558349" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.17812, 0.224972, 0.316345, 0.407308, 0.498192", \
            "0.190194, 0.237189, 0.328649, 0.419632, 0.510529", \
            "0.207662, 0.254884, 0.346589, 0.437662, 0.528604", \
            "0.239722, 0.287279, 0.379396, 0.47066, 0.561706", \
            "0.323476, 0.372292, 0.468325, 0.56045, 0.650956" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0986737, 0.15916, 0.282092, 0.405818, 0.529744", \
            "0.0986777, 0.159178, 0.282154, 0.4059, 0.529829", \
            "0.0987101, 0.159183, 0.282166, 0.405927, 0.529867", \
            "0.0990907, 0.159316, 0.2822, 0.405947, 0.529887", \
            "0.106334, 0.164253, 0.311546, 0.416399, 0.526993" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.161576, 0.208256, 0.302156, 0.396651, 0.491435", \
            "0.174254, 0.221183, 0.315205, 0.409694, 0.504451", \
            "0.19648, 0.24382, 0.338185, 0.432763, 0.527537", \
            "0.240416, 0.288212, 0.383077, 0.477854, 0.572705", \
            "0.369307, 0.417342, 0.512244, 0.607125, 0.702038" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.106485, 0.172058, 0.303321, 0.434564, 0.565739", \
            "0.106526, 0.172052, 0.303336, 0.434556, 0.565745", \
            "0.106549, 0.172061, 0.303328, 0.434563, 0.565741", \
            "0.106759, 0.172096, 0.30333, 0.434563, 0.565742", \
            "0.11081, 0.172745, 0.302571, 0.433774, 0.565247" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.175152, 0.221398, 0.312022, 0.402593, 0.493238", \
            "0.185377, 0.231843, 0.322635, 0.413242, 0.5039", \
            "0.203672, 0.2505, 0.341685, 0.432435, 0.523159", \
            "0.239508, 0.286804, 0.378585, 0.469612, 0.560482", \
            "0.32641, 0.374911, 0.468411, 0.56059, 0.651628" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0987811, 0.159299, 0.282236, 0.405975, 0.529929", \
            "0.0987846, 0.159285, 0.282234, 0.405978, 0.529927", \
            "0.0988571, 0.159292, 0.282222, 0.405981, 0.529928", \
            "0.0994862, 0.159499, 0.282262, 0.405987, 0.529927", \
            "0.107678, 0.165527, 0.28648, 0.408897, 0.532021" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.101604, 0.149785, 0.245365, 0.340702, 0.435962", \
            "0.114065, 0.162544, 0.258369, 0.353813, 0.449132", \
            "0.132365, 0.181054, 0.277158, 0.372742, 0.468144", \
            "0.166588, 0.215495, 0.311999, 0.407817, 0.50337", \
            "0.257812, 0.330322, 0.445603, 0.544551, 0.640704" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.098965, 0.164538, 0.295613, 0.426677, 0.557736", \
            "0.0989083, 0.164512, 0.295614, 0.426681, 0.557728", \
            "0.0988038, 0.164496, 0.295612, 0.426675, 0.557736", \
            "0.105593, 0.166567, 0.295571, 0.426675, 0.557732", \
            "0.167573, 0.223854, 0.329991, 0.445511, 0.567182" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.101332, 0.147599, 0.238543, 0.328827, 0.418861", \
            "0.112951, 0.159449, 0.250596, 0.34097, 0.431054", \
            "0.133171, 0.179776, 0.271093, 0.361563, 0.451707", \
            "0.174986, 0.221345, 0.312603, 0.403109, 0.493293", \
            "0.304187, 0.374572, 0.481997, 0.572185, 0.661893" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.101285, 0.161059, 0.280431, 0.399691, 0.518881", \
            "0.101256, 0.16105, 0.280426, 0.399691, 0.518885", \
            "0.101084, 0.161051, 0.280431, 0.399693, 0.518885", \
            "0.111033, 0.163843, 0.280429, 0.399688, 0.518878", \
            "0.19449, 0.240457, 0.324457, 0.422365, 0.529004" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.161576, 0.208256, 0.302156, 0.396651, 0.491435", \
            "0.174254, 0.221183, 0.315205, 0.409694, 0.504451", \
            "0.19648, 0.24382, 0.338185, 0.432763, 0.527537", \
            "0.240416, 0.288212, 0.383077, 0.477854, 0.572705", \
            "0.369307, 0.417342, 0.512244, 0.607125, 0.702038" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.106485, 0.172058, 0.303321, 0.434564, 0.565739", \
            "0.106526, 0.172052, 0.303336, 0.434556, 0.565745", \
            "0.106549, 0.172061, 0.303328, 0.434563, 0.565741", \
            "0.106759, 0.172096, 0.30333, 0.434563, 0.565742", \
            "0.11081, 0.172745, 0.302571, 0.433774, 0.565247" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.175152, 0.221398, 0.312022, 0.402593, 0.493238", \
            "0.185377, 0.231843, 0.322635, 0.413242, 0.5039", \
            "0.203672, 0.2505, 0.341685, 0.432435, 0.523159", \
            "0.239508, 0.286804, 0.378585, 0.469612, 0.560482", \
            "0.32641, 0.374911, 0.481997, 0.572185, 0.661893" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0987811, 0.159299, 0.282236, 0.405975, 0.529929", \
            "0.0987846, 0.159285, 0.282234, 0.405978, 0.529927", \
            "0.0988571, 0.159292, 0.282222, 0.405981, 0.529928", \
            "0.0994862, 0.159499, 0.282262, 0.405987, 0.529927", \
            "0.107678, 0.165527, 0.324457, 0.422365, 0.529004" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "0.00231832, 0.00234643, 0.00235883, 0.00236045, 0.00233699", \
            "0.00226621, 0.0022998, 0.00231611, 0.00231844, 0.00229593", \
            "0.00218983, 0.00223022, 0.00225608, 0.00226272, 0.00224337", \
            "0.00211639, 0.0021639, 0.00220404, 0.00221919, 0.00220711", \
            "0.00220092, 0.00224637, 0.00229669, 0.0023238, 0.00233043" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00782014, 0.00783807, 0.00782537, 0.00781121, 0.00778214", \
            "0.00782365, 0.0078504, 0.00784236, 0.00782805, 0.00779895", \
            "0.00777918, 0.0078226, 0.0078308, 0.00782202, 0.0077963", \
            "0.00771963, 0.00778466, 0.00782152, 0.00782565, 0.00780811", \
            "0.00766432, 0.00774355, 0.00782158, 0.0078553, 0.00786374" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "0.0062395, 0.0062488, 0.00624875, 0.00624154, 0.00621181", \
            "0.00625331, 0.00626582, 0.00627087, 0.00626637, 0.00623899", \
            "0.00623263, 0.00625235, 0.00626641, 0.00626668, 0.00624365", \
            "0.00620815, 0.00622871, 0.00624963, 0.0062558, 0.00623951", \
            "0.00623338, 0.00623405, 0.00624072, 0.00624461, 0.00623724" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.00040079, -0.000392911, -0.000389459, -0.000389782, -0.00039131", \
            "-0.00044735, -0.000434283, -0.000424592, -0.000421752, -0.000421427", \
            "-0.000506172, -0.000482186, -0.000461316, -0.000452953, -0.000449394", \
            "-0.00056774, -0.000539408, -0.000508268, -0.000492957, -0.000484712", \
            "-0.000572748, -0.000569272, -0.000555669, -0.000543948, -0.000535144" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00427891, 0.00429762, 0.00430379, 0.004301, 0.0042744", \
            "0.00425976, 0.00428281, 0.00429349, 0.00429241, 0.00426746", \
            "0.00421123, 0.00424128, 0.00426125, 0.0042647, 0.00424351", \
            "0.00416227, 0.0041963, 0.00422684, 0.0042375, 0.00422331", \
            "0.00421715, 0.00424021, 0.00426871, 0.0042842, 0.00428383" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00370968, 0.00372258, 0.00371795, 0.00371072, 0.00369542", \
            "0.00368815, 0.00370806, 0.00370889, 0.00370315, 0.00368876", \
            "0.00363651, 0.00367021, 0.00368474, 0.00368453, 0.00367345", \
            "0.00357594, 0.00362263, 0.00365663, 0.00366635, 0.0036617", \
            "0.00354579, 0.00358714, 0.00363296, 0.00365567, 0.0036643" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "0.00261475, 0.00251342, 0.00239228, 0.0023244, 0.00225637", \
            "0.00248221, 0.00239656, 0.00228323, 0.00221495, 0.0021461", \
            "0.00234874, 0.00229249, 0.0022021, 0.00213978, 0.00207317", \
            "0.00222574, 0.00220428, 0.00214884, 0.00209998, 0.00204101", \
            "0.00226513, 0.00228214, 0.00228047, 0.00226264, 0.00223117" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00747791, 0.00744992, 0.0073814, 0.00733647, 0.00728732", \
            "0.00739452, 0.0073816, 0.00732405, 0.00728135, 0.00723332", \
            "0.00729209, 0.00730644, 0.0072773, 0.00724468, 0.00720199", \
            "0.00719473, 0.00724012, 0.0072529, 0.00723927, 0.00720773", \
            "0.0072413, 0.00730411, 0.00736647, 0.00738965, 0.00738896" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "0.0047445, 0.0047732, 0.00478906, 0.0047916, 0.00477194", \
            "0.00472279, 0.00476089, 0.00478764, 0.00479542, 0.00477963", \
            "0.00467903, 0.00472414, 0.00476392, 0.00477936, 0.00476956", \
            "0.00463386, 0.00467428, 0.00472236, 0.00474635, 0.00474543", \
            "0.00463919, 0.00464638, 0.00466917, 0.00468914, 0.00469763" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00027834, 0.000294249, 0.000303855, 0.000305954, 0.000305668", \
            "0.00023475, 0.000263047, 0.0002841, 0.000291538, 0.000294313", \
            "0.000186357, 0.000224037, 0.000258259, 0.000272895, 0.000280117", \
            "0.000152359, 0.000184056, 0.000223539, 0.000244496, 0.000256523", \
            "0.000300857, 0.000269041, 0.000250831, 0.000249368, 0.00025169" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.00367963, 0.00364331, 0.00359067, 0.003558, 0.00351415", \
            "0.0036025, 0.00357873, 0.00353543, 0.00350519, 0.00346287", \
            "0.00351389, 0.00350831, 0.00348301, 0.00345957, 0.00342136", \
            "0.0034298, 0.00343928, 0.0034356, 0.00342317, 0.00339322", \
            "0.00345216, 0.00346426, 0.00347482, 0.00347589, 0.0034644" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00387812, 0.00387209, 0.00384263, 0.00382121, 0.00379649", \
            "0.00381464, 0.00382232, 0.00380407, 0.00378644, 0.00376382", \
            "0.00373922, 0.00376524, 0.00376778, 0.00375879, 0.00374106", \
            "0.00367354, 0.00371209, 0.00373822, 0.00374188, 0.00373212", \
            "0.00377108, 0.00378657, 0.00380865, 0.00381951, 0.00382033" \
          );
        }
      }
    }
  }
}
