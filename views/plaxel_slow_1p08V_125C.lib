/* Plaxel standard cells at slow_1p08V_125C (mos_ss, 1.08 V, 125 C).
   Written by plaxel.characterizer from ngspice runs on the extracted netlists; thresholds, units and
   table indices as the kit's sg13g2_stdcell_slow_1p08V_125C.lib states them. */
library (plaxel_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (plx_buf_1) {
    area : 6.4512;
    cell_leakage_power : 535.545;
    leakage_power () {
      when : "!A";
      value : 562.071;
    }
    leakage_power () {
      when : "A";
      value : 509.018;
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
      capacitance : 0.00300333;
      rise_capacitance : 0.00300333;
      fall_capacitance : 0.00299773;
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
            "0.0849237, 0.0955338, 0.11424, 0.149241, 0.185236, 0.25164, 0.361164, 0.544382, 0.849653, 1.35839", \
            "0.0949367, 0.105501, 0.12418, 0.159222, 0.195259, 0.261705, 0.371255, 0.554488, 0.859766, 1.3685", \
            "0.114442, 0.125096, 0.143814, 0.178914, 0.215002, 0.281506, 0.391105, 0.574371, 0.879669, 1.38842", \
            "0.127521, 0.138323, 0.157122, 0.192256, 0.228371, 0.294912, 0.404528, 0.587808, 0.893116, 1.40187", \
            "0.159487, 0.170902, 0.19007, 0.225317, 0.261474, 0.328066, 0.437727, 0.621008, 0.926314, 1.43507", \
            "0.208087, 0.220979, 0.241268, 0.276834, 0.312985, 0.3796, 0.489292, 0.672584, 0.977846, 1.48655", \
            "0.277605, 0.293411, 0.316546, 0.353482, 0.389633, 0.456039, 0.565631, 0.748897, 1.05411, 1.5627", \
            "0.373783, 0.394014, 0.422587, 0.463911, 0.500953, 0.567161, 0.676327, 0.859299, 1.16437, 1.67285", \
            "0.50711, 0.533083, 0.570161, 0.621186, 0.66252, 0.730375, 0.839292, 1.02189, 1.3266, 1.83476"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0833967, 0.0946736, 0.114131, 0.149892, 0.186467, 0.253855, 0.364939, 0.550716, 0.860212, 1.37596", \
            "0.0923856, 0.103615, 0.123091, 0.158926, 0.195544, 0.262968, 0.374075, 0.559865, 0.869368, 1.38512", \
            "0.110161, 0.121425, 0.140981, 0.176959, 0.213653, 0.281153, 0.392315, 0.578142, 0.887668, 1.40343", \
            "0.12211, 0.133478, 0.153145, 0.189222, 0.225983, 0.293519, 0.40471, 0.590558, 0.900097, 1.41587", \
            "0.150913, 0.16271, 0.18276, 0.219144, 0.25605, 0.323723, 0.434975, 0.620839, 0.930393, 1.44618", \
            "0.193073, 0.20587, 0.226783, 0.263644, 0.300727, 0.368625, 0.480046, 0.665948, 0.975455, 1.4912", \
            "0.248934, 0.263953, 0.286867, 0.324765, 0.361962, 0.429842, 0.541408, 0.727531, 1.03708, 1.5527", \
            "0.316227, 0.334954, 0.362131, 0.403186, 0.441036, 0.508769, 0.619972, 0.805959, 1.11568, 1.63139", \
            "0.389058, 0.413149, 0.447723, 0.496313, 0.537249, 0.606246, 0.717306, 0.902921, 1.21226, 1.72787"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257669, 0.0368896, 0.0600503, 0.107836, 0.158603, 0.253209, 0.409813, 0.672083, 1.10923, 1.83781", \
            "0.0259772, 0.0370311, 0.0601091, 0.107848, 0.158606, 0.253209, 0.409813, 0.672083, 1.10923, 1.83781", \
            "0.0270631, 0.0378365, 0.0605914, 0.108041, 0.158695, 0.253238, 0.409814, 0.672083, 1.10923, 1.83781", \
            "0.0281744, 0.0386977, 0.0611239, 0.108313, 0.158852, 0.25331, 0.409844, 0.672083, 1.10923, 1.83781", \
            "0.0318348, 0.0417005, 0.0631088, 0.109337, 0.159513, 0.253718, 0.410047, 0.672164, 1.10923, 1.83782", \
            "0.0393602, 0.0483627, 0.0677781, 0.111963, 0.16117, 0.254757, 0.410793, 0.672595, 1.10942, 1.83786", \
            "0.0525533, 0.061467, 0.0785399, 0.118181, 0.165097, 0.256997, 0.412335, 0.673786, 1.11021, 1.83823", \
            "0.0725206, 0.0822774, 0.0984632, 0.132653, 0.174958, 0.262345, 0.41528, 0.675864, 1.11187, 1.83943", \
            "0.102043, 0.114061, 0.132404, 0.163401, 0.199306, 0.277591, 0.423484, 0.680782, 1.11535, 1.84195"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255944, 0.0365739, 0.0587886, 0.104166, 0.152409, 0.242459, 0.391641, 0.641517, 1.05801, 1.7522", \
            "0.0256943, 0.0366512, 0.0588221, 0.104175, 0.152412, 0.242459, 0.391641, 0.641517, 1.05801, 1.7522", \
            "0.0264358, 0.0372428, 0.0591968, 0.104329, 0.152479, 0.242469, 0.391641, 0.641518, 1.05801, 1.7522", \
            "0.0272893, 0.0379388, 0.0596829, 0.104597, 0.152628, 0.242534, 0.391647, 0.641518, 1.05801, 1.7522", \
            "0.0301951, 0.0404121, 0.0615124, 0.105748, 0.153409, 0.242974, 0.391846, 0.641568, 1.05802, 1.7522", \
            "0.0365536, 0.0458637, 0.0656651, 0.108416, 0.155393, 0.244372, 0.39281, 0.64205, 1.05817, 1.7522", \
            "0.0484502, 0.0568577, 0.0744893, 0.113984, 0.159215, 0.246938, 0.394835, 0.64368, 1.05916, 1.7526", \
            "0.0671745, 0.0761661, 0.0919743, 0.126442, 0.168004, 0.252063, 0.397884, 0.646234, 1.06148, 1.7543", \
            "0.096093, 0.106771, 0.123058, 0.153308, 0.189017, 0.265719, 0.40592, 0.651138, 1.06516, 1.75737"
          );
        }
      }
    }
  }
  cell (plx_buf_2) {
    area : 8.064;
    cell_leakage_power : 847.45;
    leakage_power () {
      when : "!A";
      value : 1074.86;
    }
    leakage_power () {
      when : "A";
      value : 620.034;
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
      capacitance : 0.00317577;
      rise_capacitance : 0.00317577;
      fall_capacitance : 0.00301418;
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
            "0.0876657, 0.0943556, 0.10549, 0.124675, 0.143432, 0.177247, 0.232405, 0.324264, 0.477051, 0.731509", \
            "0.0980807, 0.104748, 0.115844, 0.135007, 0.153777, 0.187625, 0.242818, 0.334702, 0.487504, 0.741969", \
            "0.118418, 0.125203, 0.136392, 0.155592, 0.174375, 0.208258, 0.263488, 0.355412, 0.508243, 0.762726", \
            "0.132051, 0.139002, 0.150352, 0.169643, 0.188448, 0.222336, 0.277587, 0.369515, 0.522354, 0.776844", \
            "0.165387, 0.172928, 0.184909, 0.204643, 0.223554, 0.257464, 0.312713, 0.404645, 0.557465, 0.811935", \
            "0.216292, 0.22509, 0.238596, 0.259571, 0.278844, 0.312827, 0.368, 0.459884, 0.612636, 0.867019", \
            "0.289005, 0.299856, 0.316291, 0.340322, 0.360873, 0.395371, 0.45038, 0.54197, 0.694516, 0.948725", \
            "0.387594, 0.401349, 0.422303, 0.452159, 0.476129, 0.513162, 0.568536, 0.659517, 0.811465, 1.06523", \
            "0.518002, 0.534913, 0.56166, 0.600473, 0.630946, 0.675203, 0.734638, 0.825738, 0.976656, 1.22951"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102133, 0.109886, 0.122663, 0.143885, 0.16386, 0.198944, 0.255333, 0.348737, 0.503802, 0.761868", \
            "0.111297, 0.119019, 0.131756, 0.152966, 0.172957, 0.208069, 0.264485, 0.357908, 0.512983, 0.771057", \
            "0.130465, 0.138183, 0.150906, 0.172112, 0.192127, 0.227293, 0.283767, 0.37724, 0.532352, 0.790448", \
            "0.143962, 0.151744, 0.164526, 0.185799, 0.205867, 0.241073, 0.297575, 0.391074, 0.546208, 0.804319", \
            "0.1781, 0.186207, 0.199366, 0.220994, 0.241233, 0.276604, 0.333208, 0.426753, 0.581893, 0.840018", \
            "0.231077, 0.240049, 0.254257, 0.27688, 0.297574, 0.33328, 0.390045, 0.483674, 0.638815, 0.896865", \
            "0.305881, 0.316513, 0.332975, 0.357872, 0.379664, 0.416126, 0.473112, 0.566738, 0.721867, 0.979837", \
            "0.403703, 0.416931, 0.437164, 0.466703, 0.491086, 0.529664, 0.58738, 0.680735, 0.835473, 1.09323", \
            "0.525737, 0.541924, 0.567463, 0.604631, 0.634216, 0.678259, 0.739256, 0.833165, 0.98714, 1.24407"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024255, 0.0296279, 0.0405155, 0.0631998, 0.0878211, 0.13445, 0.212404, 0.343414, 0.561937, 0.926203", \
            "0.024443, 0.0297854, 0.0406226, 0.0632516, 0.0878455, 0.134457, 0.212404, 0.343414, 0.561937, 0.926203", \
            "0.0257363, 0.0309145, 0.0414918, 0.0637713, 0.0881554, 0.134588, 0.212446, 0.343418, 0.561938, 0.926203", \
            "0.0271092, 0.0321663, 0.0424805, 0.0643922, 0.0885662, 0.134809, 0.212541, 0.343453, 0.56194, 0.926204", \
            "0.0314335, 0.0361702, 0.0458999, 0.066741, 0.0902339, 0.135792, 0.213066, 0.343713, 0.562044, 0.926227", \
            "0.0400754, 0.04469, 0.0536514, 0.0724166, 0.0944111, 0.138404, 0.214544, 0.344616, 0.562591, 0.926475", \
            "0.0545218, 0.0595172, 0.0680862, 0.084882, 0.104443, 0.144795, 0.218194, 0.346687, 0.563982, 0.927403", \
            "0.0775605, 0.0832781, 0.0929424, 0.10881, 0.125437, 0.160207, 0.227555, 0.351586, 0.566895, 0.929488", \
            "0.112373, 0.119275, 0.130998, 0.149092, 0.165213, 0.194784, 0.251796, 0.365403, 0.574063, 0.933971"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282601, 0.0339693, 0.0449286, 0.066674, 0.089808, 0.133568, 0.207172, 0.3316, 0.539672, 0.886695", \
            "0.0282816, 0.0340014, 0.0449673, 0.0667015, 0.0898239, 0.133573, 0.207173, 0.3316, 0.539672, 0.886695", \
            "0.0288366, 0.0345155, 0.0453865, 0.0669678, 0.0899836, 0.133641, 0.207194, 0.331604, 0.539673, 0.886696", \
            "0.0296699, 0.035251, 0.0460045, 0.0674363, 0.090316, 0.133828, 0.207265, 0.331617, 0.539675, 0.886697", \
            "0.0329285, 0.0382361, 0.048596, 0.069411, 0.091853, 0.134836, 0.207827, 0.331849, 0.539738, 0.886698", \
            "0.0403596, 0.0454121, 0.0551022, 0.074592, 0.0960532, 0.137799, 0.209714, 0.332946, 0.540297, 0.886907", \
            "0.0543377, 0.0595107, 0.068365, 0.0859424, 0.105517, 0.144721, 0.214312, 0.335875, 0.542194, 0.888067", \
            "0.0772234, 0.0827508, 0.0918072, 0.107928, 0.124905, 0.159759, 0.22428, 0.341938, 0.546067, 0.89095", \
            "0.111832, 0.118224, 0.128997, 0.145561, 0.161173, 0.190925, 0.247319, 0.356308, 0.554376, 0.896328"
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
    cell_leakage_power : 296.587;
    leakage_power () {
      when : "!A";
      value : 110.263;
    }
    leakage_power () {
      when : "A";
      value : 482.911;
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
      capacitance : 0.00291225;
      rise_capacitance : 0.00291225;
      fall_capacitance : 0.00284772;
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
            "0.0305875, 0.0398925, 0.0574037, 0.0916813, 0.127432, 0.193675, 0.303117, 0.486296, 0.791548, 1.30027", \
            "0.0383257, 0.0485017, 0.0666626, 0.101142, 0.136968, 0.203276, 0.312763, 0.495971, 0.801241, 1.30998", \
            "0.051274, 0.0641495, 0.0849875, 0.121205, 0.157376, 0.223794, 0.333361, 0.516624, 0.821929, 1.33069", \
            "0.0589831, 0.0739982, 0.0973212, 0.135691, 0.172694, 0.239403, 0.349023, 0.532322, 0.837651, 1.34642", \
            "0.0757412, 0.0965718, 0.127242, 0.173378, 0.214313, 0.284057, 0.394633, 0.578035, 0.883426, 1.39224", \
            "0.097029, 0.127416, 0.171412, 0.233705, 0.28488, 0.365252, 0.483241, 0.669816, 0.975372, 1.48425", \
            "0.121946, 0.16527, 0.230055, 0.320969, 0.392395, 0.497758, 0.639259, 0.843653, 1.15852, 1.66871", \
            "0.147644, 0.208257, 0.300564, 0.434665, 0.540623, 0.692333, 0.884601, 1.13955, 1.49576, 2.03089", \
            "0.166939, 0.250356, 0.379246, 0.57036, 0.725608, 0.95209, 1.23451, 1.59134, 2.05238, 2.67988"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328555, 0.0425116, 0.0603856, 0.0951641, 0.131416, 0.198576, 0.309527, 0.495227, 0.804677, 1.3204", \
            "0.0410206, 0.0517985, 0.0706659, 0.105841, 0.142173, 0.209402, 0.3204, 0.506131, 0.8156, 1.33133", \
            "0.0548614, 0.0683953, 0.0903982, 0.128086, 0.165186, 0.232576, 0.343642, 0.529421, 0.838923, 1.35468", \
            "0.0633934, 0.0789573, 0.103513, 0.143786, 0.182059, 0.250245, 0.361339, 0.54714, 0.856658, 1.37242", \
            "0.0829973, 0.103936, 0.135568, 0.184016, 0.227033, 0.299507, 0.412863, 0.598789, 0.908316, 1.42409", \
            "0.110568, 0.140594, 0.184709, 0.248746, 0.30227, 0.386804, 0.509978, 0.701796, 1.01226, 1.52796", \
            "0.148458, 0.190996, 0.254964, 0.346051, 0.418985, 0.528356, 0.676959, 0.891175, 1.21651, 1.73663", \
            "0.2004, 0.259765, 0.350401, 0.483086, 0.58877, 0.742173, 0.940267, 1.20706, 1.58128, 2.13734", \
            "0.27229, 0.354093, 0.480529, 0.668469, 0.821888, 1.04695, 1.33056, 1.69539, 2.17539, 2.83483"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019463, 0.0311452, 0.0551472, 0.103649, 0.154649, 0.249362, 0.40601, 0.668306, 1.10547, 1.83406", \
            "0.0224341, 0.0333452, 0.056229, 0.103896, 0.154656, 0.249362, 0.40601, 0.668306, 1.10547, 1.83406", \
            "0.0304835, 0.0409219, 0.062097, 0.106931, 0.15617, 0.249705, 0.406012, 0.668305, 1.10546, 1.83406", \
            "0.0366097, 0.0472946, 0.0680177, 0.111254, 0.158914, 0.2509, 0.406225, 0.668304, 1.10546, 1.83406", \
            "0.0529486, 0.0654657, 0.0868459, 0.12794, 0.172495, 0.259292, 0.409909, 0.669035, 1.10546, 1.83406", \
            "0.0794324, 0.0971339, 0.123432, 0.16637, 0.209069, 0.28983, 0.430404, 0.678888, 1.10809, 1.83407", \
            "0.119698, 0.146791, 0.185463, 0.239666, 0.286108, 0.366103, 0.497622, 0.727881, 1.13428, 1.84299", \
            "0.182717, 0.222189, 0.280771, 0.361449, 0.42393, 0.517633, 0.65293, 0.871466, 1.24715, 1.9106", \
            "0.28514, 0.341029, 0.425798, 0.547999, 0.643487, 0.777417, 0.947023, 1.18281, 1.548, 2.16323"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185834, 0.0296373, 0.0523452, 0.0984328, 0.147025, 0.237272, 0.386524, 0.636435, 1.05295, 1.74715", \
            "0.0217829, 0.0323587, 0.0540363, 0.0990124, 0.147172, 0.237272, 0.386524, 0.636435, 1.05295, 1.74715", \
            "0.0295741, 0.0402373, 0.0610131, 0.103567, 0.149815, 0.238182, 0.386575, 0.636434, 1.05295, 1.74715", \
            "0.0354048, 0.0464954, 0.0673115, 0.108864, 0.153834, 0.240311, 0.387293, 0.636432, 1.05295, 1.74715", \
            "0.0510762, 0.0640254, 0.0861221, 0.127285, 0.170312, 0.252501, 0.393746, 0.638538, 1.05296, 1.74714", \
            "0.0768962, 0.0947757, 0.121676, 0.165869, 0.209052, 0.288123, 0.421741, 0.654727, 1.05922, 1.74782", \
            "0.116725, 0.143727, 0.182166, 0.237306, 0.285256, 0.366995, 0.497335, 0.717769, 1.09976, 1.76578", \
            "0.178847, 0.218118, 0.276212, 0.356571, 0.41961, 0.515675, 0.654666, 0.874132, 1.23773, 1.86467", \
            "0.279762, 0.335907, 0.420041, 0.541039, 0.635565, 0.769444, 0.942084, 1.18467, 1.55547, 2.15866"
          );
        }
      }
    }
  }
  cell (plx_inv_2) {
    area : 6.4512;
    cell_leakage_power : 593.05;
    leakage_power () {
      when : "!A";
      value : 220.295;
    }
    leakage_power () {
      when : "A";
      value : 965.805;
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
      capacitance : 0.00583741;
      rise_capacitance : 0.00583741;
      fall_capacitance : 0.00571444;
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
            "0.0257542, 0.0308258, 0.0400768, 0.0575612, 0.0755986, 0.108858, 0.163673, 0.255323, 0.407987, 0.662372", \
            "0.0328337, 0.0386979, 0.0487914, 0.0668834, 0.0850508, 0.118405, 0.173291, 0.264993, 0.41769, 0.672097", \
            "0.0438885, 0.051911, 0.0646975, 0.0854147, 0.104764, 0.138849, 0.193858, 0.285648, 0.438407, 0.692853", \
            "0.0500755, 0.0597401, 0.0747242, 0.0979338, 0.118673, 0.153915, 0.209514, 0.301363, 0.454163, 0.708637", \
            "0.0626974, 0.0764437, 0.0975305, 0.128298, 0.153883, 0.194252, 0.25353, 0.347101, 0.500025, 0.754571", \
            "0.0783715, 0.0976419, 0.128017, 0.172738, 0.208322, 0.260933, 0.331718, 0.434034, 0.591615, 0.846847", \
            "0.0958799, 0.12279, 0.165638, 0.230375, 0.283176, 0.359462, 0.455854, 0.583348, 0.761354, 1.02881", \
            "0.111938, 0.148993, 0.208791, 0.300339, 0.376149, 0.488819, 0.631858, 0.81172, 1.04258, 1.35595", \
            "0.11894, 0.169344, 0.251547, 0.379059, 0.485969, 0.646642, 0.85544, 1.12449, 1.45951, 1.8812"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027636, 0.0330063, 0.0426102, 0.0604488, 0.0787559, 0.112488, 0.168064, 0.260979, 0.415744, 0.673629", \
            "0.0350488, 0.0413031, 0.0519912, 0.0707739, 0.0893834, 0.123217, 0.17887, 0.271839, 0.42664, 0.684548", \
            "0.0471058, 0.0553943, 0.0688389, 0.0906962, 0.110911, 0.146002, 0.202017, 0.295062, 0.449917, 0.707861", \
            "0.0542506, 0.0640425, 0.0795655, 0.103981, 0.125799, 0.162477, 0.21955, 0.31275, 0.467629, 0.725591", \
            "0.0698595, 0.0835516, 0.104787, 0.136463, 0.163245, 0.205699, 0.267587, 0.363815, 0.519275, 0.777244", \
            "0.0917886, 0.110723, 0.140923, 0.185878, 0.222186, 0.27678, 0.351079, 0.458246, 0.621026, 0.881212", \
            "0.122235, 0.148515, 0.190615, 0.254852, 0.307748, 0.384893, 0.484102, 0.617384, 0.804221, 1.08195", \
            "0.164082, 0.200322, 0.258943, 0.348976, 0.423968, 0.536386, 0.6803, 0.863918, 1.10395, 1.43292", \
            "0.222633, 0.272125, 0.352773, 0.477963, 0.583056, 0.741638, 0.949085, 1.21892, 1.55857, 1.99415"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141254, 0.0197786, 0.0314847, 0.055505, 0.0809431, 0.1283, 0.206624, 0.337768, 0.556348, 0.920647", \
            "0.017498, 0.0227368, 0.0336349, 0.0565396, 0.0814278, 0.128387, 0.206624, 0.337768, 0.556347, 0.920647", \
            "0.0257756, 0.0310455, 0.0412795, 0.0623343, 0.0855262, 0.130461, 0.207263, 0.337773, 0.556346, 0.920645", \
            "0.0316734, 0.0374926, 0.0478862, 0.06831, 0.09055, 0.133852, 0.208935, 0.338274, 0.55635, 0.920645", \
            "0.0459872, 0.0541209, 0.0667591, 0.0877342, 0.108824, 0.149062, 0.219267, 0.343344, 0.557788, 0.920653", \
            "0.0680598, 0.0801167, 0.0987976, 0.125537, 0.148496, 0.187716, 0.25282, 0.367701, 0.5708, 0.925126", \
            "0.102696, 0.120003, 0.147315, 0.187584, 0.219172, 0.266071, 0.332606, 0.440139, 0.626987, 0.958414", \
            "0.157799, 0.18235, 0.221605, 0.28057, 0.328716, 0.397832, 0.48389, 0.600988, 0.779902, 1.08463", \
            "0.249727, 0.283878, 0.339086, 0.423552, 0.493167, 0.596486, 0.727449, 0.889383, 1.09847, 1.40128"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0134934, 0.0188914, 0.0299501, 0.0526826, 0.0768414, 0.121925, 0.196552, 0.321509, 0.529768, 0.876866", \
            "0.0168406, 0.0220794, 0.0326184, 0.0542953, 0.077752, 0.122209, 0.196552, 0.321509, 0.529768, 0.876866", \
            "0.0246465, 0.0301259, 0.0405655, 0.0611913, 0.0832872, 0.125559, 0.19797, 0.32174, 0.529767, 0.876865", \
            "0.0303148, 0.036322, 0.0470222, 0.067531, 0.0890834, 0.130195, 0.200682, 0.322824, 0.529835, 0.876863", \
            "0.0442553, 0.0524706, 0.0653839, 0.086888, 0.108242, 0.147652, 0.214499, 0.330976, 0.533102, 0.877262", \
            "0.0658334, 0.0780093, 0.0966941, 0.123929, 0.147399, 0.187344, 0.251947, 0.361957, 0.552973, 0.886101", \
            "0.0997594, 0.117166, 0.14454, 0.184934, 0.216749, 0.264587, 0.332526, 0.440415, 0.621223, 0.934405", \
            "0.154155, 0.178775, 0.217881, 0.276608, 0.32474, 0.393952, 0.481237, 0.600911, 0.782019, 1.08058", \
            "0.244678, 0.279076, 0.334295, 0.418151, 0.487176, 0.590083, 0.721145, 0.884125, 1.09751, 1.40583"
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
    cell_leakage_power : 6.04393;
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
    cell_leakage_power : 3.37967;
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
