/* Plaxel standard cells at typ_1p20V_25C (mos_tt, 1.2 V, 25 C).
   Written by plaxel.characterizer from ngspice runs on the extracted netlists; thresholds, units and
   table indices as the kit's sg13g2_stdcell_typ_1p20V_25C.lib states them. */
library (plaxel_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (plx_buf_1) {
    area : 6.4512;
    cell_leakage_power : 102.731;
    leakage_power () {
      when : "!A";
      value : 105.383;
    }
    leakage_power () {
      when : "A";
      value : 100.079;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364408;
      rise_capacitance : 0.00364408;
      fall_capacitance : 0.00363475;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0560421, 0.0628384, 0.0748183, 0.0972175, 0.120222, 0.162625, 0.232526, 0.349437, 0.544213, 0.868798", \
            "0.0649998, 0.0718168, 0.0838042, 0.10624, 0.129275, 0.171714, 0.241643, 0.358572, 0.553358, 0.877949", \
            "0.0808873, 0.0878965, 0.0999882, 0.122475, 0.145556, 0.188049, 0.258008, 0.374959, 0.569759, 0.89436", \
            "0.0908988, 0.0981157, 0.11033, 0.132851, 0.155948, 0.198464, 0.268451, 0.385401, 0.580205, 0.904806", \
            "0.114204, 0.122124, 0.134834, 0.157472, 0.180569, 0.223113, 0.293138, 0.410108, 0.6049, 0.929485", \
            "0.148051, 0.157364, 0.171348, 0.194488, 0.217527, 0.259981, 0.329991, 0.446991, 0.641775, 0.96632", \
            "0.195409, 0.206811, 0.223463, 0.24834, 0.271567, 0.313843, 0.383634, 0.500514, 0.695281, 1.01979", \
            "0.261394, 0.275746, 0.296499, 0.325722, 0.35048, 0.393019, 0.462579, 0.579224, 0.773793, 1.0982", \
            "0.355321, 0.373059, 0.399589, 0.436688, 0.466142, 0.511865, 0.582336, 0.69957, 0.89451, 1.21887"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056102, 0.063088, 0.0749832, 0.0965361, 0.118429, 0.158673, 0.224948, 0.335745, 0.5203, 0.827829", \
            "0.0642279, 0.0712151, 0.083155, 0.104774, 0.126707, 0.166988, 0.233289, 0.344102, 0.528668, 0.836203", \
            "0.0787618, 0.0858982, 0.0980011, 0.119801, 0.14182, 0.182171, 0.248505, 0.359344, 0.543925, 0.851471", \
            "0.0877866, 0.0950817, 0.107335, 0.129266, 0.151353, 0.191755, 0.25812, 0.368962, 0.553547, 0.861095", \
            "0.108146, 0.115948, 0.12865, 0.150879, 0.173105, 0.21366, 0.280132, 0.391011, 0.575573, 0.883105", \
            "0.135838, 0.144705, 0.158351, 0.18112, 0.203442, 0.244046, 0.31067, 0.421696, 0.606293, 0.913772", \
            "0.170133, 0.180819, 0.196519, 0.220709, 0.243318, 0.28385, 0.350324, 0.461376, 0.646141, 0.953689", \
            "0.208724, 0.222042, 0.241373, 0.26911, 0.293062, 0.334123, 0.400494, 0.511308, 0.695911, 1.00353", \
            "0.24562, 0.262274, 0.287039, 0.321605, 0.349494, 0.393573, 0.461308, 0.573071, 0.758243, 1.06579"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0164354, 0.0235939, 0.0385369, 0.06943, 0.102265, 0.163465, 0.264775, 0.434445, 0.717247, 1.1886", \
            "0.0168903, 0.0239327, 0.0387383, 0.0695009, 0.102296, 0.163468, 0.264775, 0.434445, 0.717247, 1.1886", \
            "0.0183731, 0.025084, 0.039454, 0.069858, 0.102512, 0.163576, 0.264816, 0.43445, 0.717247, 1.1886", \
            "0.0196472, 0.0261219, 0.0401187, 0.0702129, 0.102738, 0.16372, 0.264892, 0.434482, 0.717249, 1.1886", \
            "0.0233903, 0.0292839, 0.0423242, 0.0713921, 0.103489, 0.164198, 0.26523, 0.434675, 0.717327, 1.18861", \
            "0.0297493, 0.0355887, 0.047344, 0.0741241, 0.105119, 0.165167, 0.265958, 0.435227, 0.717663, 1.18876", \
            "0.0401768, 0.0460753, 0.0569312, 0.0806264, 0.109154, 0.167319, 0.267134, 0.436154, 0.718445, 1.18929", \
            "0.0539762, 0.0614129, 0.0731062, 0.0940081, 0.119424, 0.173169, 0.270201, 0.438, 0.719746, 1.19028", \
            "0.0756719, 0.0846922, 0.0989356, 0.120603, 0.142569, 0.189858, 0.28058, 0.444562, 0.724247, 1.19302"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158958, 0.0224991, 0.0357744, 0.0629062, 0.0918156, 0.14588, 0.235539, 0.385751, 0.636135, 1.05346", \
            "0.0161986, 0.0227588, 0.0359341, 0.0629683, 0.091837, 0.145884, 0.235539, 0.385751, 0.636135, 1.05346", \
            "0.0173634, 0.0237323, 0.0366552, 0.0633957, 0.0921065, 0.146002, 0.235574, 0.385752, 0.636136, 1.05346", \
            "0.0184337, 0.0246436, 0.0373458, 0.063849, 0.0924261, 0.146196, 0.235659, 0.385779, 0.636136, 1.05346", \
            "0.0214852, 0.027353, 0.0394947, 0.0652569, 0.0935149, 0.146948, 0.236155, 0.386025, 0.63621, 1.05346", \
            "0.0272386, 0.0328359, 0.0437865, 0.068043, 0.0954658, 0.148317, 0.237277, 0.386889, 0.636716, 1.05365", \
            "0.0368945, 0.0422949, 0.0521943, 0.0740733, 0.0995531, 0.150778, 0.238794, 0.388244, 0.637938, 1.05452", \
            "0.0506965, 0.0572925, 0.0672075, 0.0866774, 0.109456, 0.156975, 0.242288, 0.390312, 0.639604, 1.05605", \
            "0.0720897, 0.0800328, 0.0920569, 0.111215, 0.13106, 0.173523, 0.25382, 0.398234, 0.644885, 1.05929"
          );
        }
      }
    }
  }
  cell (plx_buf_2) {
    area : 8.064;
    cell_leakage_power : 164.775;
    leakage_power () {
      when : "!A";
      value : 185.917;
    }
    leakage_power () {
      when : "A";
      value : 143.633;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00378099;
      rise_capacitance : 0.00378099;
      fall_capacitance : 0.00353144;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0582241, 0.0625003, 0.0696344, 0.0819374, 0.0939536, 0.115582, 0.150816, 0.209455, 0.306954, 0.469313", \
            "0.0676988, 0.0720123, 0.079168, 0.0914748, 0.103503, 0.12515, 0.160412, 0.219075, 0.316591, 0.47896", \
            "0.0845333, 0.0890619, 0.0964258, 0.108855, 0.120909, 0.142581, 0.177866, 0.23655, 0.334081, 0.49646", \
            "0.0951554, 0.0998804, 0.107458, 0.120038, 0.132128, 0.153809, 0.189101, 0.247788, 0.345317, 0.507692", \
            "0.120042, 0.12537, 0.13365, 0.146778, 0.15902, 0.180719, 0.21599, 0.27467, 0.372185, 0.534531", \
            "0.156211, 0.162543, 0.172194, 0.186731, 0.199489, 0.221344, 0.256494, 0.315061, 0.412514, 0.574803", \
            "0.206077, 0.213815, 0.225619, 0.242961, 0.257155, 0.279928, 0.315026, 0.373259, 0.470449, 0.632562", \
            "0.272997, 0.282144, 0.296758, 0.318387, 0.335693, 0.361442, 0.397748, 0.455656, 0.552278, 0.713965", \
            "0.361552, 0.372215, 0.390097, 0.417446, 0.439514, 0.471582, 0.513087, 0.572761, 0.669253, 0.830671"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0687545, 0.0736265, 0.0816062, 0.0947201, 0.106916, 0.128109, 0.161905, 0.217694, 0.31021, 0.464119", \
            "0.0774207, 0.0822778, 0.0902293, 0.103331, 0.11554, 0.13676, 0.170584, 0.226396, 0.318928, 0.472847", \
            "0.0940402, 0.098983, 0.107033, 0.120238, 0.132514, 0.15381, 0.187685, 0.243528, 0.336084, 0.490022", \
            "0.10497, 0.110024, 0.118203, 0.131543, 0.143893, 0.165259, 0.199183, 0.255052, 0.347609, 0.501549", \
            "0.130887, 0.136345, 0.14503, 0.158861, 0.171457, 0.193028, 0.227081, 0.283024, 0.375604, 0.52951", \
            "0.168272, 0.174523, 0.184294, 0.19922, 0.212364, 0.234354, 0.268592, 0.324603, 0.417222, 0.571115", \
            "0.218208, 0.225672, 0.237301, 0.254404, 0.26882, 0.291822, 0.326427, 0.382362, 0.474867, 0.628742", \
            "0.281929, 0.290769, 0.304881, 0.325771, 0.342673, 0.368158, 0.404213, 0.460334, 0.55244, 0.705916", \
            "0.360581, 0.370882, 0.388068, 0.414187, 0.43527, 0.466065, 0.506621, 0.565136, 0.657771, 0.811158"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155161, 0.019002, 0.0260413, 0.0406979, 0.0566047, 0.0867469, 0.137161, 0.221908, 0.363275, 0.598929", \
            "0.0160352, 0.0194664, 0.0263924, 0.0408992, 0.0567199, 0.0867935, 0.13717, 0.221908, 0.363275, 0.598929", \
            "0.0178372, 0.0211116, 0.0277152, 0.0417458, 0.0572934, 0.0871066, 0.13731, 0.22196, 0.363287, 0.598929", \
            "0.0192712, 0.0224893, 0.0288877, 0.042571, 0.0578672, 0.0874372, 0.137503, 0.222052, 0.363325, 0.598939", \
            "0.0234274, 0.0265871, 0.0325183, 0.0452078, 0.0597696, 0.088595, 0.138159, 0.222456, 0.36355, 0.599037", \
            "0.0307913, 0.0340212, 0.0397913, 0.0510748, 0.0642873, 0.0914257, 0.139766, 0.223362, 0.36418, 0.599448", \
            "0.04221, 0.0459338, 0.0518716, 0.0624935, 0.0738867, 0.0980783, 0.143497, 0.225328, 0.365396, 0.600384", \
            "0.0589535, 0.0632281, 0.0705713, 0.0818064, 0.0925778, 0.113095, 0.1534, 0.230505, 0.368044, 0.602109", \
            "0.0853255, 0.0897015, 0.0981699, 0.112051, 0.123877, 0.143383, 0.177434, 0.245937, 0.37661, 0.607204"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179894, 0.0215059, 0.0281705, 0.0412449, 0.0550757, 0.0812081, 0.125244, 0.199878, 0.324891, 0.533492", \
            "0.0181787, 0.0216739, 0.0283046, 0.0413282, 0.0551264, 0.0812338, 0.125251, 0.19988, 0.324892, 0.533492", \
            "0.0192854, 0.0227035, 0.0292028, 0.0419979, 0.055642, 0.0815405, 0.125392, 0.199922, 0.324896, 0.533493", \
            "0.0204025, 0.0237454, 0.0301318, 0.0427352, 0.0562229, 0.0819574, 0.125636, 0.200031, 0.32493, 0.533494", \
            "0.0240489, 0.0272345, 0.033374, 0.0453432, 0.0583395, 0.0834966, 0.126631, 0.200605, 0.325205, 0.533594", \
            "0.0308888, 0.0341633, 0.0398606, 0.0510038, 0.0630369, 0.087006, 0.129055, 0.202146, 0.326199, 0.534172", \
            "0.0420562, 0.0456393, 0.0514741, 0.0620077, 0.0725008, 0.094348, 0.133883, 0.205178, 0.32815, 0.535634", \
            "0.0592483, 0.0631234, 0.0695883, 0.0799, 0.0900485, 0.108979, 0.144554, 0.211707, 0.331889, 0.538079", \
            "0.0854323, 0.0895834, 0.0970414, 0.109342, 0.119609, 0.137305, 0.168238, 0.228576, 0.34252, 0.544544"
          );
        }
      }
    }
  }
  cell (plx_fill_1) {
    area : 1.6128;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (plx_inv_1) {
    area : 4.8384;
    cell_leakage_power : 56.9519;
    leakage_power () {
      when : "!A";
      value : 37.7619;
    }
    leakage_power () {
      when : "A";
      value : 76.142;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319126;
      rise_capacitance : 0.00319126;
      fall_capacitance : 0.00311343;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0222298, 0.0285922, 0.040098, 0.062077, 0.0849383, 0.127246, 0.197102, 0.313992, 0.508759, 0.833341", \
            "0.0282289, 0.0358282, 0.0484862, 0.0711523, 0.0941128, 0.136487, 0.20639, 0.323312, 0.5181, 0.842695", \
            "0.0372149, 0.0475952, 0.0635367, 0.0891392, 0.113276, 0.156225, 0.22622, 0.343204, 0.538032, 0.862652", \
            "0.0421791, 0.0544922, 0.0729437, 0.101279, 0.126843, 0.170913, 0.241297, 0.358329, 0.553187, 0.877824", \
            "0.0522229, 0.0692651, 0.0943314, 0.130714, 0.161307, 0.210432, 0.284143, 0.40232, 0.597286, 0.921978", \
            "0.0643041, 0.087811, 0.123296, 0.174031, 0.2148, 0.276269, 0.361145, 0.487237, 0.685703, 1.01062", \
            "0.0773921, 0.109395, 0.158641, 0.23136, 0.289547, 0.374429, 0.484656, 0.635089, 0.852011, 1.18676", \
            "0.0880322, 0.131396, 0.198839, 0.300092, 0.3835, 0.506337, 0.662146, 0.863785, 1.13186, 1.50888", \
            "0.0886226, 0.146981, 0.238514, 0.377395, 0.493061, 0.667121, 0.893244, 1.18296, 1.55186, 2.03387"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232719, 0.0296192, 0.0407842, 0.0617134, 0.0833719, 0.123453, 0.189632, 0.300373, 0.484895, 0.792404", \
            "0.0297269, 0.0373799, 0.0499962, 0.0720237, 0.0939749, 0.134112, 0.200332, 0.3111, 0.495639, 0.803159", \
            "0.0399363, 0.0501964, 0.0661603, 0.0916931, 0.115359, 0.156728, 0.223213, 0.334018, 0.518583, 0.826119", \
            "0.0459611, 0.0580015, 0.0763524, 0.104721, 0.130102, 0.173094, 0.240587, 0.351459, 0.536034, 0.843577", \
            "0.059231, 0.0757518, 0.100288, 0.136458, 0.167084, 0.21605, 0.288307, 0.401956, 0.586875, 0.894415", \
            "0.0777118, 0.100633, 0.135216, 0.184879, 0.225273, 0.286689, 0.371529, 0.495899, 0.687553, 0.996639", \
            "0.103526, 0.134855, 0.183039, 0.254041, 0.310894, 0.394559, 0.504381, 0.65494, 0.870173, 1.19565", \
            "0.139729, 0.182301, 0.248377, 0.347588, 0.429268, 0.549169, 0.702133, 0.90222, 1.17041, 1.54626", \
            "0.191366, 0.248753, 0.338802, 0.475054, 0.588477, 0.75918, 0.980253, 1.26378, 1.62833, 2.10954"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137763, 0.0209653, 0.0359653, 0.0669878, 0.0999007, 0.161176, 0.262513, 0.432201, 0.715015, 1.18637", \
            "0.0175403, 0.0243492, 0.0384004, 0.0680874, 0.100374, 0.161236, 0.262514, 0.432201, 0.715015, 1.18637", \
            "0.0254617, 0.0327203, 0.046276, 0.0739093, 0.104285, 0.16306, 0.262971, 0.4322, 0.715013, 1.18637", \
            "0.0308163, 0.0388436, 0.0527867, 0.0798154, 0.109162, 0.166132, 0.264346, 0.432487, 0.715012, 1.18637", \
            "0.0437555, 0.0545455, 0.0709775, 0.0987311, 0.126892, 0.180447, 0.273409, 0.436512, 0.715868, 1.18637", \
            "0.0636614, 0.079287, 0.102056, 0.135487, 0.165187, 0.217508, 0.304805, 0.457845, 0.726258, 1.18923", \
            "0.0948235, 0.116789, 0.150077, 0.197134, 0.234904, 0.293507, 0.381129, 0.525762, 0.776253, 1.21631", \
            "0.145054, 0.175564, 0.222463, 0.291384, 0.34614, 0.425196, 0.529202, 0.67987, 0.920148, 1.33031", \
            "0.230181, 0.271684, 0.336521, 0.433462, 0.513001, 0.629823, 0.77628, 0.965599, 1.22731, 1.63012"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124993, 0.0189277, 0.0320981, 0.059296, 0.0883079, 0.142505, 0.232234, 0.382475, 0.632877, 1.05021", \
            "0.0160457, 0.02247, 0.0351376, 0.0611304, 0.0893157, 0.142799, 0.232234, 0.382475, 0.632877, 1.05021", \
            "0.0233639, 0.0304365, 0.0433067, 0.0683084, 0.0950118, 0.146122, 0.233536, 0.382636, 0.632876, 1.05021", \
            "0.028445, 0.0361816, 0.0496094, 0.0746766, 0.10085, 0.150703, 0.236101, 0.38358, 0.632874, 1.05021", \
            "0.0409995, 0.05122, 0.0669041, 0.0935059, 0.11974, 0.167936, 0.24943, 0.391052, 0.635608, 1.05039", \
            "0.060459, 0.0753601, 0.0968544, 0.128656, 0.157165, 0.206534, 0.28587, 0.420634, 0.653667, 1.05786", \
            "0.0909325, 0.112328, 0.143905, 0.188217, 0.224063, 0.28007, 0.363418, 0.496549, 0.718761, 1.10177", \
            "0.140539, 0.170013, 0.214951, 0.28062, 0.332101, 0.40684, 0.505909, 0.64989, 0.873924, 1.24188", \
            "0.224335, 0.26496, 0.32749, 0.420423, 0.496359, 0.606726, 0.744584, 0.924383, 1.17465, 1.55451"
          );
        }
      }
    }
  }
  cell (plx_inv_2) {
    area : 6.4512;
    cell_leakage_power : 113.904;
    leakage_power () {
      when : "!A";
      value : 75.5236;
    }
    leakage_power () {
      when : "A";
      value : 152.284;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00657964;
      rise_capacitance : 0.00657964;
      fall_capacitance : 0.00642567;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189733, 0.0225746, 0.0288712, 0.0403261, 0.0518982, 0.0731841, 0.108205, 0.166712, 0.264136, 0.426451", \
            "0.0241487, 0.0287396, 0.0362475, 0.0488117, 0.0608528, 0.0823651, 0.117457, 0.176017, 0.273477, 0.435816", \
            "0.0312586, 0.0379368, 0.0482835, 0.0641304, 0.078042, 0.101223, 0.137175, 0.195901, 0.293429, 0.455814", \
            "0.0349241, 0.0429089, 0.0552936, 0.073716, 0.0893151, 0.114325, 0.151606, 0.211008, 0.308596, 0.471014", \
            "0.0423257, 0.0529705, 0.0700029, 0.0953697, 0.115918, 0.146946, 0.189752, 0.253158, 0.352653, 0.515243", \
            "0.0509939, 0.065334, 0.0884698, 0.124011, 0.153304, 0.196174, 0.251634, 0.327128, 0.435798, 0.603319", \
            "0.0594415, 0.0788211, 0.110287, 0.159102, 0.200134, 0.261884, 0.34097, 0.442555, 0.576923, 0.765434", \
            "0.0641443, 0.0902022, 0.132804, 0.199445, 0.255853, 0.341706, 0.455007, 0.602456, 0.788976, 1.03067", \
            "0.0574376, 0.0920273, 0.149355, 0.239686, 0.316692, 0.434639, 0.591607, 0.800528, 1.07261, 1.41667"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199265, 0.0235787, 0.0298531, 0.0409593, 0.0520128, 0.0721817, 0.10536, 0.160788, 0.253086, 0.406863", \
            "0.025619, 0.030211, 0.0377683, 0.0502773, 0.0620371, 0.0827164, 0.116009, 0.171483, 0.263812, 0.417609", \
            "0.0341662, 0.0406533, 0.0508748, 0.0667226, 0.0806294, 0.103527, 0.138354, 0.194364, 0.286734, 0.440559", \
            "0.038927, 0.0467139, 0.0588236, 0.0771088, 0.0927199, 0.11766, 0.154279, 0.211505, 0.304182, 0.458018", \
            "0.0494337, 0.059851, 0.0765611, 0.101394, 0.121724, 0.152689, 0.195442, 0.257996, 0.354142, 0.50889", \
            "0.0643998, 0.0784162, 0.101076, 0.13606, 0.164765, 0.20692, 0.262065, 0.337542, 0.445297, 0.608142", \
            "0.0855095, 0.104381, 0.135212, 0.18311, 0.223524, 0.284293, 0.361895, 0.46251, 0.59673, 0.784481", \
            "0.115255, 0.140903, 0.18271, 0.248081, 0.303469, 0.387874, 0.499589, 0.644354, 0.828297, 1.0692", \
            "0.158638, 0.192833, 0.249284, 0.338161, 0.413859, 0.529631, 0.683889, 0.889753, 1.15756, 1.49575"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106587, 0.0140958, 0.0212871, 0.036314, 0.0525423, 0.0830194, 0.133672, 0.218515, 0.359919, 0.595597", \
            "0.0145793, 0.017951, 0.0246712, 0.0386873, 0.0540783, 0.0837129, 0.133826, 0.218515, 0.359919, 0.595597", \
            "0.0220325, 0.0262298, 0.0333261, 0.0466294, 0.0608614, 0.0884541, 0.136285, 0.219308, 0.359962, 0.595596", \
            "0.0266179, 0.0316865, 0.0397146, 0.0533512, 0.0672493, 0.093825, 0.140019, 0.221175, 0.360533, 0.595595", \
            "0.0373417, 0.0445579, 0.0556658, 0.0722337, 0.0868794, 0.112652, 0.155903, 0.232108, 0.365975, 0.597204", \
            "0.0543654, 0.0642834, 0.0800778, 0.103706, 0.122639, 0.151813, 0.19485, 0.266332, 0.391041, 0.610772", \
            "0.081685, 0.0953268, 0.116975, 0.150632, 0.178576, 0.219126, 0.271419, 0.345737, 0.463947, 0.667717", \
            "0.126756, 0.145311, 0.175298, 0.221949, 0.261146, 0.320349, 0.396192, 0.492629, 0.622793, 0.820372", \
            "0.205172, 0.229682, 0.270608, 0.334785, 0.389077, 0.47144, 0.580374, 0.722836, 0.901221, 1.13319"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00960527, 0.012787, 0.0192061, 0.0323839, 0.0465903, 0.0734119, 0.118157, 0.193277, 0.31848, 0.527148", \
            "0.0131318, 0.0164085, 0.0227439, 0.0353582, 0.048906, 0.0747102, 0.118645, 0.193319, 0.318479, 0.527148", \
            "0.0201878, 0.0241812, 0.0309649, 0.0435766, 0.0565822, 0.0810338, 0.122734, 0.195171, 0.318875, 0.527146", \
            "0.0246963, 0.0294651, 0.0370622, 0.0500642, 0.0631047, 0.0871541, 0.127799, 0.198331, 0.320234, 0.527343", \
            "0.0351561, 0.0420871, 0.0525707, 0.0682464, 0.0821405, 0.106413, 0.145871, 0.2131, 0.329434, 0.531278", \
            "0.051809, 0.0612011, 0.076515, 0.0989075, 0.116843, 0.144434, 0.18511, 0.250927, 0.36164, 0.552977", \
            "0.0783739, 0.0915306, 0.112736, 0.145176, 0.171787, 0.209984, 0.25947, 0.329694, 0.439662, 0.622467", \
            "0.122846, 0.141002, 0.169926, 0.214895, 0.25257, 0.309579, 0.381357, 0.472356, 0.595422, 0.780803", \
            "0.199983, 0.224333, 0.26423, 0.326146, 0.3783, 0.457449, 0.562372, 0.698221, 0.866375, 1.08576"
          );
        }
      }
    }
  }
  cell (plx_tap) {
    area : 3.2256;
    is_tap_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (plx_tiehi) {
    area : 4.8384;
    cell_leakage_power : 16.7145;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
  }
  cell (plx_tielo) {
    area : 4.8384;
    cell_leakage_power : 15.2389;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
}
