/* Plaxel standard cells at slow_1p08V_125C (mos_ss, 1.08 V, 125 C).
   Written by plaxel.views.liberty from ngspice runs on the extracted netlists; thresholds, units and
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
    cell_leakage_power : 482.911;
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
}
