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
      capacitance : 0.00526605;
      rise_capacitance : 0.00529198;
      fall_capacitance : 0.00524012;
      max_transition : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00475289;
      rise_capacitance : 0.00479988;
      fall_capacitance : 0.00470591;
      max_transition : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00629565;
      rise_capacitance : 0.00633157;
      fall_capacitance : 0.00625974;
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
            "0.118782, 0.138643, 0.172668, 0.204607, 0.236014", \
            "0.12898, 0.148787, 0.182783, 0.214719, 0.246122", \
            "0.147759, 0.167522, 0.201489, 0.233443, 0.264851", \
            "0.185386, 0.205477, 0.239595, 0.271586, 0.303012", \
            "0.282764, 0.307442, 0.345218, 0.378546, 0.410671" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.043555, 0.0632142, 0.104501, 0.147539, 0.191457", \
            "0.0435157, 0.0631728, 0.104452, 0.147476, 0.19139", \
            "0.043492, 0.0631867, 0.104471, 0.147437, 0.191368", \
            "0.0459389, 0.0645063, 0.105063, 0.147727, 0.19152", \
            "0.0610298, 0.0783506, 0.115128, 0.155258, 0.197652" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.1292, 0.149872, 0.184574, 0.216414, 0.247302", \
            "0.138566, 0.159206, 0.193891, 0.225728, 0.256613", \
            "0.156066, 0.176649, 0.211332, 0.243185, 0.274084", \
            "0.191035, 0.21191, 0.246779, 0.278695, 0.309629", \
            "0.272166, 0.296588, 0.335041, 0.368769, 0.400879" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0437396, 0.0625396, 0.100112, 0.138605, 0.177938", \
            "0.0436573, 0.0625105, 0.100061, 0.138537, 0.177879", \
            "0.0437285, 0.0625433, 0.100079, 0.138543, 0.177857", \
            "0.0456499, 0.0637143, 0.10065, 0.138894, 0.178063", \
            "0.0566909, 0.0752517, 0.110971, 0.14797, 0.186485" \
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
            "0.123223, 0.142493, 0.176102, 0.207957, 0.239364", \
            "0.133502, 0.152735, 0.18632, 0.21817, 0.249577", \
            "0.15215, 0.171321, 0.204872, 0.236728, 0.268149", \
            "0.190491, 0.209798, 0.24339, 0.275255, 0.306683", \
            "0.292199, 0.315228, 0.351658, 0.384555, 0.416552" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0418183, 0.0618828, 0.103701, 0.147125, 0.19131", \
            "0.0417917, 0.061848, 0.103656, 0.147076, 0.191257", \
            "0.0418357, 0.0618856, 0.103675, 0.147052, 0.191212", \
            "0.043153, 0.0626055, 0.103974, 0.147181, 0.191268", \
            "0.0555101, 0.0738771, 0.1121, 0.153353, 0.196399" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.129596, 0.151397, 0.187242, 0.219612, 0.250758", \
            "0.138927, 0.160685, 0.196518, 0.228886, 0.260028", \
            "0.156471, 0.178192, 0.214041, 0.246436, 0.277599", \
            "0.191001, 0.213127, 0.249242, 0.281745, 0.312958", \
            "0.271659, 0.298025, 0.338432, 0.373098, 0.405685" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0465177, 0.0652982, 0.102527, 0.140543, 0.179416", \
            "0.0464704, 0.0653172, 0.102481, 0.140502, 0.179349", \
            "0.0465983, 0.0653678, 0.10253, 0.140494, 0.179343", \
            "0.0491316, 0.0669749, 0.103381, 0.141011, 0.179653", \
            "0.0624777, 0.0806649, 0.115475, 0.151569, 0.189286" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.123223, 0.142493, 0.176102, 0.207957, 0.239364", \
            "0.133502, 0.152735, 0.18632, 0.21817, 0.249577", \
            "0.15215, 0.171321, 0.204872, 0.236728, 0.268149", \
            "0.190491, 0.209798, 0.24339, 0.275255, 0.306683", \
            "0.292199, 0.315228, 0.351658, 0.384555, 0.416552" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0418183, 0.0618828, 0.103701, 0.147125, 0.19131", \
            "0.0417917, 0.061848, 0.103656, 0.147076, 0.191257", \
            "0.0418357, 0.0618856, 0.103675, 0.147052, 0.191212", \
            "0.043153, 0.0626055, 0.103974, 0.147181, 0.191268", \
            "0.0555101, 0.0738771, 0.1121, 0.153353, 0.196399" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.129596, 0.151397, 0.187242, 0.219612, 0.250758", \
            "0.138927, 0.160685, 0.196518, 0.228886, 0.260028", \
            "0.156471, 0.178192, 0.214041, 0.246436, 0.277599", \
            "0.191035, 0.213127, 0.249242, 0.281745, 0.312958", \
            "0.272166, 0.298025, 0.338432, 0.373098, 0.405685" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0465177, 0.0652982, 0.102527, 0.140543, 0.179416", \
            "0.0464704, 0.0653172, 0.102481, 0.140502, 0.179349", \
            "0.0465983, 0.0653678, 0.10253, 0.140494, 0.179343", \
            "0.0456499, 0.0669749, 0.103381, 0.141011, 0.179653", \
            "0.0566909, 0.0806649, 0.115475, 0.151569, 0.189286" \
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
            "0.122228, 0.140913, 0.174064, 0.205832, 0.237239", \
            "0.133391, 0.152066, 0.185217, 0.216975, 0.248376", \
            "0.151511, 0.170151, 0.203304, 0.235059, 0.266471", \
            "0.186777, 0.205503, 0.238677, 0.270458, 0.301884", \
            "0.288791, 0.309929, 0.344822, 0.377093, 0.408721" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.040561, 0.0607024, 0.102978, 0.146702, 0.191112", \
            "0.0404479, 0.0606362, 0.102952, 0.146677, 0.191089", \
            "0.0405442, 0.0607284, 0.102943, 0.14669, 0.191075", \
            "0.0412751, 0.061192, 0.103172, 0.146785, 0.191129", \
            "0.0503301, 0.0687664, 0.108078, 0.150166, 0.193601" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.129294, 0.15, 0.184716, 0.21656, 0.247449", \
            "0.139112, 0.159808, 0.194522, 0.226367, 0.257256", \
            "0.154618, 0.175312, 0.210042, 0.241901, 0.272801", \
            "0.183824, 0.204739, 0.239643, 0.271575, 0.302512", \
            "0.260113, 0.28395, 0.321599, 0.354767, 0.386348" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.044119, 0.062764, 0.100202, 0.138633, 0.177928", \
            "0.0441188, 0.0627724, 0.100193, 0.138613, 0.177906", \
            "0.0441142, 0.0628153, 0.100198, 0.138616, 0.177911", \
            "0.0455512, 0.0637593, 0.10073, 0.138945, 0.178115", \
            "0.0557188, 0.0731406, 0.108218, 0.144937, 0.182983" \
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
            "0.120753, 0.140101, 0.173701, 0.205551, 0.236955", \
            "0.131688, 0.151026, 0.184615, 0.216464, 0.247861", \
            "0.149672, 0.168987, 0.202582, 0.234431, 0.265833", \
            "0.184458, 0.203913, 0.237598, 0.269473, 0.300906", \
            "0.284705, 0.307127, 0.343021, 0.375616, 0.40732" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0425553, 0.0622526, 0.103848, 0.147146, 0.191286", \
            "0.0425687, 0.0622231, 0.103826, 0.147102, 0.191261", \
            "0.042564, 0.0622748, 0.103811, 0.147122, 0.191255", \
            "0.0438025, 0.0629707, 0.10415, 0.147303, 0.191338", \
            "0.0547266, 0.0720586, 0.11024, 0.151504, 0.194448" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.120826, 0.139887, 0.173011, 0.204176, 0.234778", \
            "0.130782, 0.149834, 0.182959, 0.214125, 0.244729", \
            "0.146332, 0.165364, 0.198502, 0.229685, 0.260295", \
            "0.175153, 0.194454, 0.22776, 0.259001, 0.289643", \
            "0.247485, 0.269176, 0.304633, 0.336759, 0.367834" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0395972, 0.0583579, 0.0965455, 0.135849, 0.175799", \
            "0.0395997, 0.0583583, 0.0965424, 0.135838, 0.175785", \
            "0.0395503, 0.0584025, 0.0965818, 0.135837, 0.175785", \
            "0.0410349, 0.059338, 0.0970548, 0.136123, 0.175955", \
            "0.0496187, 0.0671644, 0.103036, 0.140754, 0.179706" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.122228, 0.140913, 0.174064, 0.205832, 0.237239", \
            "0.133391, 0.152066, 0.185217, 0.216975, 0.248376", \
            "0.151511, 0.170151, 0.203304, 0.235059, 0.266471", \
            "0.186777, 0.205503, 0.238677, 0.270458, 0.301884", \
            "0.288791, 0.309929, 0.344822, 0.377093, 0.408721" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.040561, 0.0607024, 0.102978, 0.146702, 0.191112", \
            "0.0404479, 0.0606362, 0.102952, 0.146677, 0.191089", \
            "0.0405442, 0.0607284, 0.102943, 0.14669, 0.191075", \
            "0.0412751, 0.061192, 0.103172, 0.146785, 0.191129", \
            "0.0503301, 0.0687664, 0.108078, 0.150166, 0.193601" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.129294, 0.15, 0.184716, 0.21656, 0.247449", \
            "0.139112, 0.159808, 0.194522, 0.226367, 0.257256", \
            "0.154618, 0.175312, 0.210042, 0.241901, 0.272801", \
            "0.183824, 0.204739, 0.239643, 0.271575, 0.302512", \
            "0.260113, 0.28395, 0.321599, 0.354767, 0.386348" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.044119, 0.062764, 0.100202, 0.138633, 0.177928", \
            "0.0441188, 0.0627724, 0.100193, 0.138613, 0.177906", \
            "0.0441142, 0.0628153, 0.100198, 0.138616, 0.177911", \
            "0.0455512, 0.0637593, 0.10073, 0.138945, 0.178115", \
            "0.0557188, 0.0731406, 0.108218, 0.144937, 0.182983" \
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
            "0.13005, 0.14876, 0.181987, 0.213762, 0.245184", \
            "0.140276, 0.158957, 0.192159, 0.223927, 0.255346", \
            "0.158779, 0.177428, 0.210575, 0.242354, 0.273773", \
            "0.197635, 0.216306, 0.249444, 0.281223, 0.312649", \
            "0.307196, 0.328713, 0.363749, 0.396163, 0.427977" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0405713, 0.0607525, 0.102987, 0.146773, 0.191169", \
            "0.0405618, 0.06073, 0.102951, 0.146721, 0.191108", \
            "0.0405859, 0.0607277, 0.102974, 0.146687, 0.191085", \
            "0.0411978, 0.0610677, 0.10312, 0.14674, 0.191114", \
            "0.0530581, 0.0704591, 0.109144, 0.151291, 0.194827" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.132998, 0.154788, 0.1906, 0.222949, 0.254074", \
            "0.141765, 0.163524, 0.199335, 0.231694, 0.262824", \
            "0.156752, 0.178466, 0.214297, 0.246678, 0.27783", \
            "0.184998, 0.207248, 0.243429, 0.27594, 0.30715", \
            "0.253018, 0.278641, 0.318889, 0.353671, 0.386372" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0463636, 0.0652541, 0.102455, 0.140483, 0.179321", \
            "0.0463671, 0.0652328, 0.102447, 0.140457, 0.179299", \
            "0.0464621, 0.0652476, 0.102477, 0.140453, 0.17932", \
            "0.0492767, 0.0671216, 0.103464, 0.141046, 0.179699", \
            "0.0583131, 0.0777469, 0.114259, 0.151106, 0.189148" \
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
            "0.121875, 0.141715, 0.175705, 0.207625, 0.239002", \
            "0.131518, 0.151321, 0.185292, 0.217217, 0.248597", \
            "0.14854, 0.1683, 0.202264, 0.234204, 0.265601", \
            "0.181826, 0.201955, 0.236098, 0.268081, 0.299504", \
            "0.272966, 0.296724, 0.334188, 0.367558, 0.399751" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.043367, 0.0630911, 0.104404, 0.147448, 0.191387", \
            "0.0433501, 0.0630608, 0.104402, 0.147417, 0.191356", \
            "0.0433894, 0.0631299, 0.104415, 0.147426, 0.191352", \
            "0.0456433, 0.0644711, 0.104989, 0.14773, 0.191511", \
            "0.0566254, 0.0752473, 0.11369, 0.154586, 0.197333" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.126308, 0.145411, 0.178563, 0.209737, 0.240339", \
            "0.135647, 0.154719, 0.187864, 0.219033, 0.249632", \
            "0.152856, 0.171889, 0.205029, 0.236217, 0.266832", \
            "0.187636, 0.206852, 0.240107, 0.271344, 0.301985", \
            "0.269563, 0.291438, 0.326943, 0.359222, 0.390547" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0396356, 0.0583937, 0.0965686, 0.135887, 0.175859", \
            "0.0395871, 0.0583461, 0.0965474, 0.135849, 0.175801", \
            "0.0396791, 0.0584255, 0.0965509, 0.135844, 0.175793", \
            "0.0410686, 0.0593428, 0.0969884, 0.136041, 0.175932", \
            "0.0517368, 0.0685989, 0.104127, 0.142064, 0.181451" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.13005, 0.14876, 0.181987, 0.213762, 0.245184", \
            "0.140276, 0.158957, 0.192159, 0.223927, 0.255346", \
            "0.158779, 0.177428, 0.210575, 0.242354, 0.273773", \
            "0.197635, 0.216306, 0.249444, 0.281223, 0.312649", \
            "0.307196, 0.328713, 0.363749, 0.396163, 0.427977" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0405713, 0.0607525, 0.102987, 0.146773, 0.191169", \
            "0.0405618, 0.06073, 0.102951, 0.146721, 0.191108", \
            "0.0405859, 0.0607277, 0.102974, 0.146687, 0.191085", \
            "0.0411978, 0.0610677, 0.10312, 0.14674, 0.191114", \
            "0.0530581, 0.0704591, 0.109144, 0.151291, 0.194827" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.132998, 0.154788, 0.1906, 0.222949, 0.254074", \
            "0.141765, 0.163524, 0.199335, 0.231694, 0.262824", \
            "0.156752, 0.178466, 0.214297, 0.246678, 0.27783", \
            "0.187636, 0.207248, 0.243429, 0.27594, 0.30715", \
            "0.269563, 0.291438, 0.326943, 0.359222, 0.390547" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0463636, 0.0652541, 0.102455, 0.140483, 0.179321", \
            "0.0463671, 0.0652328, 0.102447, 0.140457, 0.179299", \
            "0.0464621, 0.0652476, 0.102477, 0.140453, 0.17932", \
            "0.0410686, 0.0671216, 0.103464, 0.141046, 0.179699", \
            "0.0517368, 0.0685989, 0.104127, 0.142064, 0.181451" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_template) {
          values ( \
            "0.00333333, 0.00342464, 0.00351187, 0.00354691, 0.00356104", \
            "0.0030151, 0.00309941, 0.00318541, 0.00322385, 0.00324141", \
            "0.00273986, 0.00280988, 0.00289122, 0.00293444, 0.00295809", \
            "0.0026027, 0.00265636, 0.00272793, 0.00277231, 0.00280076", \
            "0.00316555, 0.00316718, 0.00319631, 0.00322549, 0.00324926" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.013153, 0.0132458, 0.013333, 0.0133697, 0.0133867", \
            "0.0128996, 0.0129893, 0.0130777, 0.0131172, 0.0131365", \
            "0.0127222, 0.0127973, 0.0128836, 0.012928, 0.0129525", \
            "0.012688, 0.0127492, 0.01283, 0.0128784, 0.012909", \
            "0.0133573, 0.0133686, 0.0134115, 0.013449, 0.0134783" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (energy_template) {
          values ( \
            "0.00370379, 0.00378921, 0.00387791, 0.00391709, 0.00393452", \
            "0.00339601, 0.00347542, 0.0035626, 0.00360409, 0.00362403", \
            "0.00313746, 0.00320471, 0.00328516, 0.00332918, 0.00335368", \
            "0.00295284, 0.00300463, 0.00307533, 0.00312004, 0.00314902", \
            "0.00342031, 0.00342396, 0.00345427, 0.00348415, 0.00350864" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0133134, 0.0134098, 0.0134945, 0.0135287, 0.0135438", \
            "0.0130417, 0.0131299, 0.0132156, 0.0132528, 0.0132705", \
            "0.0128837, 0.0129598, 0.0130453, 0.0130888, 0.0131125", \
            "0.0128696, 0.0129289, 0.0130081, 0.0130555, 0.0130851", \
            "0.013619, 0.0136218, 0.0136578, 0.0136917, 0.0137191" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00351856, 0.00360693, 0.00369489, 0.003732, 0.00374778", \
            "0.00320556, 0.00328742, 0.003374, 0.00341397, 0.00343272", \
            "0.00293866, 0.00300729, 0.00308819, 0.00313181, 0.00315588", \
            "0.00277777, 0.00283049, 0.00290163, 0.00294618, 0.00297489", \
            "0.00329293, 0.00329557, 0.00332529, 0.00335482, 0.00337895" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0132332, 0.0133278, 0.0134137, 0.0134492, 0.0134652", \
            "0.0129706, 0.0130596, 0.0131467, 0.013185, 0.0132035", \
            "0.0128029, 0.0128785, 0.0129644, 0.0130084, 0.0130325", \
            "0.0127788, 0.0128391, 0.0129191, 0.012967, 0.0129971", \
            "0.0134881, 0.0134952, 0.0135346, 0.0135703, 0.0135987" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (energy_template) {
          values ( \
            "0.00285452, 0.00292912, 0.00300989, 0.00304952, 0.00306965", \
            "0.00267279, 0.00274532, 0.00282575, 0.00286628, 0.00288757", \
            "0.00255125, 0.00261603, 0.00269371, 0.00273589, 0.00275976", \
            "0.00245176, 0.00250654, 0.00257862, 0.00262234, 0.00265023", \
            "0.00277589, 0.00278834, 0.00282586, 0.00285888, 0.00288489" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0147177, 0.0148033, 0.0148866, 0.0149249, 0.0149442", \
            "0.0145912, 0.0146761, 0.0147606, 0.0148, 0.0148206", \
            "0.0145302, 0.0146072, 0.0146919, 0.0147346, 0.0147584", \
            "0.0144985, 0.0145659, 0.0146491, 0.014696, 0.0147245", \
            "0.0149568, 0.014976, 0.0150256, 0.0150651, 0.0150949" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_template) {
          values ( \
            "0.00269669, 0.00277402, 0.0028539, 0.00289141, 0.0029099", \
            "0.00250812, 0.00258277, 0.00266219, 0.00270089, 0.00272075", \
            "0.00237457, 0.00244241, 0.00252014, 0.00256139, 0.00258445", \
            "0.00228093, 0.0023368, 0.00240899, 0.00245237, 0.00247956", \
            "0.00269416, 0.00270502, 0.00274147, 0.00277378, 0.00279921" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0147106, 0.0147997, 0.0148838, 0.0149221, 0.0149414", \
            "0.0146032, 0.0146874, 0.0147714, 0.0148106, 0.0148311", \
            "0.0145303, 0.0146121, 0.0146985, 0.0147415, 0.0147652", \
            "0.0144913, 0.0145626, 0.014648, 0.0146955, 0.0147243", \
            "0.0149211, 0.014949, 0.0150056, 0.0150483, 0.0150796" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.0027756, 0.00285157, 0.00293189, 0.00297047, 0.00298977", \
            "0.00259045, 0.00266404, 0.00274397, 0.00278359, 0.00280416", \
            "0.00246291, 0.00252922, 0.00260693, 0.00264864, 0.00267211", \
            "0.00236635, 0.00242167, 0.0024938, 0.00253735, 0.00256489", \
            "0.00273503, 0.00274668, 0.00278366, 0.00281633, 0.00284205" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0147141, 0.0148015, 0.0148852, 0.0149235, 0.0149428", \
            "0.0145972, 0.0146817, 0.014766, 0.0148053, 0.0148258", \
            "0.0145303, 0.0146097, 0.0146952, 0.0147381, 0.0147618", \
            "0.0144949, 0.0145643, 0.0146485, 0.0146957, 0.0147244", \
            "0.0149389, 0.0149625, 0.0150156, 0.0150567, 0.0150873" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (energy_template) {
          values ( \
            "0.00366297, 0.00374369, 0.00383355, 0.00387523, 0.00389427", \
            "0.00332807, 0.00340348, 0.0034912, 0.00353458, 0.00355591", \
            "0.00303544, 0.00310127, 0.00318118, 0.00322573, 0.00325062", \
            "0.00281763, 0.00286662, 0.00293555, 0.00297983, 0.00300881", \
            "0.00324388, 0.00324462, 0.00327202, 0.00330049, 0.00332439" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0144943, 0.0145909, 0.0146757, 0.014709, 0.014723", \
            "0.0142179, 0.0143084, 0.0143933, 0.0144291, 0.0144454", \
            "0.0140463, 0.0141276, 0.0142139, 0.0142554, 0.0142771", \
            "0.0139622, 0.01403, 0.0141135, 0.0141599, 0.0141873", \
            "0.0144073, 0.0144285, 0.0144801, 0.0145203, 0.0145503" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (energy_template) {
          values ( \
            "0.00230736, 0.00240022, 0.00248894, 0.0025238, 0.00253717", \
            "0.00196029, 0.0020466, 0.00213266, 0.00216984, 0.00218611", \
            "0.00167117, 0.00174532, 0.00182813, 0.00186988, 0.00189164", \
            "0.00149726, 0.0015582, 0.00163453, 0.00167886, 0.00170596", \
            "0.00186729, 0.00188229, 0.00192294, 0.00195708, 0.00198348" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.014833, 0.0149269, 0.0150151, 0.0150517, 0.0150682", \
            "0.0145732, 0.0146658, 0.0147552, 0.0147943, 0.014813", \
            "0.0143698, 0.0144465, 0.0145332, 0.0145772, 0.014601", \
            "0.0142942, 0.0143583, 0.0144406, 0.0144892, 0.0145197", \
            "0.0149556, 0.0149692, 0.0150137, 0.0150516, 0.0150814" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.00298516, 0.00307195, 0.00316124, 0.00319952, 0.00321572", \
            "0.00264418, 0.00272504, 0.00281193, 0.00285221, 0.00287101", \
            "0.0023533, 0.00242329, 0.00250465, 0.0025478, 0.00257113", \
            "0.00215745, 0.00221241, 0.00228504, 0.00232935, 0.00235738", \
            "0.00255559, 0.00256345, 0.00259748, 0.00262879, 0.00265394" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0146637, 0.0147589, 0.0148454, 0.0148803, 0.0148956", \
            "0.0143955, 0.0144871, 0.0145742, 0.0146117, 0.0146292", \
            "0.014208, 0.0142871, 0.0143735, 0.0144163, 0.014439", \
            "0.0141282, 0.0141941, 0.014277, 0.0143245, 0.0143535", \
            "0.0146815, 0.0146989, 0.0147469, 0.014786, 0.0148158" \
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
      capacitance : 0.00481865;
      rise_capacitance : 0.00484145;
      fall_capacitance : 0.00479585;
      max_transition : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0045126;
      rise_capacitance : 0.00448983;
      fall_capacitance : 0.00453538;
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
            "0.103091, 0.133946, 0.194827, 0.255459, 0.316023", \
            "0.116101, 0.147023, 0.207979, 0.26864, 0.329217", \
            "0.137916, 0.168885, 0.229963, 0.290696, 0.351317", \
            "0.175998, 0.20686, 0.267941, 0.328722, 0.389381", \
            "0.277767, 0.308624, 0.369098, 0.429545, 0.48997" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.063871, 0.105887, 0.190302, 0.274746, 0.359213", \
            "0.0639537, 0.105916, 0.190293, 0.274749, 0.359214", \
            "0.064019, 0.105933, 0.1903, 0.274748, 0.359216", \
            "0.0648118, 0.106174, 0.190361, 0.274783, 0.359237", \
            "0.0728528, 0.109973, 0.191309, 0.275197, 0.359473" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.111277, 0.139002, 0.192713, 0.246083, 0.299386", \
            "0.121262, 0.149113, 0.20294, 0.256349, 0.309674", \
            "0.136237, 0.1643, 0.218338, 0.271834, 0.325208", \
            "0.15993, 0.188504, 0.242807, 0.296415, 0.349852", \
            "0.209973, 0.239653, 0.294796, 0.348807, 0.402543" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0586235, 0.0940405, 0.16628, 0.239166, 0.312213", \
            "0.0586475, 0.0940525, 0.166293, 0.239189, 0.312244", \
            "0.0587988, 0.094083, 0.166318, 0.239197, 0.312246", \
            "0.0606905, 0.0952152, 0.166708, 0.239298, 0.312283", \
            "0.0682712, 0.100575, 0.169939, 0.241757, 0.314261" \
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
            "0.0726931, 0.103425, 0.164285, 0.224926, 0.285488", \
            "0.0834507, 0.114321, 0.17532, 0.236021, 0.296618", \
            "0.0993379, 0.130361, 0.191532, 0.252328, 0.312983", \
            "0.126211, 0.161028, 0.222901, 0.283879, 0.344651", \
            "0.188046, 0.243063, 0.330042, 0.403151, 0.469241" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.068327, 0.110697, 0.195338, 0.279906, 0.364435", \
            "0.0683429, 0.110714, 0.195324, 0.279907, 0.36444", \
            "0.0704313, 0.111042, 0.195332, 0.279907, 0.364437", \
            "0.0836952, 0.119959, 0.198214, 0.280271, 0.364442", \
            "0.141672, 0.182367, 0.254864, 0.323576, 0.395726" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0674282, 0.0950572, 0.149362, 0.203275, 0.257042", \
            "0.0785111, 0.106264, 0.160686, 0.214651, 0.268449", \
            "0.0962787, 0.124152, 0.17871, 0.232751, 0.286594", \
            "0.128419, 0.159469, 0.214572, 0.268737, 0.32266", \
            "0.213118, 0.262908, 0.341343, 0.406822, 0.46574" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0609817, 0.0969015, 0.168626, 0.240364, 0.312047", \
            "0.0609918, 0.0969065, 0.168637, 0.24036, 0.312059", \
            "0.0631621, 0.097343, 0.16865, 0.24035, 0.312061", \
            "0.0761732, 0.106143, 0.171616, 0.240861, 0.312061", \
            "0.133362, 0.167641, 0.227599, 0.284048, 0.343509" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.103091, 0.133946, 0.194827, 0.255459, 0.316023", \
            "0.116101, 0.147023, 0.207979, 0.26864, 0.329217", \
            "0.137916, 0.168885, 0.229963, 0.290696, 0.351317", \
            "0.175998, 0.20686, 0.267941, 0.328722, 0.389381", \
            "0.277767, 0.308624, 0.369098, 0.429545, 0.48997" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.063871, 0.105887, 0.190302, 0.274746, 0.359213", \
            "0.0639537, 0.105916, 0.190293, 0.274749, 0.359214", \
            "0.064019, 0.105933, 0.1903, 0.274748, 0.359216", \
            "0.0648118, 0.106174, 0.190361, 0.274783, 0.359237", \
            "0.0728528, 0.109973, 0.191309, 0.275197, 0.359473" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.111277, 0.139002, 0.192713, 0.246083, 0.299386", \
            "0.121262, 0.149113, 0.20294, 0.256349, 0.309674", \
            "0.136237, 0.1643, 0.218338, 0.271834, 0.325208", \
            "0.15993, 0.188504, 0.242807, 0.296415, 0.349852", \
            "0.213118, 0.262908, 0.341343, 0.406822, 0.46574" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0586235, 0.0940405, 0.16628, 0.239166, 0.312213", \
            "0.0586475, 0.0940525, 0.166293, 0.239189, 0.312244", \
            "0.0587988, 0.094083, 0.166318, 0.239197, 0.312246", \
            "0.0606905, 0.0952152, 0.166708, 0.239298, 0.312283", \
            "0.133362, 0.167641, 0.227599, 0.284048, 0.343509" \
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
            "0.101765, 0.131411, 0.191005, 0.250979, 0.311144", \
            "0.114267, 0.144203, 0.204002, 0.264014, 0.324178", \
            "0.135065, 0.165331, 0.225451, 0.285576, 0.345778", \
            "0.169413, 0.199883, 0.260239, 0.32049, 0.380752", \
            "0.259766, 0.29061, 0.350954, 0.411199, 0.471281" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0684778, 0.110756, 0.195332, 0.279907, 0.364436", \
            "0.0685546, 0.110753, 0.195342, 0.279901, 0.364443", \
            "0.0686472, 0.110756, 0.195344, 0.2799, 0.364444", \
            "0.0690243, 0.110703, 0.195381, 0.27991, 0.364433", \
            "0.0753839, 0.11285, 0.194499, 0.278774, 0.363282" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.10885, 0.136263, 0.189557, 0.242712, 0.295885", \
            "0.118997, 0.146608, 0.20009, 0.253302, 0.306503", \
            "0.136486, 0.164372, 0.218181, 0.271524, 0.32479", \
            "0.163055, 0.191745, 0.245891, 0.29937, 0.352716", \
            "0.217419, 0.246513, 0.301325, 0.355382, 0.409259" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.058695, 0.0941322, 0.166342, 0.239202, 0.312266", \
            "0.05874, 0.0941278, 0.166342, 0.239199, 0.312263", \
            "0.0589839, 0.094176, 0.166351, 0.239213, 0.312256", \
            "0.0616426, 0.0959359, 0.167012, 0.239372, 0.312297", \
            "0.0692731, 0.101113, 0.170635, 0.242827, 0.315528" \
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
            "0.0665068, 0.0972487, 0.158063, 0.218662, 0.279195", \
            "0.07702, 0.107958, 0.168991, 0.2297, 0.290296", \
            "0.0927458, 0.123796, 0.185056, 0.245897, 0.306582", \
            "0.118478, 0.154105, 0.2162, 0.277259, 0.338085", \
            "0.174587, 0.232337, 0.321508, 0.395517, 0.46207" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0633394, 0.10559, 0.190059, 0.274538, 0.359013", \
            "0.0632528, 0.10557, 0.190066, 0.274527, 0.359014", \
            "0.0656114, 0.10591, 0.190051, 0.274533, 0.359014", \
            "0.0800845, 0.115311, 0.192968, 0.274878, 0.358997", \
            "0.13885, 0.179256, 0.251284, 0.319282, 0.390901" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0630101, 0.0907281, 0.145099, 0.199037, 0.252819", \
            "0.0746388, 0.102485, 0.157, 0.211009, 0.26483", \
            "0.0947309, 0.122523, 0.177066, 0.231116, 0.284971", \
            "0.131899, 0.163429, 0.21778, 0.271735, 0.325553", \
            "0.223514, 0.278985, 0.364382, 0.432308, 0.490503" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0609735, 0.0969066, 0.168628, 0.240364, 0.312055", \
            "0.0609675, 0.0968839, 0.168647, 0.240349, 0.312061", \
            "0.0645318, 0.0975102, 0.168633, 0.240361, 0.312059", \
            "0.084243, 0.110546, 0.172453, 0.240694, 0.31206", \
            "0.156643, 0.193978, 0.250819, 0.30011, 0.35421" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.101765, 0.131411, 0.191005, 0.250979, 0.311144", \
            "0.114267, 0.144203, 0.204002, 0.264014, 0.324178", \
            "0.135065, 0.165331, 0.225451, 0.285576, 0.345778", \
            "0.169413, 0.199883, 0.260239, 0.32049, 0.380752", \
            "0.259766, 0.29061, 0.350954, 0.411199, 0.471281" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0684778, 0.110756, 0.195332, 0.279907, 0.364436", \
            "0.0685546, 0.110753, 0.195342, 0.279901, 0.364443", \
            "0.0686472, 0.110756, 0.195344, 0.2799, 0.364444", \
            "0.0690243, 0.110703, 0.195381, 0.27991, 0.364433", \
            "0.0753839, 0.11285, 0.194499, 0.278774, 0.363282" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.10885, 0.136263, 0.189557, 0.242712, 0.295885", \
            "0.118997, 0.146608, 0.20009, 0.253302, 0.306503", \
            "0.136486, 0.164372, 0.218181, 0.271524, 0.32479", \
            "0.163055, 0.191745, 0.245891, 0.29937, 0.352716", \
            "0.223514, 0.278985, 0.364382, 0.432308, 0.490503" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.058695, 0.0941322, 0.166342, 0.239202, 0.312266", \
            "0.05874, 0.0941278, 0.166342, 0.239199, 0.312263", \
            "0.0589839, 0.094176, 0.166351, 0.239213, 0.312256", \
            "0.0616426, 0.0959359, 0.167012, 0.239372, 0.312297", \
            "0.156643, 0.193978, 0.250819, 0.30011, 0.35421" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "0.00273625, 0.00278062, 0.00280219, 0.00280626, 0.00278169", \
            "0.00253432, 0.00258478, 0.00261632, 0.00262468, 0.00260323", \
            "0.00240949, 0.00247208, 0.00252223, 0.00254043, 0.00252658", \
            "0.0024016, 0.00246843, 0.00253275, 0.00256206, 0.00256014", \
            "0.00294144, 0.00298483, 0.00304453, 0.00308164, 0.00310156" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0100125, 0.0100522, 0.0100493, 0.010036, 0.0100048", \
            "0.00985683, 0.009891, 0.00988444, 0.00986854, 0.00983659", \
            "0.00974098, 0.009817, 0.0098529, 0.00985383, 0.00983168", \
            "0.00968501, 0.00978393, 0.00985694, 0.00987748, 0.00986925", \
            "0.00994534, 0.0100333, 0.0101389, 0.0101941, 0.0102211" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "0.00814022, 0.00816587, 0.00817669, 0.00817383, 0.00814411", \
            "0.007959, 0.00799365, 0.00801806, 0.00802251, 0.00799872", \
            "0.00789554, 0.00793129, 0.0079651, 0.00797694, 0.00796078", \
            "0.00787707, 0.00789581, 0.00792611, 0.00794147, 0.0079337", \
            "0.00821265, 0.00814203, 0.0080778, 0.00804708, 0.00802289" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.000632488, -0.000605902, -0.000590494, -0.000586127, -0.000584941", \
            "-0.000833822, -0.000795396, -0.000765737, -0.000754295, -0.000748898", \
            "-0.000950711, -0.000905682, -0.000862453, -0.000842425, -0.000831492", \
            "-0.0010163, -0.000986049, -0.000941731, -0.000916137, -0.000900199", \
            "-0.000704434, -0.000769445, -0.000826918, -0.000850708, -0.000862531" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00543823, 0.00547324, 0.00548944, 0.00549005, 0.0054629", \
            "0.00524666, 0.00528922, 0.00531719, 0.00532359, 0.00530098", \
            "0.00515252, 0.00520168, 0.00524366, 0.00525869, 0.00524368", \
            "0.00513934, 0.00518212, 0.00522943, 0.00525177, 0.00524692", \
            "0.00557705, 0.00556343, 0.00556117, 0.00556436, 0.00556222" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00468999, 0.00472316, 0.0047294, 0.00472494, 0.00470991", \
            "0.00451151, 0.0045478, 0.00455935, 0.00455712, 0.00454385", \
            "0.00439513, 0.00445566, 0.00449522, 0.0045057, 0.00450009", \
            "0.00433435, 0.00439894, 0.0044576, 0.00448067, 0.00448453", \
            "0.00462045, 0.00463191, 0.00465599, 0.00467168, 0.00467926" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "0.00306908, 0.00294716, 0.00279602, 0.00271013, 0.00262839", \
            "0.00282609, 0.00274459, 0.00262, 0.00253941, 0.00245904", \
            "0.00264868, 0.00261194, 0.00252975, 0.00246387, 0.00239086", \
            "0.00260626, 0.00261062, 0.00257567, 0.00253206, 0.00247436", \
            "0.00308692, 0.00311092, 0.00313026, 0.00312716, 0.00310937" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00934449, 0.00932607, 0.00925115, 0.00919918, 0.00914328", \
            "0.00910833, 0.00911126, 0.00906274, 0.00902055, 0.00897021", \
            "0.00900008, 0.00904942, 0.00905128, 0.00902889, 0.0089894", \
            "0.00899446, 0.00907102, 0.0091208, 0.0091244, 0.00910231", \
            "0.00951346, 0.0095823, 0.009669, 0.00971279, 0.00973047" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "0.00610049, 0.00614801, 0.00617839, 0.00618712, 0.00616864", \
            "0.00592127, 0.00598704, 0.00604205, 0.00606355, 0.00605408", \
            "0.00583449, 0.00589819, 0.005967, 0.00600051, 0.00600164", \
            "0.00579703, 0.00583373, 0.00589419, 0.00593268, 0.00594466", \
            "0.00610797, 0.00603848, 0.00598771, 0.0059727, 0.00596508" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.000241341, 0.000269771, 0.000288756, 0.000295119, 0.000297561", \
            "8.43892e-05, 0.00013469, 0.000176561, 0.000193895, 0.000202668", \
            "7.30392e-06, 5.68465e-05, 0.000109457, 0.000135519, 0.000150352", \
            "3.03558e-05, 4.10672e-05, 7.38675e-05, 9.72912e-05, 0.000113233", \
            "0.000648577, 0.000515373, 0.000379369, 0.000313198, 0.000275643" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.00458478, 0.00454758, 0.0044872, 0.00444862, 0.00439851", \
            "0.00437368, 0.00436582, 0.00433103, 0.00430148, 0.00425656", \
            "0.00424158, 0.00425506, 0.00424838, 0.00423219, 0.00419625", \
            "0.00420165, 0.00422217, 0.00423493, 0.00423237, 0.00420951", \
            "0.00459744, 0.0045747, 0.00455899, 0.00454993, 0.00453722" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00479292, 0.00479792, 0.00476995, 0.00474715, 0.00472042", \
            "0.00459636, 0.00462297, 0.00461965, 0.00460722, 0.00458644", \
            "0.00450369, 0.00455313, 0.00458037, 0.0045822, 0.00456988", \
            "0.00451241, 0.00455604, 0.00459733, 0.00461085, 0.00460777", \
            "0.00508102, 0.00504883, 0.00502418, 0.005013, 0.00500306" \
          );
        }
      }
    }
  }
}
