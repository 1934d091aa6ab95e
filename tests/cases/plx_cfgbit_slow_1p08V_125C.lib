/* Test fixture (tests/cases), not a characterization: plx_cfgbit at slow_1p08V_125C in the shape
   the plx_cfgbit contract gives its Liberty entry (latch group, rising_edge and combinational arcs
   to Q and QB, setup_falling and hold_falling constraints of D and DB against WE, leakage per
   state). Units, thresholds and the delay template are those of the views file of this corner;
   the constraint template's indices are the kit's index_1 2nd and 4th points. The figures are
   test inputs, linear in slew and load; the WE to Q delays at the middle table point lie near a
   schematic-level ngspice run of the cell with 39 fF on Q (0.38 / 0.19 ns at typ, 0.60 / 0.27 ns
   at slow); the other figures were not simulated. Read by the tests until the characterizer
   writes the cell into the views files. */
library (plx_cfgbit_fixture_slow_1p08V_125C) {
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
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0966, 0.3294");
    index_2 ("0.0966, 0.3294");
  }
  cell (plx_cfgbit) {
    area : 11.2896;
    cell_leakage_power : 324.1;
    leakage_power () {
      when : "!D&DB&!WE&!Q";
      value : 299.6;
    }
    leakage_power () {
      when : "!D&DB&!WE&Q";
      value : 320.6;
    }
    leakage_power () {
      when : "!D&DB&WE&!Q";
      value : 344.4;
    }
    leakage_power () {
      when : "D&!DB&!WE&!Q";
      value : 323.4;
    }
    leakage_power () {
      when : "D&!DB&!WE&Q";
      value : 303.8;
    }
    leakage_power () {
      when : "D&!DB&WE&Q";
      value : 352.8;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00071;
      rise_capacitance : 0.00071;
      fall_capacitance : 0.00068;
      max_transition : 2.5074;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.0806, 0.062", \
            "0.1271, 0.1085"
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.06355, 0.04805", \
            "0.1023, 0.0868"
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "-0.0279, -0.03534", \
            "-0.0093, -0.01674"
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.0093, 0.0031", \
            "0.0248, 0.0186"
          );
        }
      }
    }
    pin (DB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0007;
      rise_capacitance : 0.0007;
      fall_capacitance : 0.00069;
      max_transition : 2.5074;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.06355, 0.04805", \
            "0.1023, 0.0868"
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.0806, 0.062", \
            "0.1271, 0.1085"
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.0093, 0.0031", \
            "0.0248, 0.0186"
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "-0.0279, -0.03534", \
            "-0.0093, -0.01674"
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00121;
      rise_capacitance : 0.00121;
      fall_capacitance : 0.00117;
      max_transition : 2.5074;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "WE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10886, 0.13366, 0.18326, 0.28246, 0.38662, 0.58006, 0.89998, 1.43566, 2.32846, 3.81646", \
            "0.11191, 0.13671, 0.18631, 0.28551, 0.38967, 0.58311, 0.90303, 1.43871, 2.33151, 3.81951", \
            "0.11842, 0.14322, 0.19282, 0.29202, 0.39618, 0.58962, 0.90954, 1.44522, 2.33802, 3.82602", \
            "0.123368, 0.148168, 0.197768, 0.296968, 0.401128, 0.594568, 0.914488, 1.45017, 2.34297, 3.83097", \
            "0.137764, 0.162564, 0.212164, 0.311364, 0.415524, 0.608964, 0.928884, 1.46456, 2.35736, 3.84536", \
            "0.166668, 0.191468, 0.241068, 0.340268, 0.444428, 0.637868, 0.957788, 1.49347, 2.38627, 3.87427", \
            "0.224589, 0.249389, 0.298989, 0.398189, 0.502349, 0.695789, 1.01571, 1.55139, 2.44419, 3.93219", \
            "0.340318, 0.365118, 0.414718, 0.513918, 0.618078, 0.811518, 1.13144, 1.66712, 2.55992, 4.04792", \
            "0.571776, 0.596576, 0.646176, 0.745376, 0.849536, 1.04298, 1.3629, 1.89858, 2.79138, 4.27938"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.082708, 0.093558, 0.115258, 0.158658, 0.204228, 0.288858, 0.428823, 0.663183, 1.05378, 1.70478", \
            "0.08525, 0.0961, 0.1178, 0.1612, 0.20677, 0.2914, 0.431365, 0.665725, 1.05632, 1.70732", \
            "0.090675, 0.101525, 0.123225, 0.166625, 0.212195, 0.296825, 0.43679, 0.67115, 1.06175, 1.71275", \
            "0.094798, 0.105648, 0.127348, 0.170748, 0.216318, 0.300948, 0.440913, 0.675273, 1.06587, 1.71687", \
            "0.106795, 0.117645, 0.139345, 0.182745, 0.228315, 0.312945, 0.45291, 0.68727, 1.07787, 1.72887", \
            "0.130882, 0.141732, 0.163432, 0.206832, 0.252402, 0.337032, 0.476997, 0.711357, 1.10196, 1.75296", \
            "0.179149, 0.189999, 0.211699, 0.255099, 0.300669, 0.385299, 0.525264, 0.759624, 1.15022, 1.80122", \
            "0.27559, 0.28644, 0.30814, 0.35154, 0.39711, 0.48174, 0.621705, 0.856065, 1.24666, 1.89766", \
            "0.468472, 0.479322, 0.501022, 0.544422, 0.589992, 0.674622, 0.814587, 1.04895, 1.43955, 2.09055"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.065301, 0.100022, 0.169461, 0.308341, 0.454165, 0.724981, 1.17287, 1.92282, 3.17274, 5.25594", \
            "0.066573, 0.101292, 0.170733, 0.309612, 0.455436, 0.726252, 1.17414, 1.92409, 3.17401, 5.25721", \
            "0.069285, 0.104005, 0.173445, 0.312325, 0.458149, 0.728965, 1.17685, 1.92681, 3.17672, 5.25992", \
            "0.071347, 0.106066, 0.175507, 0.314386, 0.460211, 0.731027, 1.17891, 1.92887, 3.17879, 5.26199", \
            "0.077345, 0.112065, 0.181505, 0.320385, 0.466209, 0.737025, 1.18491, 1.93487, 3.18479, 5.26799", \
            "0.089388, 0.124109, 0.193548, 0.332429, 0.478253, 0.749069, 1.19696, 1.94691, 3.19683, 5.28003", \
            "0.113522, 0.148242, 0.217682, 0.356562, 0.502386, 0.773202, 1.22109, 1.97104, 3.22096, 5.30416", \
            "0.161743, 0.196463, 0.265902, 0.404782, 0.550606, 0.821422, 1.26931, 2.01926, 3.26918, 5.35238", \
            "0.258184, 0.292903, 0.362344, 0.501224, 0.647047, 0.917863, 1.36575, 2.1157, 3.36562, 5.44882"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039748, 0.054938, 0.085318, 0.146078, 0.209876, 0.328358, 0.524309, 0.852413, 1.39925, 2.31065", \
            "0.040765, 0.055955, 0.086335, 0.147095, 0.210893, 0.329375, 0.525326, 0.85343, 1.40027, 2.31167", \
            "0.042935, 0.058125, 0.088505, 0.149265, 0.213063, 0.331545, 0.527496, 0.8556, 1.40244, 2.31384", \
            "0.044584, 0.059774, 0.090154, 0.150914, 0.214712, 0.333194, 0.529145, 0.857249, 1.40409, 2.31549", \
            "0.049383, 0.064573, 0.094953, 0.155713, 0.219511, 0.337993, 0.533944, 0.862048, 1.40889, 2.32029", \
            "0.059018, 0.074208, 0.104588, 0.165348, 0.229146, 0.347628, 0.543579, 0.871683, 1.41852, 2.32992", \
            "0.078325, 0.093515, 0.123895, 0.184655, 0.248453, 0.366935, 0.562886, 0.89099, 1.43783, 2.34923", \
            "0.116901, 0.132091, 0.162471, 0.223231, 0.287029, 0.405511, 0.601462, 0.929566, 1.47641, 2.38781", \
            "0.194054, 0.209244, 0.239624, 0.300384, 0.364182, 0.482664, 0.678615, 1.00672, 1.55356, 2.46496"
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09336, 0.11816, 0.16776, 0.26696, 0.37112, 0.56456, 0.88448, 1.42016, 2.31296, 3.80096", \
            "0.09641, 0.12121, 0.17081, 0.27001, 0.37417, 0.56761, 0.88753, 1.42321, 2.31601, 3.80401", \
            "0.10292, 0.12772, 0.17732, 0.27652, 0.38068, 0.57412, 0.89404, 1.42972, 2.32252, 3.81052", \
            "0.107868, 0.132668, 0.182268, 0.281468, 0.385628, 0.579068, 0.898988, 1.43467, 2.32747, 3.81547", \
            "0.122264, 0.147064, 0.196664, 0.295864, 0.400024, 0.593464, 0.913384, 1.44906, 2.34186, 3.82986", \
            "0.151168, 0.175968, 0.225568, 0.324768, 0.428928, 0.622368, 0.942288, 1.47797, 2.37077, 3.85877", \
            "0.209089, 0.233889, 0.283489, 0.382689, 0.486849, 0.680289, 1.00021, 1.53589, 2.42869, 3.91669", \
            "0.324818, 0.349618, 0.399218, 0.498418, 0.602578, 0.796018, 1.11594, 1.65162, 2.54442, 4.03242", \
            "0.556276, 0.581076, 0.630676, 0.729876, 0.834036, 1.02748, 1.3474, 1.88308, 2.77588, 4.26388"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070308, 0.081158, 0.102858, 0.146258, 0.191828, 0.276458, 0.416423, 0.650783, 1.04138, 1.69238", \
            "0.07285, 0.0837, 0.1054, 0.1488, 0.19437, 0.279, 0.418965, 0.653325, 1.04392, 1.69493", \
            "0.078275, 0.089125, 0.110825, 0.154225, 0.199795, 0.284425, 0.42439, 0.65875, 1.04935, 1.70035", \
            "0.082398, 0.093248, 0.114948, 0.158348, 0.203918, 0.288548, 0.428513, 0.662873, 1.05347, 1.70447", \
            "0.094395, 0.105245, 0.126945, 0.170345, 0.215915, 0.300545, 0.44051, 0.67487, 1.06547, 1.71647", \
            "0.118482, 0.129332, 0.151032, 0.194432, 0.240002, 0.324632, 0.464597, 0.698957, 1.08956, 1.74056", \
            "0.166749, 0.177599, 0.199299, 0.242699, 0.288269, 0.372899, 0.512864, 0.747224, 1.13782, 1.78882", \
            "0.26319, 0.27404, 0.29574, 0.33914, 0.38471, 0.46934, 0.609305, 0.843665, 1.23426, 1.88526", \
            "0.456072, 0.466922, 0.488622, 0.532022, 0.577592, 0.662222, 0.802187, 1.03655, 1.42715, 2.07815"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.065301, 0.100022, 0.169461, 0.308341, 0.454165, 0.724981, 1.17287, 1.92282, 3.17274, 5.25594", \
            "0.066573, 0.101292, 0.170733, 0.309612, 0.455436, 0.726252, 1.17414, 1.92409, 3.17401, 5.25721", \
            "0.069285, 0.104005, 0.173445, 0.312325, 0.458149, 0.728965, 1.17685, 1.92681, 3.17672, 5.25992", \
            "0.071347, 0.106066, 0.175507, 0.314386, 0.460211, 0.731027, 1.17891, 1.92887, 3.17879, 5.26199", \
            "0.077345, 0.112065, 0.181505, 0.320385, 0.466209, 0.737025, 1.18491, 1.93487, 3.18479, 5.26799", \
            "0.089388, 0.124109, 0.193548, 0.332429, 0.478253, 0.749069, 1.19696, 1.94691, 3.19683, 5.28003", \
            "0.113522, 0.148242, 0.217682, 0.356562, 0.502386, 0.773202, 1.22109, 1.97104, 3.22096, 5.30416", \
            "0.161743, 0.196463, 0.265902, 0.404782, 0.550606, 0.821422, 1.26931, 2.01926, 3.26918, 5.35238", \
            "0.258184, 0.292903, 0.362344, 0.501224, 0.647047, 0.917863, 1.36575, 2.1157, 3.36562, 5.44882"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039748, 0.054938, 0.085318, 0.146078, 0.209876, 0.328358, 0.524309, 0.852413, 1.39925, 2.31065", \
            "0.040765, 0.055955, 0.086335, 0.147095, 0.210893, 0.329375, 0.525326, 0.85343, 1.40027, 2.31167", \
            "0.042935, 0.058125, 0.088505, 0.149265, 0.213063, 0.331545, 0.527496, 0.8556, 1.40244, 2.31384", \
            "0.044584, 0.059774, 0.090154, 0.150914, 0.214712, 0.333194, 0.529145, 0.857249, 1.40409, 2.31549", \
            "0.049383, 0.064573, 0.094953, 0.155713, 0.219511, 0.337993, 0.533944, 0.862048, 1.40889, 2.32029", \
            "0.059018, 0.074208, 0.104588, 0.165348, 0.229146, 0.347628, 0.543579, 0.871683, 1.41852, 2.32992", \
            "0.078325, 0.093515, 0.123895, 0.184655, 0.248453, 0.366935, 0.562886, 0.89099, 1.43783, 2.34923", \
            "0.116901, 0.132091, 0.162471, 0.223231, 0.287029, 0.405511, 0.601462, 0.929566, 1.47641, 2.38781", \
            "0.194054, 0.209244, 0.239624, 0.300384, 0.364182, 0.482664, 0.678615, 1.00672, 1.55356, 2.46496"
          );
        }
      }
      timing () {
        related_pin : "DB";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10111, 0.12591, 0.17551, 0.27471, 0.37887, 0.57231, 0.89223, 1.42791, 2.32071, 3.80871", \
            "0.10416, 0.12896, 0.17856, 0.27776, 0.38192, 0.57536, 0.89528, 1.43096, 2.32376, 3.81176", \
            "0.11067, 0.13547, 0.18507, 0.28427, 0.38843, 0.58187, 0.90179, 1.43747, 2.33027, 3.81827", \
            "0.115618, 0.140418, 0.190018, 0.289218, 0.393378, 0.586818, 0.906738, 1.44242, 2.33522, 3.82322", \
            "0.130014, 0.154814, 0.204414, 0.303614, 0.407774, 0.601214, 0.921134, 1.45681, 2.34961, 3.83761", \
            "0.158918, 0.183718, 0.233318, 0.332518, 0.436678, 0.630118, 0.950038, 1.48572, 2.37852, 3.86652", \
            "0.216839, 0.241639, 0.291239, 0.390439, 0.494599, 0.688039, 1.00796, 1.54364, 2.43644, 3.92444", \
            "0.332568, 0.357368, 0.406968, 0.506168, 0.610328, 0.803768, 1.12369, 1.65937, 2.55217, 4.04017", \
            "0.564026, 0.588826, 0.638426, 0.737626, 0.841786, 1.03523, 1.35515, 1.89083, 2.78363, 4.27163"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.076508, 0.087358, 0.109058, 0.152458, 0.198028, 0.282658, 0.422623, 0.656983, 1.04758, 1.69858", \
            "0.07905, 0.0899, 0.1116, 0.155, 0.20057, 0.2852, 0.425165, 0.659525, 1.05012, 1.70112", \
            "0.084475, 0.095325, 0.117025, 0.160425, 0.205995, 0.290625, 0.43059, 0.66495, 1.05555, 1.70655", \
            "0.088598, 0.099448, 0.121148, 0.164548, 0.210118, 0.294748, 0.434713, 0.669073, 1.05967, 1.71067", \
            "0.100595, 0.111445, 0.133145, 0.176545, 0.222115, 0.306745, 0.44671, 0.68107, 1.07167, 1.72267", \
            "0.124682, 0.135532, 0.157232, 0.200632, 0.246202, 0.330832, 0.470797, 0.705157, 1.09576, 1.74676", \
            "0.172949, 0.183799, 0.205499, 0.248899, 0.294469, 0.379099, 0.519064, 0.753424, 1.14402, 1.79502", \
            "0.26939, 0.28024, 0.30194, 0.34534, 0.39091, 0.47554, 0.615505, 0.849865, 1.24046, 1.89146", \
            "0.462272, 0.473122, 0.494822, 0.538222, 0.583792, 0.668422, 0.808387, 1.04275, 1.43335, 2.08435"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.065301, 0.100022, 0.169461, 0.308341, 0.454165, 0.724981, 1.17287, 1.92282, 3.17274, 5.25594", \
            "0.066573, 0.101292, 0.170733, 0.309612, 0.455436, 0.726252, 1.17414, 1.92409, 3.17401, 5.25721", \
            "0.069285, 0.104005, 0.173445, 0.312325, 0.458149, 0.728965, 1.17685, 1.92681, 3.17672, 5.25992", \
            "0.071347, 0.106066, 0.175507, 0.314386, 0.460211, 0.731027, 1.17891, 1.92887, 3.17879, 5.26199", \
            "0.077345, 0.112065, 0.181505, 0.320385, 0.466209, 0.737025, 1.18491, 1.93487, 3.18479, 5.26799", \
            "0.089388, 0.124109, 0.193548, 0.332429, 0.478253, 0.749069, 1.19696, 1.94691, 3.19683, 5.28003", \
            "0.113522, 0.148242, 0.217682, 0.356562, 0.502386, 0.773202, 1.22109, 1.97104, 3.22096, 5.30416", \
            "0.161743, 0.196463, 0.265902, 0.404782, 0.550606, 0.821422, 1.26931, 2.01926, 3.26918, 5.35238", \
            "0.258184, 0.292903, 0.362344, 0.501224, 0.647047, 0.917863, 1.36575, 2.1157, 3.36562, 5.44882"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039748, 0.054938, 0.085318, 0.146078, 0.209876, 0.328358, 0.524309, 0.852413, 1.39925, 2.31065", \
            "0.040765, 0.055955, 0.086335, 0.147095, 0.210893, 0.329375, 0.525326, 0.85343, 1.40027, 2.31167", \
            "0.042935, 0.058125, 0.088505, 0.149265, 0.213063, 0.331545, 0.527496, 0.8556, 1.40244, 2.31384", \
            "0.044584, 0.059774, 0.090154, 0.150914, 0.214712, 0.333194, 0.529145, 0.857249, 1.40409, 2.31549", \
            "0.049383, 0.064573, 0.094953, 0.155713, 0.219511, 0.337993, 0.533944, 0.862048, 1.40889, 2.32029", \
            "0.059018, 0.074208, 0.104588, 0.165348, 0.229146, 0.347628, 0.543579, 0.871683, 1.41852, 2.32992", \
            "0.078325, 0.093515, 0.123895, 0.184655, 0.248453, 0.366935, 0.562886, 0.89099, 1.43783, 2.34923", \
            "0.116901, 0.132091, 0.162471, 0.223231, 0.287029, 0.405511, 0.601462, 0.929566, 1.47641, 2.38781", \
            "0.194054, 0.209244, 0.239624, 0.300384, 0.364182, 0.482664, 0.678615, 1.00672, 1.55356, 2.46496"
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "WE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12374, 0.1473, 0.19442, 0.28866, 0.387612, 0.57138, 0.875304, 1.3842, 2.23236, 3.64596", \
            "0.12679, 0.15035, 0.19747, 0.29171, 0.390662, 0.57443, 0.878354, 1.38725, 2.23541, 3.64901", \
            "0.1333, 0.15686, 0.20398, 0.29822, 0.397172, 0.58094, 0.884864, 1.39376, 2.24192, 3.65552", \
            "0.138248, 0.161808, 0.208928, 0.303168, 0.40212, 0.585888, 0.889812, 1.39871, 2.24687, 3.66047", \
            "0.152644, 0.176204, 0.223324, 0.317564, 0.416516, 0.600284, 0.904208, 1.4131, 2.26126, 3.67486", \
            "0.181548, 0.205108, 0.252228, 0.346468, 0.44542, 0.629188, 0.933112, 1.44201, 2.29017, 3.70377", \
            "0.239469, 0.263029, 0.310149, 0.404389, 0.503341, 0.687109, 0.991033, 1.49993, 2.34809, 3.76169", \
            "0.355198, 0.378758, 0.425878, 0.520118, 0.61907, 0.802838, 1.10676, 1.61566, 2.46382, 3.87742", \
            "0.586656, 0.610216, 0.657336, 0.751576, 0.850528, 1.0343, 1.33822, 1.84712, 2.69528, 4.10888"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094798, 0.105028, 0.125488, 0.166408, 0.209374, 0.289168, 0.421135, 0.642103, 1.01038, 1.62418", \
            "0.09734, 0.10757, 0.12803, 0.16895, 0.211916, 0.29171, 0.423677, 0.644645, 1.01293, 1.62672", \
            "0.102765, 0.112995, 0.133455, 0.174375, 0.217341, 0.297135, 0.429102, 0.65007, 1.01835, 1.63215", \
            "0.106888, 0.117118, 0.137578, 0.178498, 0.221464, 0.301258, 0.433225, 0.654193, 1.02247, 1.63627", \
            "0.118885, 0.129115, 0.149575, 0.190495, 0.233461, 0.313255, 0.445222, 0.66619, 1.03447, 1.64827", \
            "0.142972, 0.153202, 0.173662, 0.214582, 0.257548, 0.337342, 0.469309, 0.690277, 1.05856, 1.67236", \
            "0.191239, 0.201469, 0.221929, 0.262849, 0.305815, 0.385609, 0.517576, 0.738544, 1.10682, 1.72062", \
            "0.28768, 0.29791, 0.31837, 0.35929, 0.402256, 0.48205, 0.614017, 0.834985, 1.20327, 1.81706", \
            "0.480562, 0.490792, 0.511252, 0.552172, 0.595138, 0.674932, 0.806899, 1.02787, 1.39615, 2.00995"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064433, 0.097417, 0.163385, 0.295321, 0.433854, 0.691129, 1.11662, 1.82908, 3.0165, 4.99554", \
            "0.065704, 0.098689, 0.164656, 0.296592, 0.435125, 0.6924, 1.11789, 1.83035, 3.01777, 4.99681", \
            "0.068417, 0.101401, 0.167369, 0.299305, 0.437838, 0.695113, 1.12061, 1.83306, 3.02048, 4.99953", \
            "0.070478, 0.103463, 0.16943, 0.301366, 0.439899, 0.697174, 1.12267, 1.83512, 3.02255, 5.00159", \
            "0.076477, 0.109461, 0.175429, 0.307365, 0.445898, 0.703173, 1.12867, 1.84112, 3.02854, 5.00758", \
            "0.08852, 0.121504, 0.187472, 0.319408, 0.457941, 0.715216, 1.14071, 1.85316, 3.04059, 5.01963", \
            "0.112654, 0.145638, 0.211606, 0.343542, 0.482075, 0.73935, 1.16484, 1.8773, 3.06472, 5.04376", \
            "0.160875, 0.193858, 0.259827, 0.391762, 0.530295, 0.78757, 1.21306, 1.92552, 3.11294, 5.09198", \
            "0.257316, 0.2903, 0.356268, 0.488203, 0.626736, 0.884012, 1.3095, 2.02196, 3.20938, 5.18842"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039314, 0.053636, 0.08228, 0.139568, 0.199721, 0.311432, 0.496186, 0.805541, 1.32113, 2.18045", \
            "0.040331, 0.054653, 0.083297, 0.140585, 0.200737, 0.312449, 0.497203, 0.806558, 1.32215, 2.18147", \
            "0.042501, 0.056823, 0.085467, 0.142755, 0.202907, 0.314619, 0.499373, 0.808728, 1.32432, 2.18364", \
            "0.04415, 0.058472, 0.087116, 0.144404, 0.204557, 0.316268, 0.501022, 0.810377, 1.32597, 2.18529", \
            "0.048949, 0.063271, 0.091915, 0.149203, 0.209355, 0.321067, 0.505821, 0.815176, 1.33077, 2.19009", \
            "0.058584, 0.072906, 0.10155, 0.158838, 0.21899, 0.330702, 0.515456, 0.824811, 1.3404, 2.19972", \
            "0.077891, 0.092213, 0.120857, 0.178145, 0.238297, 0.350009, 0.534762, 0.844118, 1.35971, 2.21903", \
            "0.116467, 0.130789, 0.159433, 0.216721, 0.276873, 0.388585, 0.573339, 0.882694, 1.39829, 2.25761", \
            "0.19362, 0.207942, 0.236586, 0.293874, 0.354026, 0.465738, 0.650492, 0.959847, 1.47544, 2.33476"
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10824, 0.1318, 0.17892, 0.27316, 0.372112, 0.55588, 0.859804, 1.3687, 2.21686, 3.63046", \
            "0.11129, 0.13485, 0.18197, 0.27621, 0.375162, 0.55893, 0.862854, 1.37175, 2.21991, 3.63351", \
            "0.1178, 0.14136, 0.18848, 0.28272, 0.381672, 0.56544, 0.869364, 1.37826, 2.22642, 3.64002", \
            "0.122748, 0.146308, 0.193428, 0.287668, 0.38662, 0.570388, 0.874312, 1.38321, 2.23137, 3.64497", \
            "0.137144, 0.160704, 0.207824, 0.302064, 0.401016, 0.584784, 0.888708, 1.3976, 2.24576, 3.65936", \
            "0.166048, 0.189608, 0.236728, 0.330968, 0.42992, 0.613688, 0.917612, 1.42651, 2.27467, 3.68827", \
            "0.223969, 0.247529, 0.294649, 0.388889, 0.487841, 0.671609, 0.975533, 1.48443, 2.33259, 3.74619", \
            "0.339698, 0.363258, 0.410378, 0.504618, 0.60357, 0.787338, 1.09126, 1.60016, 2.44832, 3.86192", \
            "0.571156, 0.594716, 0.641836, 0.736076, 0.835028, 1.0188, 1.32272, 1.83162, 2.67978, 4.09338"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.082398, 0.092628, 0.113088, 0.154008, 0.196974, 0.276768, 0.408735, 0.629703, 0.997983, 1.61178", \
            "0.08494, 0.09517, 0.11563, 0.15655, 0.199516, 0.27931, 0.411277, 0.632245, 1.00053, 1.61433", \
            "0.090365, 0.100595, 0.121055, 0.161975, 0.204941, 0.284735, 0.416702, 0.63767, 1.00595, 1.61975", \
            "0.094488, 0.104718, 0.125178, 0.166098, 0.209064, 0.288858, 0.420825, 0.641793, 1.01007, 1.62387", \
            "0.106485, 0.116715, 0.137175, 0.178095, 0.221061, 0.300855, 0.432822, 0.65379, 1.02207, 1.63587", \
            "0.130572, 0.140802, 0.161262, 0.202182, 0.245148, 0.324942, 0.456909, 0.677877, 1.04616, 1.65996", \
            "0.178839, 0.189069, 0.209529, 0.250449, 0.293415, 0.373209, 0.505176, 0.726144, 1.09442, 1.70822", \
            "0.27528, 0.28551, 0.30597, 0.34689, 0.389856, 0.46965, 0.601617, 0.822585, 1.19087, 1.80466", \
            "0.468162, 0.478392, 0.498852, 0.539772, 0.582738, 0.662532, 0.794499, 1.01547, 1.38375, 1.99755"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064433, 0.097417, 0.163385, 0.295321, 0.433854, 0.691129, 1.11662, 1.82908, 3.0165, 4.99554", \
            "0.065704, 0.098689, 0.164656, 0.296592, 0.435125, 0.6924, 1.11789, 1.83035, 3.01777, 4.99681", \
            "0.068417, 0.101401, 0.167369, 0.299305, 0.437838, 0.695113, 1.12061, 1.83306, 3.02048, 4.99953", \
            "0.070478, 0.103463, 0.16943, 0.301366, 0.439899, 0.697174, 1.12267, 1.83512, 3.02255, 5.00159", \
            "0.076477, 0.109461, 0.175429, 0.307365, 0.445898, 0.703173, 1.12867, 1.84112, 3.02854, 5.00758", \
            "0.08852, 0.121504, 0.187472, 0.319408, 0.457941, 0.715216, 1.14071, 1.85316, 3.04059, 5.01963", \
            "0.112654, 0.145638, 0.211606, 0.343542, 0.482075, 0.73935, 1.16484, 1.8773, 3.06472, 5.04376", \
            "0.160875, 0.193858, 0.259827, 0.391762, 0.530295, 0.78757, 1.21306, 1.92552, 3.11294, 5.09198", \
            "0.257316, 0.2903, 0.356268, 0.488203, 0.626736, 0.884012, 1.3095, 2.02196, 3.20938, 5.18842"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039314, 0.053636, 0.08228, 0.139568, 0.199721, 0.311432, 0.496186, 0.805541, 1.32113, 2.18045", \
            "0.040331, 0.054653, 0.083297, 0.140585, 0.200737, 0.312449, 0.497203, 0.806558, 1.32215, 2.18147", \
            "0.042501, 0.056823, 0.085467, 0.142755, 0.202907, 0.314619, 0.499373, 0.808728, 1.32432, 2.18364", \
            "0.04415, 0.058472, 0.087116, 0.144404, 0.204557, 0.316268, 0.501022, 0.810377, 1.32597, 2.18529", \
            "0.048949, 0.063271, 0.091915, 0.149203, 0.209355, 0.321067, 0.505821, 0.815176, 1.33077, 2.19009", \
            "0.058584, 0.072906, 0.10155, 0.158838, 0.21899, 0.330702, 0.515456, 0.824811, 1.3404, 2.19972", \
            "0.077891, 0.092213, 0.120857, 0.178145, 0.238297, 0.350009, 0.534762, 0.844118, 1.35971, 2.21903", \
            "0.116467, 0.130789, 0.159433, 0.216721, 0.276873, 0.388585, 0.573339, 0.882694, 1.39829, 2.25761", \
            "0.19362, 0.207942, 0.236586, 0.293874, 0.354026, 0.465738, 0.650492, 0.959847, 1.47544, 2.33476"
          );
        }
      }
      timing () {
        related_pin : "DB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11599, 0.13955, 0.18667, 0.28091, 0.379862, 0.56363, 0.867554, 1.37645, 2.22461, 3.63821", \
            "0.11904, 0.1426, 0.18972, 0.28396, 0.382912, 0.56668, 0.870604, 1.3795, 2.22766, 3.64126", \
            "0.12555, 0.14911, 0.19623, 0.29047, 0.389422, 0.57319, 0.877114, 1.38601, 2.23417, 3.64777", \
            "0.130498, 0.154058, 0.201178, 0.295418, 0.39437, 0.578138, 0.882062, 1.39096, 2.23912, 3.65272", \
            "0.144894, 0.168454, 0.215574, 0.309814, 0.408766, 0.592534, 0.896458, 1.40535, 2.25351, 3.66711", \
            "0.173798, 0.197358, 0.244478, 0.338718, 0.43767, 0.621438, 0.925362, 1.43426, 2.28242, 3.69602", \
            "0.231719, 0.255279, 0.302399, 0.396639, 0.495591, 0.679359, 0.983283, 1.49218, 2.34034, 3.75394", \
            "0.347448, 0.371008, 0.418128, 0.512368, 0.61132, 0.795088, 1.09901, 1.60791, 2.45607, 3.86967", \
            "0.578906, 0.602466, 0.649586, 0.743826, 0.842778, 1.02655, 1.33047, 1.83937, 2.68753, 4.10113"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.088598, 0.098828, 0.119288, 0.160208, 0.203174, 0.282968, 0.414935, 0.635903, 1.00418, 1.61798", \
            "0.09114, 0.10137, 0.12183, 0.16275, 0.205716, 0.28551, 0.417477, 0.638445, 1.00673, 1.62052", \
            "0.096565, 0.106795, 0.127255, 0.168175, 0.211141, 0.290935, 0.422902, 0.64387, 1.01215, 1.62595", \
            "0.100688, 0.110918, 0.131378, 0.172298, 0.215264, 0.295058, 0.427025, 0.647993, 1.01627, 1.63007", \
            "0.112685, 0.122915, 0.143375, 0.184295, 0.227261, 0.307055, 0.439022, 0.65999, 1.02827, 1.64207", \
            "0.136772, 0.147002, 0.167462, 0.208382, 0.251348, 0.331142, 0.463109, 0.684077, 1.05236, 1.66616", \
            "0.185039, 0.195269, 0.215729, 0.256649, 0.299615, 0.379409, 0.511376, 0.732344, 1.10062, 1.71442", \
            "0.28148, 0.29171, 0.31217, 0.35309, 0.396056, 0.47585, 0.607817, 0.828785, 1.19707, 1.81086", \
            "0.474362, 0.484592, 0.505052, 0.545972, 0.588938, 0.668732, 0.800699, 1.02167, 1.38995, 2.00375"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064433, 0.097417, 0.163385, 0.295321, 0.433854, 0.691129, 1.11662, 1.82908, 3.0165, 4.99554", \
            "0.065704, 0.098689, 0.164656, 0.296592, 0.435125, 0.6924, 1.11789, 1.83035, 3.01777, 4.99681", \
            "0.068417, 0.101401, 0.167369, 0.299305, 0.437838, 0.695113, 1.12061, 1.83306, 3.02048, 4.99953", \
            "0.070478, 0.103463, 0.16943, 0.301366, 0.439899, 0.697174, 1.12267, 1.83512, 3.02255, 5.00159", \
            "0.076477, 0.109461, 0.175429, 0.307365, 0.445898, 0.703173, 1.12867, 1.84112, 3.02854, 5.00758", \
            "0.08852, 0.121504, 0.187472, 0.319408, 0.457941, 0.715216, 1.14071, 1.85316, 3.04059, 5.01963", \
            "0.112654, 0.145638, 0.211606, 0.343542, 0.482075, 0.73935, 1.16484, 1.8773, 3.06472, 5.04376", \
            "0.160875, 0.193858, 0.259827, 0.391762, 0.530295, 0.78757, 1.21306, 1.92552, 3.11294, 5.09198", \
            "0.257316, 0.2903, 0.356268, 0.488203, 0.626736, 0.884012, 1.3095, 2.02196, 3.20938, 5.18842"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039314, 0.053636, 0.08228, 0.139568, 0.199721, 0.311432, 0.496186, 0.805541, 1.32113, 2.18045", \
            "0.040331, 0.054653, 0.083297, 0.140585, 0.200737, 0.312449, 0.497203, 0.806558, 1.32215, 2.18147", \
            "0.042501, 0.056823, 0.085467, 0.142755, 0.202907, 0.314619, 0.499373, 0.808728, 1.32432, 2.18364", \
            "0.04415, 0.058472, 0.087116, 0.144404, 0.204557, 0.316268, 0.501022, 0.810377, 1.32597, 2.18529", \
            "0.048949, 0.063271, 0.091915, 0.149203, 0.209355, 0.321067, 0.505821, 0.815176, 1.33077, 2.19009", \
            "0.058584, 0.072906, 0.10155, 0.158838, 0.21899, 0.330702, 0.515456, 0.824811, 1.3404, 2.19972", \
            "0.077891, 0.092213, 0.120857, 0.178145, 0.238297, 0.350009, 0.534762, 0.844118, 1.35971, 2.21903", \
            "0.116467, 0.130789, 0.159433, 0.216721, 0.276873, 0.388585, 0.573339, 0.882694, 1.39829, 2.25761", \
            "0.19362, 0.207942, 0.236586, 0.293874, 0.354026, 0.465738, 0.650492, 0.959847, 1.47544, 2.33476"
          );
        }
      }
    }
    latch (IQ,IQN) {
      enable : "WE";
      data_in : "D";
    }
  }
}
