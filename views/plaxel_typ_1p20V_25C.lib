/* Plaxel standard cells at typ_1p20V_25C (mos_tt, 1.2 V, 25 C).
   Written by plaxel.views.liberty from ngspice runs on the extracted netlists; thresholds, units and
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
    cell_leakage_power : 76.142;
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
