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
      capacitance : 0.00508043;
      rise_capacitance : 0.00510285;
      fall_capacitance : 0.005058;
      max_transition : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00457342;
      rise_capacitance : 0.00461363;
      fall_capacitance : 0.0045332;
      max_transition : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00611026;
      rise_capacitance : 0.00614054;
      fall_capacitance : 0.00607997;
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
            "0.193144, 0.224446, 0.277819, 0.327846, 0.377006", \
            "0.203085, 0.234345, 0.287697, 0.337717, 0.386871", \
            "0.221376, 0.252558, 0.30586, 0.355878, 0.405035", \
            "0.261035, 0.292163, 0.345451, 0.395485, 0.444658", \
            "0.397707, 0.432808, 0.489198, 0.540424, 0.589857" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0689822, 0.0991515, 0.162641, 0.228942, 0.296717", \
            "0.0689145, 0.0990886, 0.16257, 0.228864, 0.296641", \
            "0.0688231, 0.0990724, 0.162521, 0.228801, 0.29655", \
            "0.0690541, 0.0991734, 0.162552, 0.228777, 0.296508", \
            "0.084357, 0.111644, 0.170745, 0.234155, 0.300132" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.204276, 0.237832, 0.294872, 0.347781, 0.399419", \
            "0.213748, 0.247275, 0.304301, 0.357203, 0.408833", \
            "0.231178, 0.264638, 0.321645, 0.37455, 0.426184", \
            "0.268774, 0.302158, 0.359161, 0.4121, 0.463764", \
            "0.389552, 0.426544, 0.487201, 0.541976, 0.594157" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0707214, 0.101815, 0.164616, 0.229304, 0.295396", \
            "0.0706775, 0.101767, 0.164537, 0.229235, 0.295323", \
            "0.0706221, 0.101743, 0.164513, 0.229177, 0.295254", \
            "0.070743, 0.101849, 0.164527, 0.229169, 0.295222", \
            "0.0833597, 0.113752, 0.174153, 0.236231, 0.300345" \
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
            "0.200191, 0.230521, 0.283242, 0.333158, 0.382359", \
            "0.210422, 0.240724, 0.293429, 0.343341, 0.392538", \
            "0.228684, 0.258929, 0.311593, 0.361499, 0.410693", \
            "0.268046, 0.298206, 0.350826, 0.400735, 0.449943", \
            "0.408983, 0.442145, 0.497185, 0.547929, 0.597258" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0661564, 0.0969495, 0.161404, 0.228361, 0.296559", \
            "0.0660891, 0.0969038, 0.161349, 0.228303, 0.296498", \
            "0.0659946, 0.0968831, 0.161297, 0.228242, 0.296439", \
            "0.0660657, 0.0969015, 0.161277, 0.228204, 0.296391", \
            "0.0776595, 0.106579, 0.1676, 0.232288, 0.299062" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.20604, 0.241363, 0.300069, 0.35367, 0.40559", \
            "0.215354, 0.250641, 0.309331, 0.362924, 0.414833", \
            "0.23277, 0.267993, 0.326677, 0.38028, 0.432197", \
            "0.270408, 0.305593, 0.364312, 0.417965, 0.469919", \
            "0.390477, 0.429901, 0.492786, 0.548385, 0.600969" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0753237, 0.106184, 0.168167, 0.231929, 0.297214", \
            "0.0752663, 0.106146, 0.168094, 0.231842, 0.29713", \
            "0.0752973, 0.106162, 0.168077, 0.231797, 0.29706", \
            "0.0755999, 0.106413, 0.168185, 0.231832, 0.297062", \
            "0.0908549, 0.120314, 0.178998, 0.23979, 0.302872" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.200191, 0.230521, 0.283242, 0.333158, 0.382359", \
            "0.210422, 0.240724, 0.293429, 0.343341, 0.392538", \
            "0.228684, 0.258929, 0.311593, 0.361499, 0.410693", \
            "0.268046, 0.298206, 0.350826, 0.400735, 0.449943", \
            "0.408983, 0.442145, 0.497185, 0.547929, 0.597258" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0661564, 0.0969495, 0.161404, 0.228361, 0.296559", \
            "0.0660891, 0.0969038, 0.161349, 0.228303, 0.296498", \
            "0.0659946, 0.0968831, 0.161297, 0.228242, 0.296439", \
            "0.0660657, 0.0969015, 0.161277, 0.228204, 0.296391", \
            "0.0776595, 0.106579, 0.1676, 0.232288, 0.299062" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.20604, 0.241363, 0.300069, 0.35367, 0.40559", \
            "0.215354, 0.250641, 0.309331, 0.362924, 0.414833", \
            "0.23277, 0.267993, 0.326677, 0.38028, 0.432197", \
            "0.270408, 0.305593, 0.364312, 0.417965, 0.469919", \
            "0.390477, 0.429901, 0.492786, 0.548385, 0.600969" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0753237, 0.106184, 0.168167, 0.231929, 0.297214", \
            "0.0752663, 0.106146, 0.168094, 0.231842, 0.29713", \
            "0.0752973, 0.106162, 0.168077, 0.231797, 0.29706", \
            "0.0755999, 0.106413, 0.168185, 0.231832, 0.297062", \
            "0.0908549, 0.120314, 0.178998, 0.23979, 0.302872" \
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
            "0.19814, 0.227528, 0.27956, 0.329344, 0.378566", \
            "0.210656, 0.240027, 0.292049, 0.341819, 0.391026", \
            "0.230207, 0.259559, 0.311567, 0.361335, 0.410542", \
            "0.269063, 0.298373, 0.350369, 0.400147, 0.449364", \
            "0.407445, 0.438389, 0.491473, 0.541566, 0.590861" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0638822, 0.0950101, 0.160234, 0.227778, 0.296363", \
            "0.0638198, 0.0949564, 0.160173, 0.227696, 0.296288", \
            "0.0638674, 0.0949638, 0.160163, 0.227687, 0.296256", \
            "0.06394, 0.0949979, 0.160171, 0.227687, 0.296249", \
            "0.0708567, 0.100363, 0.163333, 0.229616, 0.297471" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.204458, 0.238083, 0.295151, 0.348067, 0.399708", \
            "0.216078, 0.2497, 0.306759, 0.359663, 0.411297", \
            "0.233482, 0.267087, 0.324148, 0.377059, 0.428696", \
            "0.267367, 0.30096, 0.358055, 0.410999, 0.462657", \
            "0.378319, 0.414304, 0.473475, 0.527306, 0.579302" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0714166, 0.102213, 0.164777, 0.229354, 0.295383", \
            "0.0713857, 0.102196, 0.16474, 0.229315, 0.295309", \
            "0.0714279, 0.102216, 0.164733, 0.229301, 0.295293", \
            "0.0716653, 0.102374, 0.164797, 0.22933, 0.295308", \
            "0.0809887, 0.110196, 0.170427, 0.23328, 0.29812" \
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
            "0.195942, 0.226423, 0.279152, 0.329053, 0.378246", \
            "0.208141, 0.238602, 0.291324, 0.341211, 0.390388", \
            "0.22745, 0.257888, 0.310591, 0.36048, 0.409661", \
            "0.266098, 0.296506, 0.349206, 0.39911, 0.448308", \
            "0.402189, 0.434715, 0.488899, 0.539262, 0.588588" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0673008, 0.0975633, 0.161616, 0.228425, 0.296554", \
            "0.0672836, 0.0975062, 0.161541, 0.228347, 0.296488", \
            "0.0672854, 0.0975279, 0.161549, 0.228333, 0.296445", \
            "0.0674115, 0.0976303, 0.161586, 0.228341, 0.29644", \
            "0.0762717, 0.104337, 0.165627, 0.230889, 0.298119" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.189846, 0.220916, 0.275689, 0.327752, 0.379081", \
            "0.201679, 0.232744, 0.287512, 0.339567, 0.390892", \
            "0.219215, 0.250262, 0.305031, 0.357095, 0.408425", \
            "0.253097, 0.284123, 0.338915, 0.39101, 0.442361", \
            "0.36065, 0.393763, 0.450276, 0.503111, 0.554783" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0641232, 0.0953694, 0.159509, 0.225534, 0.292621", \
            "0.0640546, 0.0954032, 0.159495, 0.225493, 0.292566", \
            "0.0640595, 0.0954208, 0.159488, 0.225489, 0.292547", \
            "0.0642266, 0.0955223, 0.159525, 0.225507, 0.292554", \
            "0.0723293, 0.102304, 0.164364, 0.228873, 0.294941" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.19814, 0.227528, 0.27956, 0.329344, 0.378566", \
            "0.210656, 0.240027, 0.292049, 0.341819, 0.391026", \
            "0.230207, 0.259559, 0.311567, 0.361335, 0.410542", \
            "0.269063, 0.298373, 0.350369, 0.400147, 0.449364", \
            "0.407445, 0.438389, 0.491473, 0.541566, 0.590861" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0638822, 0.0950101, 0.160234, 0.227778, 0.296363", \
            "0.0638198, 0.0949564, 0.160173, 0.227696, 0.296288", \
            "0.0638674, 0.0949638, 0.160163, 0.227687, 0.296256", \
            "0.06394, 0.0949979, 0.160171, 0.227687, 0.296249", \
            "0.0708567, 0.100363, 0.163333, 0.229616, 0.297471" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.204458, 0.238083, 0.295151, 0.348067, 0.399708", \
            "0.216078, 0.2497, 0.306759, 0.359663, 0.411297", \
            "0.233482, 0.267087, 0.324148, 0.377059, 0.428696", \
            "0.267367, 0.30096, 0.358055, 0.410999, 0.462657", \
            "0.378319, 0.414304, 0.473475, 0.527306, 0.579302" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0714166, 0.102213, 0.164777, 0.229354, 0.295383", \
            "0.0713857, 0.102196, 0.16474, 0.229315, 0.295309", \
            "0.0714279, 0.102216, 0.164733, 0.229301, 0.295293", \
            "0.0716653, 0.102374, 0.164797, 0.22933, 0.295308", \
            "0.0809887, 0.110196, 0.170427, 0.23328, 0.29812" \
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
            "0.211693, 0.241139, 0.293255, 0.343074, 0.392307", \
            "0.221837, 0.251259, 0.303356, 0.353167, 0.402393", \
            "0.239977, 0.269355, 0.321411, 0.37121, 0.420433", \
            "0.279037, 0.308339, 0.360341, 0.410134, 0.459362", \
            "0.426123, 0.457413, 0.510999, 0.561172, 0.61045" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0638715, 0.0950648, 0.160302, 0.227857, 0.296447", \
            "0.0638311, 0.095021, 0.160243, 0.227789, 0.296373", \
            "0.0638741, 0.0949841, 0.160191, 0.227729, 0.29631", \
            "0.0639427, 0.095008, 0.160182, 0.227699, 0.296264", \
            "0.0729097, 0.101959, 0.164437, 0.230361, 0.297954" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.211523, 0.246801, 0.305456, 0.359019, 0.410909", \
            "0.221712, 0.256969, 0.315622, 0.369182, 0.421068", \
            "0.237931, 0.273133, 0.331783, 0.385361, 0.43726", \
            "0.271065, 0.30623, 0.364918, 0.418545, 0.47048", \
            "0.374375, 0.413536, 0.476513, 0.532522, 0.585332" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0751038, 0.105995, 0.168014, 0.231788, 0.297074", \
            "0.0750745, 0.105964, 0.167972, 0.231737, 0.297016", \
            "0.0750793, 0.106004, 0.167981, 0.231727, 0.297001", \
            "0.0752838, 0.106178, 0.168064, 0.231763, 0.297014", \
            "0.0874021, 0.118555, 0.178921, 0.240197, 0.303422" \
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
            "0.198485, 0.229739, 0.283068, 0.333063, 0.382197", \
            "0.208965, 0.240184, 0.293491, 0.343479, 0.392606", \
            "0.2266, 0.257763, 0.31104, 0.361034, 0.41017", \
            "0.263797, 0.294904, 0.348179, 0.398199, 0.447362", \
            "0.3914, 0.425902, 0.482147, 0.53349, 0.582998" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0687413, 0.0989809, 0.162493, 0.22881, 0.296588", \
            "0.0686652, 0.0989379, 0.162435, 0.228741, 0.296502", \
            "0.0686342, 0.0989324, 0.162432, 0.228723, 0.296475", \
            "0.0688028, 0.0990644, 0.162479, 0.228733, 0.296472", \
            "0.0803466, 0.109302, 0.169892, 0.233865, 0.300061" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.199077, 0.230213, 0.285038, 0.337112, 0.388441", \
            "0.208607, 0.239724, 0.294538, 0.346607, 0.397929", \
            "0.225897, 0.256961, 0.311761, 0.363835, 0.415162", \
            "0.26299, 0.293993, 0.34879, 0.400897, 0.452257", \
            "0.384034, 0.417396, 0.47451, 0.527957, 0.579686" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0641367, 0.0954138, 0.159548, 0.225614, 0.29271", \
            "0.0640944, 0.0953953, 0.1595, 0.225553, 0.292639", \
            "0.064126, 0.0953847, 0.159472, 0.225507, 0.292585", \
            "0.0642209, 0.0955329, 0.159531, 0.22551, 0.292557", \
            "0.0742431, 0.104006, 0.166249, 0.230431, 0.296188" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.211693, 0.241139, 0.293255, 0.343074, 0.392307", \
            "0.221837, 0.251259, 0.303356, 0.353167, 0.402393", \
            "0.239977, 0.269355, 0.321411, 0.37121, 0.420433", \
            "0.279037, 0.308339, 0.360341, 0.410134, 0.459362", \
            "0.426123, 0.457413, 0.510999, 0.561172, 0.61045" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0638715, 0.0950648, 0.160302, 0.227857, 0.296447", \
            "0.0638311, 0.095021, 0.160243, 0.227789, 0.296373", \
            "0.0638741, 0.0949841, 0.160191, 0.227729, 0.29631", \
            "0.0639427, 0.095008, 0.160182, 0.227699, 0.296264", \
            "0.0729097, 0.101959, 0.164437, 0.230361, 0.297954" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.211523, 0.246801, 0.305456, 0.359019, 0.410909", \
            "0.221712, 0.256969, 0.315622, 0.369182, 0.421068", \
            "0.237931, 0.273133, 0.331783, 0.385361, 0.43726", \
            "0.271065, 0.30623, 0.364918, 0.418545, 0.47048", \
            "0.384034, 0.417396, 0.476513, 0.532522, 0.585332" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0751038, 0.105995, 0.168014, 0.231788, 0.297074", \
            "0.0750745, 0.105964, 0.167972, 0.231737, 0.297016", \
            "0.0750793, 0.106004, 0.167981, 0.231727, 0.297001", \
            "0.0752838, 0.106178, 0.168064, 0.231763, 0.297014", \
            "0.0742431, 0.104006, 0.178921, 0.240197, 0.303422" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_template) {
          values ( \
            "0.00292599, 0.0029973, 0.00306317, 0.00308889, 0.0030976", \
            "0.00270376, 0.00277309, 0.00283995, 0.00286743, 0.00287766", \
            "0.00249893, 0.00256119, 0.00262544, 0.00265531, 0.00266854", \
            "0.00229939, 0.00235134, 0.0024121, 0.00244553, 0.00246399", \
            "0.00231377, 0.00233978, 0.00238428, 0.00241569, 0.00243786" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0106278, 0.0107007, 0.0107672, 0.0107948, 0.0108063", \
            "0.0104472, 0.0105197, 0.0105878, 0.0106166, 0.010629", \
            "0.0102858, 0.0103527, 0.0104205, 0.0104517, 0.0104666", \
            "0.0101443, 0.0102014, 0.0102681, 0.010304, 0.010324", \
            "0.0102264, 0.010257, 0.0103088, 0.0103447, 0.0103698" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (energy_template) {
          values ( \
            "0.00324034, 0.00330679, 0.00337386, 0.00340283, 0.00341398", \
            "0.003044, 0.0031094, 0.00317743, 0.00320793, 0.00322027", \
            "0.00284788, 0.00290833, 0.00297366, 0.00300558, 0.0030203", \
            "0.00264306, 0.00269357, 0.0027537, 0.00278757, 0.0028066", \
            "0.00259845, 0.00262349, 0.00266784, 0.00269935, 0.0027217" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0107397, 0.0108141, 0.0108786, 0.0109041, 0.0109139", \
            "0.0105466, 0.0106202, 0.0106864, 0.0107133, 0.0107241", \
            "0.0103823, 0.0104494, 0.0105159, 0.0105458, 0.0105595", \
            "0.010249, 0.0103063, 0.0103728, 0.0104083, 0.0104278", \
            "0.0103756, 0.0104034, 0.0104535, 0.0104884, 0.0105127" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00308316, 0.00315205, 0.00321852, 0.00324586, 0.00325579", \
            "0.00287388, 0.00294124, 0.00300869, 0.00303768, 0.00304896", \
            "0.0026734, 0.00273476, 0.00279955, 0.00283045, 0.00284442", \
            "0.00247122, 0.00252246, 0.0025829, 0.00261655, 0.00263529", \
            "0.00245611, 0.00248164, 0.00252606, 0.00255752, 0.00257978" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0106838, 0.0107574, 0.0108229, 0.0108495, 0.0108601", \
            "0.0104969, 0.0105699, 0.0106371, 0.010665, 0.0106766", \
            "0.010334, 0.0104011, 0.0104682, 0.0104988, 0.010513", \
            "0.0101966, 0.0102539, 0.0103204, 0.0103561, 0.0103759", \
            "0.010301, 0.0103302, 0.0103812, 0.0104166, 0.0104413" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (energy_template) {
          values ( \
            "0.00261138, 0.00267034, 0.00273207, 0.00276191, 0.00277543", \
            "0.00246512, 0.00252367, 0.00258595, 0.00261612, 0.00263022", \
            "0.00236619, 0.00242257, 0.002484, 0.00251493, 0.00253018", \
            "0.00227172, 0.00232199, 0.00238114, 0.0024136, 0.00243165", \
            "0.00223284, 0.00226227, 0.00230908, 0.00234146, 0.00236383" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.011844, 0.0119124, 0.011977, 0.0120062, 0.0120195", \
            "0.0117135, 0.0117814, 0.0118463, 0.0118758, 0.0118897", \
            "0.0116355, 0.0117009, 0.0117662, 0.0117969, 0.011812", \
            "0.011566, 0.0116257, 0.0116918, 0.0117259, 0.0117446", \
            "0.0115751, 0.0116112, 0.0116674, 0.0117039, 0.0117284" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_template) {
          values ( \
            "0.00247149, 0.0025327, 0.00259361, 0.00262163, 0.00263388", \
            "0.00231809, 0.00237869, 0.00244012, 0.00246868, 0.00248152", \
            "0.0022091, 0.00226676, 0.0023274, 0.00235704, 0.00237124", \
            "0.00210743, 0.00215879, 0.002218, 0.00224984, 0.00226728", \
            "0.00209131, 0.00212108, 0.002168, 0.00220017, 0.00222235" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0118551, 0.0119244, 0.0119889, 0.0120179, 0.0120313", \
            "0.0117254, 0.011794, 0.0118589, 0.0118882, 0.0119019", \
            "0.0116467, 0.0117131, 0.0117782, 0.0118089, 0.0118239", \
            "0.0115745, 0.0116356, 0.0117021, 0.0117361, 0.0117547", \
            "0.0115645, 0.0116039, 0.0116627, 0.0117002, 0.0117249" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.00254144, 0.00260152, 0.00266284, 0.00269177, 0.00270466", \
            "0.00239161, 0.00245118, 0.00251304, 0.0025424, 0.00255587", \
            "0.00228765, 0.00234467, 0.0024057, 0.00243599, 0.00245071", \
            "0.00218957, 0.00224039, 0.00229957, 0.00233172, 0.00234947", \
            "0.00216208, 0.00219168, 0.00223854, 0.00227082, 0.00229309" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0118496, 0.0119184, 0.011983, 0.0120121, 0.0120254", \
            "0.0117194, 0.0117877, 0.0118526, 0.011882, 0.0118958", \
            "0.0116411, 0.011707, 0.0117722, 0.0118029, 0.011818", \
            "0.0115702, 0.0116307, 0.011697, 0.011731, 0.0117497", \
            "0.0115698, 0.0116076, 0.011665, 0.011702, 0.0117267" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (energy_template) {
          values ( \
            "0.00323454, 0.00329774, 0.00336633, 0.00339742, 0.00340955", \
            "0.00302034, 0.00308286, 0.00315204, 0.00318446, 0.00319793", \
            "0.00281006, 0.00286872, 0.002935, 0.0029683, 0.00298386", \
            "0.00258643, 0.00263562, 0.00269521, 0.00272928, 0.00274824", \
            "0.00249564, 0.00251861, 0.00256261, 0.00259368, 0.00261574" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0117035, 0.0117801, 0.0118458, 0.0118709, 0.0118797", \
            "0.0114975, 0.0115727, 0.0116394, 0.0116655, 0.0116753", \
            "0.0113308, 0.0114007, 0.0114673, 0.011496, 0.0115082", \
            "0.0111828, 0.0112449, 0.0113125, 0.0113464, 0.0113638", \
            "0.011152, 0.0111889, 0.0112474, 0.0112842, 0.0113086" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (energy_template) {
          values ( \
            "0.00218775, 0.00226041, 0.0023279, 0.00235369, 0.0023616", \
            "0.00191261, 0.00198342, 0.0020512, 0.00207846, 0.00208779", \
            "0.00169066, 0.00175551, 0.00182051, 0.00184951, 0.00186144", \
            "0.00148092, 0.00153637, 0.00159875, 0.00163121, 0.00164813", \
            "0.00138794, 0.00142089, 0.00147, 0.00150314, 0.00152557" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0120085, 0.0120826, 0.0121497, 0.0121771, 0.012188", \
            "0.0117983, 0.011872, 0.0119408, 0.0119694, 0.0119813", \
            "0.0116206, 0.011689, 0.0117573, 0.0117882, 0.0118024", \
            "0.0114523, 0.0115107, 0.0115776, 0.0116131, 0.0116327", \
            "0.0114829, 0.0115152, 0.0115678, 0.011604, 0.0116291" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.00271115, 0.00277907, 0.00284712, 0.00287556, 0.00288558", \
            "0.00246648, 0.00253314, 0.00260162, 0.00263146, 0.00264286", \
            "0.00225036, 0.00231211, 0.00237775, 0.0024089, 0.00242265", \
            "0.00203367, 0.00208599, 0.00214698, 0.00218024, 0.00219818", \
            "0.00194179, 0.00196975, 0.0020163, 0.00204841, 0.00207065" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.011856, 0.0119314, 0.0119978, 0.012024, 0.0120338", \
            "0.0116479, 0.0117224, 0.0117901, 0.0118175, 0.0118283", \
            "0.0114757, 0.0115448, 0.0116123, 0.0116421, 0.0116553", \
            "0.0113175, 0.0113778, 0.0114451, 0.0114798, 0.0114983", \
            "0.0113175, 0.0113521, 0.0114076, 0.0114441, 0.0114688" \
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
      capacitance : 0.00465175;
      rise_capacitance : 0.0046675;
      fall_capacitance : 0.004636;
      max_transition : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00438697;
      rise_capacitance : 0.00435918;
      fall_capacitance : 0.00441475;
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
            "0.163775, 0.212291, 0.308104, 0.403573, 0.498947", \
            "0.177131, 0.225709, 0.321576, 0.417055, 0.512427", \
            "0.200001, 0.248669, 0.344671, 0.440211, 0.535614", \
            "0.245923, 0.294642, 0.390837, 0.486498, 0.581974", \
            "0.388216, 0.436426, 0.532015, 0.627566, 0.723026" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.099801, 0.164965, 0.295941, 0.42698, 0.558014", \
            "0.0998419, 0.164987, 0.295944, 0.426972, 0.55802", \
            "0.0998304, 0.164973, 0.295943, 0.42698, 0.558014", \
            "0.100022, 0.165034, 0.295952, 0.426977, 0.558025", \
            "0.105773, 0.167067, 0.296375, 0.427181, 0.558195" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.177699, 0.224521, 0.31587, 0.406823, 0.497701", \
            "0.189773, 0.236744, 0.328181, 0.419151, 0.510041", \
            "0.207247, 0.254447, 0.346127, 0.43719, 0.528125", \
            "0.239305, 0.286844, 0.378938, 0.47019, 0.561229", \
            "0.322967, 0.371771, 0.465061, 0.556939, 0.648119" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0984682, 0.158956, 0.281887, 0.405622, 0.529546", \
            "0.0984883, 0.158983, 0.281955, 0.405699, 0.529628", \
            "0.0985197, 0.158985, 0.28197, 0.405729, 0.529668", \
            "0.0989002, 0.159123, 0.282002, 0.405749, 0.529688", \
            "0.106123, 0.164043, 0.284688, 0.407357, 0.530751" \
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
            "0.110783, 0.159061, 0.254812, 0.350257, 0.445591", \
            "0.123435, 0.171895, 0.267787, 0.363292, 0.458658", \
            "0.14199, 0.190619, 0.286693, 0.382286, 0.477703", \
            "0.176335, 0.225341, 0.321749, 0.417516, 0.513041", \
            "0.27307, 0.342918, 0.456271, 0.554789, 0.650856" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.106023, 0.171827, 0.303183, 0.434409, 0.565594", \
            "0.106041, 0.171836, 0.303173, 0.434412, 0.565596", \
            "0.106036, 0.171825, 0.303183, 0.434411, 0.565592", \
            "0.11208, 0.17379, 0.303177, 0.434414, 0.565594", \
            "0.171745, 0.22854, 0.336403, 0.452781, 0.574884" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.107662, 0.153815, 0.24468, 0.334931, 0.424948", \
            "0.12023, 0.16654, 0.257535, 0.347842, 0.43789", \
            "0.139542, 0.18601, 0.277171, 0.367562, 0.457658", \
            "0.177656, 0.22433, 0.315719, 0.406242, 0.496423", \
            "0.298174, 0.362986, 0.468279, 0.560415, 0.650923" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.101113, 0.160916, 0.28029, 0.399552, 0.518743", \
            "0.10116, 0.160909, 0.280288, 0.399547, 0.51874", \
            "0.101089, 0.160915, 0.280289, 0.399553, 0.518747", \
            "0.106872, 0.162702, 0.280298, 0.399552, 0.518746", \
            "0.166219, 0.21577, 0.311435, 0.416278, 0.526866" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.163775, 0.212291, 0.308104, 0.403573, 0.498947", \
            "0.177131, 0.225709, 0.321576, 0.417055, 0.512427", \
            "0.200001, 0.248669, 0.344671, 0.440211, 0.535614", \
            "0.245923, 0.294642, 0.390837, 0.486498, 0.581974", \
            "0.388216, 0.436426, 0.532015, 0.627566, 0.723026" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.099801, 0.164965, 0.295941, 0.42698, 0.558014", \
            "0.0998419, 0.164987, 0.295944, 0.426972, 0.55802", \
            "0.0998304, 0.164973, 0.295943, 0.42698, 0.558014", \
            "0.100022, 0.165034, 0.295952, 0.426977, 0.558025", \
            "0.105773, 0.167067, 0.296375, 0.427181, 0.558195" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.177699, 0.224521, 0.31587, 0.406823, 0.497701", \
            "0.189773, 0.236744, 0.328181, 0.419151, 0.510041", \
            "0.207247, 0.254447, 0.346127, 0.43719, 0.528125", \
            "0.239305, 0.286844, 0.378938, 0.47019, 0.561229", \
            "0.322967, 0.371771, 0.468279, 0.560415, 0.650923" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0984682, 0.158956, 0.281887, 0.405622, 0.529546", \
            "0.0984883, 0.158983, 0.281955, 0.405699, 0.529628", \
            "0.0985197, 0.158985, 0.28197, 0.405729, 0.529668", \
            "0.0989002, 0.159123, 0.282002, 0.405749, 0.529688", \
            "0.106123, 0.164043, 0.311435, 0.416278, 0.526866" \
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
            "0.161225, 0.207902, 0.301801, 0.396298, 0.491083", \
            "0.173903, 0.220826, 0.314848, 0.409339, 0.504097", \
            "0.196134, 0.24347, 0.337832, 0.432411, 0.527186", \
            "0.240071, 0.287861, 0.382721, 0.477497, 0.572348", \
            "0.368825, 0.416869, 0.511782, 0.606662, 0.701574" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.106338, 0.17191, 0.303177, 0.434414, 0.565592", \
            "0.106375, 0.171896, 0.303187, 0.434406, 0.565596", \
            "0.106402, 0.171909, 0.303182, 0.434412, 0.565594", \
            "0.106617, 0.171947, 0.303177, 0.434415, 0.565592", \
            "0.110688, 0.17261, 0.302434, 0.433638, 0.565102" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.174783, 0.221037, 0.311674, 0.402254, 0.492906", \
            "0.185007, 0.231477, 0.32228, 0.412897, 0.503561", \
            "0.203303, 0.25013, 0.341322, 0.43208, 0.52281", \
            "0.239118, 0.286409, 0.378191, 0.469221, 0.560096", \
            "0.32587, 0.374363, 0.46786, 0.560047, 0.651087" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0985864, 0.159097, 0.282032, 0.405778, 0.529731", \
            "0.0985908, 0.159085, 0.282031, 0.405775, 0.52973", \
            "0.0986425, 0.15908, 0.282024, 0.405782, 0.529729", \
            "0.0992938, 0.159302, 0.282062, 0.405787, 0.529726", \
            "0.107476, 0.165323, 0.28628, 0.408709, 0.53183" \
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
            "0.101303, 0.149479, 0.245058, 0.340394, 0.435653", \
            "0.113751, 0.162223, 0.258044, 0.353486, 0.448803", \
            "0.13202, 0.180703, 0.276802, 0.372384, 0.467784", \
            "0.166217, 0.215129, 0.311628, 0.407442, 0.502993", \
            "0.257323, 0.329896, 0.445219, 0.544178, 0.640326" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0988143, 0.164387, 0.29546, 0.42653, 0.557586", \
            "0.0987435, 0.164359, 0.295467, 0.426531, 0.557581", \
            "0.0986466, 0.164343, 0.295459, 0.426528, 0.557587", \
            "0.105499, 0.16645, 0.29542, 0.426523, 0.557585", \
            "0.167619, 0.223844, 0.329941, 0.445418, 0.567065" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.100988, 0.147248, 0.238187, 0.328467, 0.4185", \
            "0.112626, 0.159114, 0.250252, 0.340622, 0.430703", \
            "0.132865, 0.179457, 0.27076, 0.361223, 0.451364", \
            "0.174706, 0.221045, 0.312286, 0.402782, 0.492961", \
            "0.303823, 0.374245, 0.481705, 0.571887, 0.661586" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.101154, 0.160919, 0.280293, 0.399552, 0.518741", \
            "0.101104, 0.160917, 0.280291, 0.399555, 0.518748", \
            "0.10094, 0.160913, 0.280295, 0.399555, 0.518746", \
            "0.110955, 0.163719, 0.280288, 0.399548, 0.518741", \
            "0.194436, 0.24042, 0.324393, 0.422274, 0.528891" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.161225, 0.207902, 0.301801, 0.396298, 0.491083", \
            "0.173903, 0.220826, 0.314848, 0.409339, 0.504097", \
            "0.196134, 0.24347, 0.337832, 0.432411, 0.527186", \
            "0.240071, 0.287861, 0.382721, 0.477497, 0.572348", \
            "0.368825, 0.416869, 0.511782, 0.606662, 0.701574" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.106338, 0.17191, 0.303177, 0.434414, 0.565592", \
            "0.106375, 0.171896, 0.303187, 0.434406, 0.565596", \
            "0.106402, 0.171909, 0.303182, 0.434412, 0.565594", \
            "0.106617, 0.171947, 0.303177, 0.434415, 0.565592", \
            "0.110688, 0.17261, 0.302434, 0.433638, 0.565102" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.174783, 0.221037, 0.311674, 0.402254, 0.492906", \
            "0.185007, 0.231477, 0.32228, 0.412897, 0.503561", \
            "0.203303, 0.25013, 0.341322, 0.43208, 0.52281", \
            "0.239118, 0.286409, 0.378191, 0.469221, 0.560096", \
            "0.32587, 0.374363, 0.481705, 0.571887, 0.661586" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0985864, 0.159097, 0.282032, 0.405778, 0.529731", \
            "0.0985908, 0.159085, 0.282031, 0.405775, 0.52973", \
            "0.0986425, 0.15908, 0.282024, 0.405782, 0.529729", \
            "0.0992938, 0.159302, 0.282062, 0.405787, 0.529726", \
            "0.107476, 0.165323, 0.324393, 0.422274, 0.528891" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "0.00229201, 0.00231979, 0.00233198, 0.0023335, 0.00231004", \
            "0.00223862, 0.00227184, 0.00228794, 0.00229017, 0.00226754", \
            "0.00216216, 0.00220219, 0.00222773, 0.00223415, 0.0022148", \
            "0.00208908, 0.00213608, 0.00217589, 0.00219083, 0.00217862", \
            "0.00217445, 0.00221946, 0.00226925, 0.00229614, 0.00230255" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00789186, 0.00790831, 0.00789451, 0.00787991, 0.00785059", \
            "0.00783437, 0.00785987, 0.00785083, 0.00783602, 0.00780661", \
            "0.00778277, 0.00782518, 0.00783205, 0.00782258, 0.00779644", \
            "0.00772008, 0.0077836, 0.00781916, 0.00782264, 0.00780468", \
            "0.00765853, 0.00773717, 0.00781441, 0.00784753, 0.00785556" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "0.00632954, 0.00634027, 0.00634109, 0.0063342, 0.00630472", \
            "0.0062703, 0.00628282, 0.00628785, 0.00628332, 0.00625589", \
            "0.0062381, 0.0062574, 0.00627129, 0.00627151, 0.00624842", \
            "0.00621134, 0.0062313, 0.00625208, 0.00625807, 0.00624172", \
            "0.00622968, 0.00623069, 0.0062375, 0.00624127, 0.00623394" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.00039973, -0.000391776, -0.000388295, -0.000388625, -0.000390171", \
            "-0.000448326, -0.000435073, -0.000425259, -0.000422387, -0.000422059", \
            "-0.000508208, -0.000483905, -0.00046278, -0.000454321, -0.000450721", \
            "-0.000570628, -0.00054193, -0.000510407, -0.000494915, -0.000486573", \
            "-0.000576428, -0.000572724, -0.00055877, -0.000546812, -0.000537843" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00431077, 0.00433003, 0.00433654, 0.00433385, 0.00430738", \
            "0.00425446, 0.00427733, 0.00428789, 0.00428675, 0.00426171", \
            "0.00420013, 0.0042298, 0.00424951, 0.00425283, 0.00423161", \
            "0.00415021, 0.00418369, 0.00421399, 0.00422445, 0.00421017", \
            "0.00420207, 0.00422508, 0.00425337, 0.00426871, 0.00426825" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00374606, 0.00375827, 0.00375311, 0.00374564, 0.00373021", \
            "0.00369302, 0.0037124, 0.00371279, 0.00370682, 0.00369228", \
            "0.00363728, 0.00367064, 0.00368463, 0.00368413, 0.00367286", \
            "0.00357473, 0.00362084, 0.00365438, 0.00366386, 0.00365905", \
            "0.00354105, 0.00358222, 0.00362782, 0.00365036, 0.00365886" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "0.00261677, 0.00251537, 0.00239431, 0.00232664, 0.0022587", \
            "0.00248379, 0.00239802, 0.00228479, 0.00221673, 0.00214786", \
            "0.00235056, 0.00229415, 0.00220376, 0.00214155, 0.00207503", \
            "0.00222815, 0.00220642, 0.00215065, 0.00210179, 0.0020428", \
            "0.00226871, 0.00228542, 0.00228333, 0.00226528, 0.00223359" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00750071, 0.0074722, 0.00740445, 0.0073601, 0.00731135", \
            "0.00737487, 0.00736178, 0.00730477, 0.00726263, 0.007215", \
            "0.00726533, 0.0072796, 0.0072514, 0.00721958, 0.00717741", \
            "0.0071645, 0.00720916, 0.00722211, 0.00720894, 0.0071778", \
            "0.007205, 0.0072676, 0.00732982, 0.00735305, 0.00735251" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "0.00478365, 0.00481501, 0.0048321, 0.00483487, 0.0048154", \
            "0.00470206, 0.0047405, 0.00476737, 0.00477507, 0.00475915", \
            "0.00465009, 0.00469469, 0.00473431, 0.00474953, 0.0047397", \
            "0.00460441, 0.00464392, 0.00469149, 0.00471522, 0.00471416", \
            "0.00460572, 0.00461264, 0.00463506, 0.00465471, 0.00466305" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.000286501, 0.000302155, 0.000311565, 0.000313572, 0.000313223", \
            "0.000243835, 0.00027166, 0.000292327, 0.000299588, 0.000302251", \
            "0.000196553, 0.000233535, 0.000267099, 0.000281416, 0.000288444", \
            "0.000163851, 0.000194734, 0.0002333, 0.000253756, 0.000265463", \
            "0.000314072, 0.000281649, 0.000262544, 0.000260435, 0.000262272" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.00370021, 0.00366519, 0.00361321, 0.00358076, 0.00353705", \
            "0.00359293, 0.00356926, 0.00352608, 0.0034959, 0.00345351", \
            "0.00350033, 0.00349442, 0.00346904, 0.00344554, 0.00340737", \
            "0.00341628, 0.00342517, 0.00342107, 0.00340851, 0.00337848", \
            "0.00343722, 0.00344903, 0.00345919, 0.00345999, 0.00344832" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0038936, 0.00388718, 0.00385801, 0.00383684, 0.00381229", \
            "0.00380935, 0.00381672, 0.00379855, 0.00378111, 0.00375863", \
            "0.00373094, 0.00375657, 0.00375925, 0.0037505, 0.00373293", \
            "0.00366418, 0.00370195, 0.0037277, 0.00373135, 0.00372163", \
            "0.00375954, 0.00377462, 0.00379618, 0.00380674, 0.00380739" \
          );
        }
      }
    }
  }
}
