/* atslice_tt_1p20V_25C: written by atslice.liberty from our ngspice runs on the extracted netlists. */
library (atslice_tt_1p20V_25C) {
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (atslice_tt_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : atslice_tt_1p20V_25C;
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
    cell_leakage_power : 150.674;
    leakage_power () {
      value : 179.677;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 162.378;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 163.871;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 128.006;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 163.045;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 183.387;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 155.577;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 69.4536;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00525822;
      rise_capacitance : 0.00528415;
      fall_capacitance : 0.0052323;
      max_transition : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00477242;
      rise_capacitance : 0.0048194;
      fall_capacitance : 0.00472544;
      max_transition : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00638793;
      rise_capacitance : 0.00642388;
      fall_capacitance : 0.00635198;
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
            "0.11926, 0.139098, 0.173123, 0.20507, 0.236478", \
            "0.129463, 0.14925, 0.183245, 0.21519, 0.246594", \
            "0.148238, 0.167985, 0.201955, 0.23391, 0.265321", \
            "0.185894, 0.205959, 0.240077, 0.272069, 0.303497", \
            "0.283527, 0.308149, 0.345899, 0.379225, 0.411347" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.043833, 0.0634658, 0.104791, 0.147812, 0.19174", \
            "0.0437877, 0.0634215, 0.104741, 0.147748, 0.191673", \
            "0.0437454, 0.0634584, 0.104737, 0.147725, 0.191643", \
            "0.0461577, 0.0647537, 0.105326, 0.148014, 0.191795", \
            "0.0612753, 0.078587, 0.115391, 0.155552, 0.197918" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.129704, 0.150362, 0.185066, 0.216911, 0.247803", \
            "0.139087, 0.159703, 0.19439, 0.226233, 0.257123", \
            "0.156577, 0.177145, 0.211832, 0.243691, 0.274594", \
            "0.191577, 0.212427, 0.247294, 0.279215, 0.310157", \
            "0.272967, 0.297352, 0.335778, 0.369505, 0.401614" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0440335, 0.0628074, 0.100393, 0.138898, 0.178215", \
            "0.0439738, 0.0627923, 0.100351, 0.138835, 0.178161", \
            "0.0440182, 0.0628098, 0.10036, 0.138836, 0.178134", \
            "0.045868, 0.0639605, 0.10091, 0.139165, 0.178348", \
            "0.0569965, 0.0755166, 0.111248, 0.148241, 0.186763" \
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
            "0.123684, 0.142938, 0.176551, 0.208408, 0.239822", \
            "0.133971, 0.153187, 0.186777, 0.218629, 0.250043", \
            "0.152618, 0.171779, 0.205328, 0.237193, 0.268614", \
            "0.190976, 0.210268, 0.243855, 0.27573, 0.30716", \
            "0.292928, 0.315912, 0.352321, 0.385219, 0.417213" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0421281, 0.0621628, 0.103964, 0.147402, 0.191576", \
            "0.0420914, 0.0621228, 0.10392, 0.147352, 0.191522", \
            "0.0421117, 0.0621498, 0.103959, 0.14732, 0.191491", \
            "0.043387, 0.062859, 0.104254, 0.147446, 0.191545", \
            "0.0558572, 0.0741393, 0.112368, 0.153633, 0.196656" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.130114, 0.151893, 0.187734, 0.22011, 0.25126", \
            "0.139456, 0.161187, 0.197017, 0.22939, 0.260538", \
            "0.156994, 0.178693, 0.214538, 0.24694, 0.278107", \
            "0.191559, 0.213652, 0.249757, 0.282264, 0.31348", \
            "0.272493, 0.298781, 0.339159, 0.373821, 0.406406" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0467889, 0.0655342, 0.102816, 0.14081, 0.179697", \
            "0.0467595, 0.0655644, 0.102767, 0.140775, 0.179635", \
            "0.0468665, 0.0656026, 0.102818, 0.140761, 0.179624", \
            "0.0493186, 0.0672163, 0.103637, 0.141296, 0.179923", \
            "0.0627543, 0.0809245, 0.115742, 0.15184, 0.18956" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.123684, 0.142938, 0.176551, 0.208408, 0.239822", \
            "0.133971, 0.153187, 0.186777, 0.218629, 0.250043", \
            "0.152618, 0.171779, 0.205328, 0.237193, 0.268614", \
            "0.190976, 0.210268, 0.243855, 0.27573, 0.30716", \
            "0.292928, 0.315912, 0.352321, 0.385219, 0.417213" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0421281, 0.0621628, 0.103964, 0.147402, 0.191576", \
            "0.0420914, 0.0621228, 0.10392, 0.147352, 0.191522", \
            "0.0421117, 0.0621498, 0.103959, 0.14732, 0.191491", \
            "0.043387, 0.062859, 0.104254, 0.147446, 0.191545", \
            "0.0558572, 0.0741393, 0.112368, 0.153633, 0.196656" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.130114, 0.151893, 0.187734, 0.22011, 0.25126", \
            "0.139456, 0.161187, 0.197017, 0.22939, 0.260538", \
            "0.156994, 0.178693, 0.214538, 0.24694, 0.278107", \
            "0.191577, 0.213652, 0.249757, 0.282264, 0.31348", \
            "0.272967, 0.298781, 0.339159, 0.373821, 0.406406" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0467889, 0.0655342, 0.102816, 0.14081, 0.179697", \
            "0.0467595, 0.0655644, 0.102767, 0.140775, 0.179635", \
            "0.0468665, 0.0656026, 0.102818, 0.140761, 0.179624", \
            "0.045868, 0.0672163, 0.103637, 0.141296, 0.179923", \
            "0.0569965, 0.0809245, 0.115742, 0.15184, 0.18956" \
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
            "0.122692, 0.141369, 0.174527, 0.206297, 0.237706", \
            "0.133861, 0.152524, 0.185684, 0.217444, 0.248846", \
            "0.151984, 0.170611, 0.203772, 0.23553, 0.266949", \
            "0.187266, 0.205981, 0.239153, 0.270944, 0.302371", \
            "0.289452, 0.310559, 0.345445, 0.377717, 0.409349" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0407899, 0.0609443, 0.103251, 0.146965, 0.191388", \
            "0.0407124, 0.0609289, 0.103224, 0.14696, 0.191359", \
            "0.0408472, 0.0610172, 0.103222, 0.146967, 0.191338", \
            "0.0415027, 0.0614358, 0.103448, 0.147048, 0.191406", \
            "0.0506469, 0.0690301, 0.108374, 0.150435, 0.193887" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.129813, 0.150504, 0.185223, 0.217073, 0.247966", \
            "0.139636, 0.160316, 0.195034, 0.226885, 0.257778", \
            "0.155153, 0.175826, 0.210555, 0.242422, 0.273328", \
            "0.184382, 0.205267, 0.240172, 0.27211, 0.303051", \
            "0.260855, 0.284641, 0.322275, 0.355444, 0.387026" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0444076, 0.0630276, 0.100481, 0.138925, 0.178204", \
            "0.0444136, 0.0630397, 0.100475, 0.138907, 0.178183", \
            "0.0444196, 0.063108, 0.100492, 0.138894, 0.17819", \
            "0.045805, 0.0640203, 0.101006, 0.139235, 0.178389", \
            "0.0559701, 0.0734183, 0.10849, 0.145216, 0.183272" \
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
            "0.121228, 0.140565, 0.174162, 0.206021, 0.237426", \
            "0.132169, 0.151493, 0.185088, 0.216938, 0.248337", \
            "0.15016, 0.169457, 0.203056, 0.234907, 0.266317", \
            "0.184963, 0.204401, 0.238083, 0.269968, 0.301402", \
            "0.285397, 0.307775, 0.343655, 0.376247, 0.407956" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0428195, 0.0625071, 0.104126, 0.147411, 0.191564", \
            "0.0428072, 0.0624786, 0.104093, 0.147391, 0.191535", \
            "0.0428737, 0.0625578, 0.104077, 0.147401, 0.191522", \
            "0.0440661, 0.0632152, 0.104439, 0.147573, 0.19162", \
            "0.0549594, 0.0723468, 0.110484, 0.151791, 0.194708" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.121309, 0.140363, 0.173491, 0.204666, 0.235272", \
            "0.131268, 0.150314, 0.183443, 0.214619, 0.245227", \
            "0.146821, 0.165846, 0.19899, 0.230179, 0.260793", \
            "0.175669, 0.194956, 0.228264, 0.259513, 0.29016", \
            "0.24817, 0.269836, 0.305287, 0.337415, 0.368496" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0398924, 0.0586573, 0.0968201, 0.136119, 0.176078", \
            "0.0398966, 0.0586591, 0.0968139, 0.136109, 0.176063", \
            "0.0398591, 0.0586554, 0.0968462, 0.136116, 0.176052", \
            "0.0413084, 0.0596168, 0.0973149, 0.136391, 0.176231", \
            "0.049854, 0.0674087, 0.103318, 0.141021, 0.179985" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.122692, 0.141369, 0.174527, 0.206297, 0.237706", \
            "0.133861, 0.152524, 0.185684, 0.217444, 0.248846", \
            "0.151984, 0.170611, 0.203772, 0.23553, 0.266949", \
            "0.187266, 0.205981, 0.239153, 0.270944, 0.302371", \
            "0.289452, 0.310559, 0.345445, 0.377717, 0.409349" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0407899, 0.0609443, 0.103251, 0.146965, 0.191388", \
            "0.0407124, 0.0609289, 0.103224, 0.14696, 0.191359", \
            "0.0408472, 0.0610172, 0.103222, 0.146967, 0.191338", \
            "0.0415027, 0.0614358, 0.103448, 0.147048, 0.191406", \
            "0.0506469, 0.0690301, 0.108374, 0.150435, 0.193887" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.129813, 0.150504, 0.185223, 0.217073, 0.247966", \
            "0.139636, 0.160316, 0.195034, 0.226885, 0.257778", \
            "0.155153, 0.175826, 0.210555, 0.242422, 0.273328", \
            "0.184382, 0.205267, 0.240172, 0.27211, 0.303051", \
            "0.260855, 0.284641, 0.322275, 0.355444, 0.387026" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0444076, 0.0630276, 0.100481, 0.138925, 0.178204", \
            "0.0444136, 0.0630397, 0.100475, 0.138907, 0.178183", \
            "0.0444196, 0.063108, 0.100492, 0.138894, 0.17819", \
            "0.045805, 0.0640203, 0.101006, 0.139235, 0.178389", \
            "0.0559701, 0.0734183, 0.10849, 0.145216, 0.183272" \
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
            "0.130818, 0.149517, 0.182732, 0.214496, 0.245908", \
            "0.141015, 0.159688, 0.192876, 0.224637, 0.256045", \
            "0.159488, 0.178124, 0.211264, 0.243036, 0.274444", \
            "0.19832, 0.216975, 0.250115, 0.281887, 0.313306", \
            "0.308095, 0.329574, 0.364604, 0.397013, 0.428835" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0408774, 0.0610388, 0.103295, 0.14705, 0.191441", \
            "0.0408563, 0.0610108, 0.103255, 0.146997, 0.191384", \
            "0.0408002, 0.0609606, 0.10325, 0.146952, 0.191365", \
            "0.0413974, 0.0613285, 0.103387, 0.147025, 0.191389", \
            "0.0533154, 0.0707802, 0.109461, 0.151572, 0.195124" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.133851, 0.155594, 0.19138, 0.223714, 0.254832", \
            "0.142573, 0.164299, 0.200083, 0.232428, 0.263549", \
            "0.157518, 0.179203, 0.215014, 0.247389, 0.278534", \
            "0.185769, 0.207988, 0.244152, 0.276661, 0.307867", \
            "0.253951, 0.279535, 0.319762, 0.354544, 0.387247" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0466441, 0.0655175, 0.10273, 0.140775, 0.179627", \
            "0.0466309, 0.065533, 0.102741, 0.140763, 0.179587", \
            "0.0467339, 0.0655189, 0.102777, 0.140745, 0.179609", \
            "0.0495173, 0.0674141, 0.103744, 0.141343, 0.179974", \
            "0.0585773, 0.0780474, 0.114538, 0.151398, 0.189447" \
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
            "0.122638, 0.142457, 0.176435, 0.208337, 0.239706", \
            "0.132247, 0.152027, 0.185988, 0.217898, 0.249267", \
            "0.149237, 0.168972, 0.202929, 0.234858, 0.266252", \
            "0.182525, 0.202624, 0.236761, 0.268739, 0.300165", \
            "0.27385, 0.29757, 0.335009, 0.368382, 0.400571" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0436032, 0.063395, 0.104657, 0.147734, 0.19166", \
            "0.0435866, 0.0633791, 0.10466, 0.147708, 0.191632", \
            "0.0436276, 0.0634433, 0.104671, 0.147714, 0.191625", \
            "0.0459189, 0.0647751, 0.105243, 0.14801, 0.191779", \
            "0.0569335, 0.0755554, 0.113971, 0.154863, 0.197611" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.127083, 0.146169, 0.179301, 0.210465, 0.241055", \
            "0.136391, 0.155448, 0.188574, 0.219736, 0.250325", \
            "0.15357, 0.172586, 0.205712, 0.236898, 0.267503", \
            "0.188363, 0.207555, 0.240807, 0.27204, 0.302675", \
            "0.270516, 0.292365, 0.327858, 0.360142, 0.391469" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0399179, 0.0586908, 0.0968673, 0.136157, 0.176142", \
            "0.0399018, 0.0586656, 0.0968275, 0.136125, 0.176087", \
            "0.0399727, 0.0587316, 0.0968525, 0.136116, 0.176077", \
            "0.0413012, 0.0595954, 0.0972738, 0.13633, 0.176201", \
            "0.0520279, 0.0688807, 0.104411, 0.142363, 0.18176" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.130818, 0.149517, 0.182732, 0.214496, 0.245908", \
            "0.141015, 0.159688, 0.192876, 0.224637, 0.256045", \
            "0.159488, 0.178124, 0.211264, 0.243036, 0.274444", \
            "0.19832, 0.216975, 0.250115, 0.281887, 0.313306", \
            "0.308095, 0.329574, 0.364604, 0.397013, 0.428835" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0408774, 0.0610388, 0.103295, 0.14705, 0.191441", \
            "0.0408563, 0.0610108, 0.103255, 0.146997, 0.191384", \
            "0.0408002, 0.0609606, 0.10325, 0.146952, 0.191365", \
            "0.0413974, 0.0613285, 0.103387, 0.147025, 0.191389", \
            "0.0533154, 0.0707802, 0.109461, 0.151572, 0.195124" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.133851, 0.155594, 0.19138, 0.223714, 0.254832", \
            "0.142573, 0.164299, 0.200083, 0.232428, 0.263549", \
            "0.157518, 0.179203, 0.215014, 0.247389, 0.278534", \
            "0.188363, 0.207988, 0.244152, 0.276661, 0.307867", \
            "0.270516, 0.292365, 0.327858, 0.360142, 0.391469" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0466441, 0.0655175, 0.10273, 0.140775, 0.179627", \
            "0.0466309, 0.065533, 0.102741, 0.140763, 0.179587", \
            "0.0467339, 0.0655189, 0.102777, 0.140745, 0.179609", \
            "0.0413012, 0.0674141, 0.103744, 0.141343, 0.179974", \
            "0.0520279, 0.0688807, 0.104411, 0.142363, 0.18176" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_template) {
          values ( \
            "0.00340696, 0.00349883, 0.00358677, 0.00362217, 0.00363643", \
            "0.00309051, 0.00317559, 0.00326219, 0.00330111, 0.0033188", \
            "0.002815, 0.00288573, 0.0029678, 0.00301139, 0.00303528", \
            "0.00267654, 0.00273067, 0.00280317, 0.00284804, 0.00287685", \
            "0.00323682, 0.00323918, 0.00326915, 0.00329881, 0.00332294" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0132357, 0.0133308, 0.0134185, 0.0134554, 0.0134727", \
            "0.0129765, 0.0130639, 0.0131519, 0.0131916, 0.013211", \
            "0.0127869, 0.0128658, 0.0129534, 0.0129981, 0.0130228", \
            "0.012755, 0.012815, 0.0128956, 0.0129443, 0.0129751", \
            "0.0134144, 0.0134264, 0.0134701, 0.0135081, 0.0135381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (energy_template) {
          values ( \
            "0.00377636, 0.00386242, 0.00395194, 0.00399136, 0.00400892", \
            "0.00346942, 0.00354961, 0.00363765, 0.00367938, 0.00369957", \
            "0.00321103, 0.00327891, 0.00336021, 0.00340458, 0.00342932", \
            "0.00302592, 0.00307824, 0.00314976, 0.00319494, 0.00322428", \
            "0.00349124, 0.00349561, 0.00352664, 0.00355712, 0.00358197" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0134046, 0.0134996, 0.0135843, 0.0136185, 0.0136337", \
            "0.0131113, 0.0132009, 0.0132869, 0.0133246, 0.0133425", \
            "0.0129496, 0.013026, 0.0131127, 0.0131566, 0.0131805", \
            "0.0129359, 0.0129943, 0.0130735, 0.0131212, 0.0131511", \
            "0.0136757, 0.0136794, 0.0137161, 0.0137507, 0.0137787" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00359166, 0.00368063, 0.00376936, 0.00380677, 0.00382268", \
            "0.00327997, 0.0033626, 0.00344992, 0.00349025, 0.00350919", \
            "0.00301302, 0.00308232, 0.003164, 0.00320798, 0.0032323", \
            "0.00285123, 0.00290446, 0.00297647, 0.00302149, 0.00305056", \
            "0.00336403, 0.0033674, 0.00339789, 0.00342796, 0.00345246" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0133201, 0.0134152, 0.0135014, 0.013537, 0.0135532", \
            "0.0130439, 0.0131324, 0.0132194, 0.0132581, 0.0132768", \
            "0.0128683, 0.0129459, 0.013033, 0.0130773, 0.0131017", \
            "0.0128455, 0.0129046, 0.0129846, 0.0130328, 0.0130631", \
            "0.013545, 0.0135529, 0.0135931, 0.0136294, 0.0136584" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (energy_template) {
          values ( \
            "0.00292347, 0.00299872, 0.00308031, 0.00312043, 0.00314092", \
            "0.00274181, 0.00281521, 0.00289648, 0.0029375, 0.00295915", \
            "0.00262068, 0.00268618, 0.00276471, 0.00280737, 0.00283172", \
            "0.00252113, 0.00257661, 0.00264936, 0.0026938, 0.00272192", \
            "0.00284386, 0.00285702, 0.00289538, 0.00292888, 0.00295537" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0148799, 0.0149679, 0.0150525, 0.0150912, 0.0151109", \
            "0.0147013, 0.0147851, 0.01487, 0.0149101, 0.0149309", \
            "0.0146156, 0.0146935, 0.0147796, 0.0148231, 0.0148472", \
            "0.0145781, 0.0146438, 0.0147267, 0.0147737, 0.0148026", \
            "0.0150209, 0.015041, 0.0150914, 0.0151317, 0.0151619" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_template) {
          values ( \
            "0.0027665, 0.00284468, 0.00292541, 0.00296341, 0.00298214", \
            "0.00257757, 0.00265288, 0.00273313, 0.00277231, 0.00279241", \
            "0.00244511, 0.00251366, 0.00259236, 0.00263409, 0.0026574", \
            "0.00235101, 0.00240745, 0.00248058, 0.00252443, 0.00255198", \
            "0.00276246, 0.00277406, 0.00281135, 0.00284414, 0.00287005" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0148834, 0.0149678, 0.0150518, 0.0150905, 0.0151102", \
            "0.0147026, 0.0147928, 0.014879, 0.0149189, 0.0149396", \
            "0.0146265, 0.0147044, 0.0147893, 0.0148322, 0.0148562", \
            "0.0145723, 0.014641, 0.0147255, 0.0147729, 0.0148018", \
            "0.0149853, 0.015014, 0.0150715, 0.0151148, 0.0151467" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.00284499, 0.0029217, 0.00300286, 0.00304192, 0.00306153", \
            "0.00265969, 0.00273405, 0.00281481, 0.0028549, 0.00287578", \
            "0.00253289, 0.00259992, 0.00267854, 0.00272073, 0.00274456", \
            "0.00243607, 0.00249203, 0.00256497, 0.00260911, 0.00263695", \
            "0.00280316, 0.00281554, 0.00285336, 0.00288651, 0.00291271" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0148816, 0.0149679, 0.0150521, 0.0150909, 0.0151105", \
            "0.014702, 0.014789, 0.0148745, 0.0149145, 0.0149353", \
            "0.0146211, 0.0146989, 0.0147845, 0.0148277, 0.0148517", \
            "0.0145752, 0.0146424, 0.0147261, 0.0147733, 0.0148022", \
            "0.0150031, 0.0150275, 0.0150815, 0.0151232, 0.0151543" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (energy_template) {
          values ( \
            "0.00371623, 0.00379706, 0.00388387, 0.00392159, 0.00393702", \
            "0.00337726, 0.00345256, 0.0035378, 0.00357794, 0.00359603", \
            "0.00308033, 0.0031452, 0.00322267, 0.0032647, 0.0032872", \
            "0.00285399, 0.0029022, 0.00296989, 0.00301296, 0.00304062", \
            "0.00326831, 0.00326912, 0.00329664, 0.00332476, 0.00334841" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0147062, 0.0148019, 0.0148803, 0.0149087, 0.0149191", \
            "0.0143984, 0.0144852, 0.014565, 0.0145964, 0.0146092", \
            "0.0141993, 0.0142789, 0.0143618, 0.0144, 0.0144188", \
            "0.0141051, 0.0141701, 0.0142509, 0.0142951, 0.0143207", \
            "0.0145307, 0.0145521, 0.0146035, 0.0146434, 0.014673" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (energy_template) {
          values ( \
            "0.00235947, 0.00245241, 0.00253744, 0.002568, 0.00257779", \
            "0.00200596, 0.00209142, 0.00217431, 0.00220786, 0.00222087", \
            "0.00171327, 0.00178628, 0.0018666, 0.00190573, 0.00192523", \
            "0.00152917, 0.00158943, 0.00166464, 0.00170777, 0.00173354", \
            "0.00189, 0.00190522, 0.00194586, 0.00197988, 0.00200592" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0150519, 0.0151479, 0.0152301, 0.0152613, 0.0152741", \
            "0.0147571, 0.0148424, 0.0149254, 0.0149599, 0.0149752", \
            "0.0145256, 0.0146057, 0.0146893, 0.0147297, 0.0147506", \
            "0.0144422, 0.0145026, 0.0145816, 0.014628, 0.0146565", \
            "0.0150805, 0.0150942, 0.0151385, 0.015176, 0.0152052" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.00303785, 0.00312473, 0.00321066, 0.0032448, 0.0032574", \
            "0.00269161, 0.00277199, 0.00285605, 0.0028929, 0.00290845", \
            "0.0023968, 0.00246574, 0.00254464, 0.00258522, 0.00260621", \
            "0.00219158, 0.00224581, 0.00231727, 0.00236036, 0.00238708", \
            "0.00257916, 0.00258717, 0.00262125, 0.00265232, 0.00267717" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.014879, 0.0149749, 0.0150552, 0.015085, 0.0150966", \
            "0.0145778, 0.0146638, 0.0147452, 0.0147781, 0.0147922", \
            "0.0143624, 0.0144423, 0.0145255, 0.0145649, 0.0145847", \
            "0.0142736, 0.0143363, 0.0144162, 0.0144615, 0.0144886", \
            "0.0148056, 0.0148232, 0.014871, 0.0149097, 0.0149391" \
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
    cell_leakage_power : 113.768;
    leakage_power () {
      value : 140.095;
      when : "!A&!B";
    }
    leakage_power () {
      value : 120.07;
      when : "!A&B";
    }
    leakage_power () {
      value : 96.7819;
      when : "A&!B";
    }
    leakage_power () {
      value : 98.1252;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00486096;
      rise_capacitance : 0.00488377;
      fall_capacitance : 0.00483816;
      max_transition : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00458933;
      rise_capacitance : 0.00456654;
      fall_capacitance : 0.00461211;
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
            "0.103305, 0.134167, 0.195055, 0.255688, 0.316253", \
            "0.116316, 0.147244, 0.208204, 0.268867, 0.329447", \
            "0.138133, 0.169108, 0.230192, 0.290928, 0.35155", \
            "0.176246, 0.207112, 0.268199, 0.328983, 0.389646", \
            "0.278113, 0.308972, 0.369449, 0.429901, 0.490328" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0639719, 0.105973, 0.190395, 0.274843, 0.359305", \
            "0.0640438, 0.10601, 0.19039, 0.274841, 0.359309", \
            "0.0641072, 0.106026, 0.190397, 0.27484, 0.35931", \
            "0.0649059, 0.106269, 0.190459, 0.274875, 0.359332", \
            "0.0729716, 0.110094, 0.191415, 0.275306, 0.359574" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.111533, 0.139274, 0.192999, 0.246377, 0.299685", \
            "0.121515, 0.149383, 0.203222, 0.256639, 0.309968", \
            "0.136486, 0.164559, 0.218612, 0.272116, 0.325493", \
            "0.160198, 0.188782, 0.243097, 0.296714, 0.350156", \
            "0.210324, 0.24001, 0.295163, 0.349181, 0.402921" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0587316, 0.0941684, 0.166395, 0.239284, 0.312333", \
            "0.058756, 0.0941799, 0.166409, 0.239307, 0.312364", \
            "0.0589209, 0.0941965, 0.166436, 0.239317, 0.312368", \
            "0.0608091, 0.0953416, 0.16682, 0.239415, 0.312403", \
            "0.0683993, 0.100694, 0.170062, 0.241883, 0.314385" \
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
            "0.0727281, 0.103461, 0.164322, 0.224963, 0.285526", \
            "0.0834799, 0.114352, 0.175352, 0.236054, 0.296651", \
            "0.0993593, 0.130384, 0.191557, 0.252354, 0.31301", \
            "0.126242, 0.161053, 0.222927, 0.283907, 0.34468", \
            "0.188119, 0.243116, 0.33008, 0.40318, 0.469266" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0684247, 0.110794, 0.195432, 0.280001, 0.364529", \
            "0.0684387, 0.11081, 0.195417, 0.280001, 0.364534", \
            "0.0705241, 0.111138, 0.195425, 0.280002, 0.364532", \
            "0.0837776, 0.120045, 0.198305, 0.280365, 0.364536", \
            "0.141772, 0.182455, 0.254944, 0.323656, 0.39581" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0674352, 0.0950648, 0.14937, 0.203285, 0.257052", \
            "0.0785235, 0.106276, 0.160698, 0.214664, 0.268462", \
            "0.0962964, 0.124168, 0.178725, 0.232766, 0.286608", \
            "0.128459, 0.159495, 0.214591, 0.268754, 0.322677", \
            "0.213219, 0.262982, 0.341393, 0.406859, 0.465768" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.061063, 0.0969857, 0.168709, 0.240448, 0.312131", \
            "0.0610773, 0.0969897, 0.168722, 0.240443, 0.312143", \
            "0.0632371, 0.0974217, 0.168733, 0.240435, 0.312145", \
            "0.0762411, 0.106212, 0.171691, 0.240941, 0.312145", \
            "0.133454, 0.167717, 0.227666, 0.284111, 0.343577" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.103305, 0.134167, 0.195055, 0.255688, 0.316253", \
            "0.116316, 0.147244, 0.208204, 0.268867, 0.329447", \
            "0.138133, 0.169108, 0.230192, 0.290928, 0.35155", \
            "0.176246, 0.207112, 0.268199, 0.328983, 0.389646", \
            "0.278113, 0.308972, 0.369449, 0.429901, 0.490328" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0639719, 0.105973, 0.190395, 0.274843, 0.359305", \
            "0.0640438, 0.10601, 0.19039, 0.274841, 0.359309", \
            "0.0641072, 0.106026, 0.190397, 0.27484, 0.35931", \
            "0.0649059, 0.106269, 0.190459, 0.274875, 0.359332", \
            "0.0729716, 0.110094, 0.191415, 0.275306, 0.359574" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.111533, 0.139274, 0.192999, 0.246377, 0.299685", \
            "0.121515, 0.149383, 0.203222, 0.256639, 0.309968", \
            "0.136486, 0.164559, 0.218612, 0.272116, 0.325493", \
            "0.160198, 0.188782, 0.243097, 0.296714, 0.350156", \
            "0.213219, 0.262982, 0.341393, 0.406859, 0.465768" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0587316, 0.0941684, 0.166395, 0.239284, 0.312333", \
            "0.058756, 0.0941799, 0.166409, 0.239307, 0.312364", \
            "0.0589209, 0.0941965, 0.166436, 0.239317, 0.312368", \
            "0.0608091, 0.0953416, 0.16682, 0.239415, 0.312403", \
            "0.133454, 0.167717, 0.227666, 0.284111, 0.343577" \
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
            "0.101978, 0.131629, 0.191223, 0.251195, 0.311359", \
            "0.114479, 0.144418, 0.204217, 0.264229, 0.324392", \
            "0.13527, 0.165541, 0.225664, 0.285789, 0.345992", \
            "0.169643, 0.200116, 0.260476, 0.320728, 0.38099", \
            "0.260122, 0.290961, 0.351298, 0.411536, 0.471611" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0685877, 0.110846, 0.19543, 0.280001, 0.364532", \
            "0.0686466, 0.110852, 0.195434, 0.279997, 0.364536", \
            "0.068745, 0.110857, 0.195436, 0.279997, 0.364537", \
            "0.069111, 0.110797, 0.195469, 0.280004, 0.36453", \
            "0.0755177, 0.11294, 0.194581, 0.278846, 0.363359" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.109071, 0.136484, 0.189772, 0.242922, 0.296092", \
            "0.119219, 0.146831, 0.20031, 0.253516, 0.306714", \
            "0.136712, 0.1646, 0.218408, 0.271748, 0.325011", \
            "0.163324, 0.192015, 0.246163, 0.299641, 0.352984", \
            "0.217805, 0.246899, 0.301715, 0.355772, 0.409647" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0588262, 0.0942524, 0.166466, 0.239319, 0.312384", \
            "0.0588697, 0.0942462, 0.166464, 0.239322, 0.312381", \
            "0.0591053, 0.0942916, 0.16647, 0.239333, 0.312377", \
            "0.0617659, 0.0960483, 0.167125, 0.239493, 0.312416", \
            "0.069398, 0.101258, 0.170769, 0.242954, 0.315642" \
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
            "0.0667025, 0.097447, 0.158263, 0.218864, 0.279399", \
            "0.077235, 0.108177, 0.169213, 0.229925, 0.290522", \
            "0.0929686, 0.124022, 0.185285, 0.246131, 0.306816", \
            "0.118734, 0.154345, 0.216437, 0.277498, 0.338326", \
            "0.174904, 0.232615, 0.321757, 0.395754, 0.462303" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.06343, 0.105684, 0.190156, 0.27463, 0.359108", \
            "0.0633401, 0.105661, 0.190162, 0.274622, 0.359108", \
            "0.0656733, 0.105991, 0.190148, 0.274624, 0.359108", \
            "0.0801072, 0.115371, 0.193041, 0.274967, 0.359093", \
            "0.138837, 0.179253, 0.25131, 0.319316, 0.390955" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0632088, 0.0909318, 0.145307, 0.199247, 0.25303", \
            "0.0748236, 0.102678, 0.157199, 0.211212, 0.265036", \
            "0.094903, 0.122705, 0.177257, 0.231313, 0.28517", \
            "0.132081, 0.1636, 0.217961, 0.271923, 0.325744", \
            "0.223765, 0.279209, 0.364579, 0.432493, 0.490678" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0610719, 0.0969904, 0.168716, 0.240446, 0.312141", \
            "0.0610585, 0.096962, 0.168731, 0.240436, 0.312144", \
            "0.0646044, 0.0975872, 0.16872, 0.240443, 0.312144", \
            "0.0842715, 0.1106, 0.172517, 0.240774, 0.312143", \
            "0.156714, 0.194028, 0.250846, 0.300144, 0.354259" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.101978, 0.131629, 0.191223, 0.251195, 0.311359", \
            "0.114479, 0.144418, 0.204217, 0.264229, 0.324392", \
            "0.13527, 0.165541, 0.225664, 0.285789, 0.345992", \
            "0.169643, 0.200116, 0.260476, 0.320728, 0.38099", \
            "0.260122, 0.290961, 0.351298, 0.411536, 0.471611" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0685877, 0.110846, 0.19543, 0.280001, 0.364532", \
            "0.0686466, 0.110852, 0.195434, 0.279997, 0.364536", \
            "0.068745, 0.110857, 0.195436, 0.279997, 0.364537", \
            "0.069111, 0.110797, 0.195469, 0.280004, 0.36453", \
            "0.0755177, 0.11294, 0.194581, 0.278846, 0.363359" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.109071, 0.136484, 0.189772, 0.242922, 0.296092", \
            "0.119219, 0.146831, 0.20031, 0.253516, 0.306714", \
            "0.136712, 0.1646, 0.218408, 0.271748, 0.325011", \
            "0.163324, 0.192015, 0.246163, 0.299641, 0.352984", \
            "0.223765, 0.279209, 0.364579, 0.432493, 0.490678" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0588262, 0.0942524, 0.166466, 0.239319, 0.312384", \
            "0.0588697, 0.0942462, 0.166464, 0.239322, 0.312381", \
            "0.0591053, 0.0942916, 0.16647, 0.239333, 0.312377", \
            "0.0617659, 0.0960483, 0.167125, 0.239493, 0.312416", \
            "0.156714, 0.194028, 0.250846, 0.300144, 0.354259" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "0.00277144, 0.00281651, 0.00283851, 0.00284272, 0.00281817", \
            "0.00256903, 0.00262001, 0.00265204, 0.00266051, 0.00263908", \
            "0.00244375, 0.00250689, 0.00255764, 0.00257608, 0.00256224", \
            "0.00243487, 0.0025023, 0.00256722, 0.00259689, 0.0025951", \
            "0.00297344, 0.00301737, 0.00307779, 0.00311525, 0.00313541" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0100618, 0.0101086, 0.0101125, 0.010102, 0.0100722", \
            "0.00991435, 0.00994414, 0.00993334, 0.00991583, 0.00988311", \
            "0.00976581, 0.00984267, 0.00987966, 0.00988124, 0.00985952", \
            "0.00970218, 0.00980144, 0.00987518, 0.0098963, 0.0098885", \
            "0.00995656, 0.0100452, 0.0101519, 0.0102077, 0.0102352" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "0.00820536, 0.00823163, 0.00824285, 0.00824005, 0.00821037", \
            "0.0079967, 0.00803086, 0.00805494, 0.00805934, 0.00803569", \
            "0.00791286, 0.0079479, 0.00798144, 0.00799322, 0.00797708", \
            "0.00788986, 0.00790842, 0.0079382, 0.00795335, 0.00794559", \
            "0.00822276, 0.00815189, 0.00808747, 0.00805668, 0.00803236" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.000629979, -0.000603584, -0.000588277, -0.000583935, -0.000582748", \
            "-0.000830642, -0.000792582, -0.000763194, -0.000751851, -0.000746498", \
            "-0.000946824, -0.000902262, -0.00085947, -0.000839641, -0.000828813", \
            "-0.00101182, -0.000981973, -0.000938169, -0.000912902, -0.000897096", \
            "-0.000699712, -0.00076481, -0.000822536, -0.000846556, -0.000858568" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0054884, 0.00552407, 0.00554068, 0.00554138, 0.00551427", \
            "0.00528286, 0.00532544, 0.00535349, 0.00535993, 0.00533739", \
            "0.0051783, 0.0052274, 0.00526954, 0.00528465, 0.00526966", \
            "0.00516237, 0.00520536, 0.00525271, 0.00527512, 0.00527035", \
            "0.0055981, 0.00558463, 0.00558263, 0.00558597, 0.00558388" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00471589, 0.0047525, 0.00476212, 0.00475904, 0.00474473", \
            "0.00454186, 0.00457578, 0.00458507, 0.00458199, 0.0045683", \
            "0.00440949, 0.00447021, 0.0045101, 0.0045208, 0.00451536", \
            "0.00434518, 0.00440973, 0.0044685, 0.0044917, 0.0044957", \
            "0.00462843, 0.00464021, 0.00466467, 0.00468059, 0.00468832" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "0.0030671, 0.00294522, 0.00279389, 0.00270789, 0.00262594", \
            "0.00282413, 0.00274282, 0.00261826, 0.00253757, 0.0024571", \
            "0.00264592, 0.00260954, 0.00252758, 0.0024617, 0.00238859", \
            "0.00260247, 0.00260732, 0.00257273, 0.00252936, 0.00247168", \
            "0.00308159, 0.0031061, 0.00312604, 0.00312318, 0.00310563" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00943298, 0.0094162, 0.00933986, 0.00928658, 0.00922986", \
            "0.00918064, 0.00917745, 0.00912499, 0.0090814, 0.00903031", \
            "0.00905876, 0.00910739, 0.00910803, 0.00908476, 0.00904465", \
            "0.00904692, 0.0091229, 0.00917187, 0.00917481, 0.00915219", \
            "0.00956122, 0.00963047, 0.00971758, 0.00976151, 0.0097791" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "0.00618827, 0.0062378, 0.00626908, 0.0062781, 0.0062598", \
            "0.00598799, 0.00605362, 0.00610871, 0.00613033, 0.00612101", \
            "0.00588627, 0.00594944, 0.00601841, 0.00605201, 0.00605339", \
            "0.00584478, 0.0058817, 0.00594227, 0.00598094, 0.00599316", \
            "0.00614995, 0.00608143, 0.00603156, 0.0060172, 0.00600993" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.000230688, 0.00025961, 0.000278944, 0.000285461, 0.000288", \
            "7.21346e-05, 0.000123257, 0.00016585, 0.000183518, 0.000192491", \
            "-6.51868e-06, 4.40023e-05, 9.76699e-05, 0.00012428, 0.000139453", \
            "1.49975e-05, 2.66501e-05, 6.06531e-05, 8.48208e-05, 0.00010127", \
            "0.000631389, 0.000498812, 0.000363742, 0.0002983, 0.000261332" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.00462769, 0.00459151, 0.00453148, 0.004493, 0.00444287", \
            "0.00440606, 0.00439822, 0.00436349, 0.00433395, 0.00428905", \
            "0.0042661, 0.00427949, 0.004273, 0.00425686, 0.00422099", \
            "0.00422362, 0.00424451, 0.0042575, 0.00425515, 0.00423242", \
            "0.00461577, 0.00459376, 0.0045788, 0.00457019, 0.00455778" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00483183, 0.0048379, 0.0048094, 0.00478602, 0.00475893", \
            "0.00462639, 0.00465035, 0.00464542, 0.00463246, 0.0046114", \
            "0.00452612, 0.0045757, 0.00460285, 0.00460452, 0.00459205", \
            "0.00453096, 0.00457478, 0.00461626, 0.00462981, 0.00462673", \
            "0.0050963, 0.00506464, 0.00504066, 0.0050299, 0.00502022" \
          );
        }
      }
    }
  }
}
