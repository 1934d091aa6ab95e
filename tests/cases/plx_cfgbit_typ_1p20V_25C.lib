/* Test fixture (tests/cases), not a characterization: plx_cfgbit at typ_1p20V_25C in the shape
   the plx_cfgbit contract gives its Liberty entry (latch group, rising_edge and combinational arcs
   to Q and QB, setup_falling and hold_falling constraints of D and DB against WE, leakage per
   state). Units, thresholds and the delay template are those of the views file of this corner;
   the constraint template's indices are the kit's index_1 2nd and 4th points. The figures are
   test inputs, linear in slew and load; the WE to Q delays at the middle table point lie near a
   schematic-level ngspice run of the cell with 39 fF on Q (0.38 / 0.19 ns at typ, 0.60 / 0.27 ns
   at slow); the other figures were not simulated. Read by the tests until the characterizer
   writes the cell into the views files. */
library (plx_cfgbit_fixture_typ_1p20V_25C) {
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
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0966, 0.3294");
    index_2 ("0.0966, 0.3294");
  }
  cell (plx_cfgbit) {
    area : 11.2896;
    cell_leakage_power : 23.15;
    leakage_power () {
      when : "!D&DB&!WE&!Q";
      value : 21.4;
    }
    leakage_power () {
      when : "!D&DB&!WE&Q";
      value : 22.9;
    }
    leakage_power () {
      when : "!D&DB&WE&!Q";
      value : 24.6;
    }
    leakage_power () {
      when : "D&!DB&!WE&!Q";
      value : 23.1;
    }
    leakage_power () {
      when : "D&!DB&!WE&Q";
      value : 21.7;
    }
    leakage_power () {
      when : "D&!DB&WE&Q";
      value : 25.2;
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
            "0.052, 0.04", \
            "0.082, 0.07"
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.041, 0.031", \
            "0.066, 0.056"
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
            "-0.018, -0.0228", \
            "-0.006, -0.0108"
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.006, 0.002", \
            "0.016, 0.012"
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
            "0.041, 0.031", \
            "0.066, 0.056"
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "0.052, 0.04", \
            "0.082, 0.07"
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
            "0.006, 0.002", \
            "0.016, 0.012"
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0966, 0.3294");
          values ( \
            "-0.018, -0.0228", \
            "-0.006, -0.0108"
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
            "0.070232, 0.086232, 0.118232, 0.182232, 0.249432, 0.374232, 0.580632, 0.926232, 1.50223, 2.46223", \
            "0.0722, 0.0882, 0.1202, 0.1842, 0.2514, 0.3762, 0.5826, 0.9282, 1.5042, 2.4642", \
            "0.0764, 0.0924, 0.1244, 0.1884, 0.2556, 0.3804, 0.5868, 0.9324, 1.5084, 2.4684", \
            "0.079592, 0.095592, 0.127592, 0.191592, 0.258792, 0.383592, 0.589992, 0.935592, 1.51159, 2.47159", \
            "0.08888, 0.10488, 0.13688, 0.20088, 0.26808, 0.39288, 0.59928, 0.94488, 1.52088, 2.48088", \
            "0.107528, 0.123528, 0.155528, 0.219528, 0.286728, 0.411528, 0.617928, 0.963528, 1.53953, 2.49953", \
            "0.144896, 0.160896, 0.192896, 0.256896, 0.324096, 0.448896, 0.655296, 1.0009, 1.5769, 2.5369", \
            "0.21956, 0.23556, 0.26756, 0.33156, 0.39876, 0.52356, 0.72996, 1.07556, 1.65156, 2.61156", \
            "0.368888, 0.384888, 0.416888, 0.480888, 0.548088, 0.672888, 0.879288, 1.22489, 1.80089, 2.76089"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05336, 0.06036, 0.07436, 0.10236, 0.13176, 0.18636, 0.27666, 0.42786, 0.67986, 1.09986", \
            "0.055, 0.062, 0.076, 0.104, 0.1334, 0.188, 0.2783, 0.4295, 0.6815, 1.1015", \
            "0.0585, 0.0655, 0.0795, 0.1075, 0.1369, 0.1915, 0.2818, 0.433, 0.685, 1.105", \
            "0.06116, 0.06816, 0.08216, 0.11016, 0.13956, 0.19416, 0.28446, 0.43566, 0.68766, 1.10766", \
            "0.0689, 0.0759, 0.0899, 0.1179, 0.1473, 0.2019, 0.2922, 0.4434, 0.6954, 1.1154", \
            "0.08444, 0.09144, 0.10544, 0.13344, 0.16284, 0.21744, 0.30774, 0.45894, 0.71094, 1.13094", \
            "0.11558, 0.12258, 0.13658, 0.16458, 0.19398, 0.24858, 0.33888, 0.49008, 0.74208, 1.16208", \
            "0.1778, 0.1848, 0.1988, 0.2268, 0.2562, 0.3108, 0.4011, 0.5523, 0.8043, 1.2243", \
            "0.30224, 0.30924, 0.32324, 0.35124, 0.38064, 0.43524, 0.52554, 0.67674, 0.92874, 1.34874"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04213, 0.06453, 0.10933, 0.19893, 0.29301, 0.46773, 0.75669, 1.24053, 2.04693, 3.39093", \
            "0.04295, 0.06535, 0.11015, 0.19975, 0.29383, 0.46855, 0.75751, 1.24135, 2.04775, 3.39175", \
            "0.0447, 0.0671, 0.1119, 0.2015, 0.29558, 0.4703, 0.75926, 1.2431, 2.0495, 3.3935", \
            "0.04603, 0.06843, 0.11323, 0.20283, 0.29691, 0.47163, 0.76059, 1.24443, 2.05083, 3.39483", \
            "0.0499, 0.0723, 0.1171, 0.2067, 0.30078, 0.4755, 0.76446, 1.2483, 2.0547, 3.3987", \
            "0.05767, 0.08007, 0.12487, 0.21447, 0.30855, 0.48327, 0.77223, 1.25607, 2.06247, 3.40647", \
            "0.07324, 0.09564, 0.14044, 0.23004, 0.32412, 0.49884, 0.7878, 1.27164, 2.07804, 3.42204", \
            "0.10435, 0.12675, 0.17155, 0.26115, 0.35523, 0.52995, 0.81891, 1.30275, 2.10915, 3.45315", \
            "0.16657, 0.18897, 0.23377, 0.32337, 0.41745, 0.59217, 0.88113, 1.36497, 2.17137, 3.51537"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025644, 0.035444, 0.055044, 0.094244, 0.135404, 0.211844, 0.338264, 0.549944, 0.902744, 1.49074", \
            "0.0263, 0.0361, 0.0557, 0.0949, 0.13606, 0.2125, 0.33892, 0.5506, 0.9034, 1.4914", \
            "0.0277, 0.0375, 0.0571, 0.0963, 0.13746, 0.2139, 0.34032, 0.552, 0.9048, 1.4928", \
            "0.028764, 0.038564, 0.058164, 0.097364, 0.138524, 0.214964, 0.341384, 0.553064, 0.905864, 1.49386", \
            "0.03186, 0.04166, 0.06126, 0.10046, 0.14162, 0.21806, 0.34448, 0.55616, 0.90896, 1.49696", \
            "0.038076, 0.047876, 0.067476, 0.106676, 0.147836, 0.224276, 0.350696, 0.562376, 0.915176, 1.50318", \
            "0.050532, 0.060332, 0.079932, 0.119132, 0.160292, 0.236732, 0.363152, 0.574832, 0.927632, 1.51563", \
            "0.07542, 0.08522, 0.10482, 0.14402, 0.18518, 0.26162, 0.38804, 0.59972, 0.95252, 1.54052", \
            "0.125196, 0.134996, 0.154596, 0.193796, 0.234956, 0.311396, 0.437816, 0.649496, 1.0023, 1.5903"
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
            "0.060232, 0.076232, 0.108232, 0.172232, 0.239432, 0.364232, 0.570632, 0.916232, 1.49223, 2.45223", \
            "0.0622, 0.0782, 0.1102, 0.1742, 0.2414, 0.3662, 0.5726, 0.9182, 1.4942, 2.4542", \
            "0.0664, 0.0824, 0.1144, 0.1784, 0.2456, 0.3704, 0.5768, 0.9224, 1.4984, 2.4584", \
            "0.069592, 0.085592, 0.117592, 0.181592, 0.248792, 0.373592, 0.579992, 0.925592, 1.50159, 2.46159", \
            "0.07888, 0.09488, 0.12688, 0.19088, 0.25808, 0.38288, 0.58928, 0.93488, 1.51088, 2.47088", \
            "0.097528, 0.113528, 0.145528, 0.209528, 0.276728, 0.401528, 0.607928, 0.953528, 1.52953, 2.48953", \
            "0.134896, 0.150896, 0.182896, 0.246896, 0.314096, 0.438896, 0.645296, 0.990896, 1.5669, 2.5269", \
            "0.20956, 0.22556, 0.25756, 0.32156, 0.38876, 0.51356, 0.71996, 1.06556, 1.64156, 2.60156", \
            "0.358888, 0.374888, 0.406888, 0.470888, 0.538088, 0.662888, 0.869288, 1.21489, 1.79089, 2.75089"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04536, 0.05236, 0.06636, 0.09436, 0.12376, 0.17836, 0.26866, 0.41986, 0.67186, 1.09186", \
            "0.047, 0.054, 0.068, 0.096, 0.1254, 0.18, 0.2703, 0.4215, 0.6735, 1.0935", \
            "0.0505, 0.0575, 0.0715, 0.0995, 0.1289, 0.1835, 0.2738, 0.425, 0.677, 1.097", \
            "0.05316, 0.06016, 0.07416, 0.10216, 0.13156, 0.18616, 0.27646, 0.42766, 0.67966, 1.09966", \
            "0.0609, 0.0679, 0.0819, 0.1099, 0.1393, 0.1939, 0.2842, 0.4354, 0.6874, 1.1074", \
            "0.07644, 0.08344, 0.09744, 0.12544, 0.15484, 0.20944, 0.29974, 0.45094, 0.70294, 1.12294", \
            "0.10758, 0.11458, 0.12858, 0.15658, 0.18598, 0.24058, 0.33088, 0.48208, 0.73408, 1.15408", \
            "0.1698, 0.1768, 0.1908, 0.2188, 0.2482, 0.3028, 0.3931, 0.5443, 0.7963, 1.2163", \
            "0.29424, 0.30124, 0.31524, 0.34324, 0.37264, 0.42724, 0.51754, 0.66874, 0.92074, 1.34074"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04213, 0.06453, 0.10933, 0.19893, 0.29301, 0.46773, 0.75669, 1.24053, 2.04693, 3.39093", \
            "0.04295, 0.06535, 0.11015, 0.19975, 0.29383, 0.46855, 0.75751, 1.24135, 2.04775, 3.39175", \
            "0.0447, 0.0671, 0.1119, 0.2015, 0.29558, 0.4703, 0.75926, 1.2431, 2.0495, 3.3935", \
            "0.04603, 0.06843, 0.11323, 0.20283, 0.29691, 0.47163, 0.76059, 1.24443, 2.05083, 3.39483", \
            "0.0499, 0.0723, 0.1171, 0.2067, 0.30078, 0.4755, 0.76446, 1.2483, 2.0547, 3.3987", \
            "0.05767, 0.08007, 0.12487, 0.21447, 0.30855, 0.48327, 0.77223, 1.25607, 2.06247, 3.40647", \
            "0.07324, 0.09564, 0.14044, 0.23004, 0.32412, 0.49884, 0.7878, 1.27164, 2.07804, 3.42204", \
            "0.10435, 0.12675, 0.17155, 0.26115, 0.35523, 0.52995, 0.81891, 1.30275, 2.10915, 3.45315", \
            "0.16657, 0.18897, 0.23377, 0.32337, 0.41745, 0.59217, 0.88113, 1.36497, 2.17137, 3.51537"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025644, 0.035444, 0.055044, 0.094244, 0.135404, 0.211844, 0.338264, 0.549944, 0.902744, 1.49074", \
            "0.0263, 0.0361, 0.0557, 0.0949, 0.13606, 0.2125, 0.33892, 0.5506, 0.9034, 1.4914", \
            "0.0277, 0.0375, 0.0571, 0.0963, 0.13746, 0.2139, 0.34032, 0.552, 0.9048, 1.4928", \
            "0.028764, 0.038564, 0.058164, 0.097364, 0.138524, 0.214964, 0.341384, 0.553064, 0.905864, 1.49386", \
            "0.03186, 0.04166, 0.06126, 0.10046, 0.14162, 0.21806, 0.34448, 0.55616, 0.90896, 1.49696", \
            "0.038076, 0.047876, 0.067476, 0.106676, 0.147836, 0.224276, 0.350696, 0.562376, 0.915176, 1.50318", \
            "0.050532, 0.060332, 0.079932, 0.119132, 0.160292, 0.236732, 0.363152, 0.574832, 0.927632, 1.51563", \
            "0.07542, 0.08522, 0.10482, 0.14402, 0.18518, 0.26162, 0.38804, 0.59972, 0.95252, 1.54052", \
            "0.125196, 0.134996, 0.154596, 0.193796, 0.234956, 0.311396, 0.437816, 0.649496, 1.0023, 1.5903"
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
            "0.065232, 0.081232, 0.113232, 0.177232, 0.244432, 0.369232, 0.575632, 0.921232, 1.49723, 2.45723", \
            "0.0672, 0.0832, 0.1152, 0.1792, 0.2464, 0.3712, 0.5776, 0.9232, 1.4992, 2.4592", \
            "0.0714, 0.0874, 0.1194, 0.1834, 0.2506, 0.3754, 0.5818, 0.9274, 1.5034, 2.4634", \
            "0.074592, 0.090592, 0.122592, 0.186592, 0.253792, 0.378592, 0.584992, 0.930592, 1.50659, 2.46659", \
            "0.08388, 0.09988, 0.13188, 0.19588, 0.26308, 0.38788, 0.59428, 0.93988, 1.51588, 2.47588", \
            "0.102528, 0.118528, 0.150528, 0.214528, 0.281728, 0.406528, 0.612928, 0.958528, 1.53453, 2.49453", \
            "0.139896, 0.155896, 0.187896, 0.251896, 0.319096, 0.443896, 0.650296, 0.995896, 1.5719, 2.5319", \
            "0.21456, 0.23056, 0.26256, 0.32656, 0.39376, 0.51856, 0.72496, 1.07056, 1.64656, 2.60656", \
            "0.363888, 0.379888, 0.411888, 0.475888, 0.543088, 0.667888, 0.874288, 1.21989, 1.79589, 2.75589"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04936, 0.05636, 0.07036, 0.09836, 0.12776, 0.18236, 0.27266, 0.42386, 0.67586, 1.09586", \
            "0.051, 0.058, 0.072, 0.1, 0.1294, 0.184, 0.2743, 0.4255, 0.6775, 1.0975", \
            "0.0545, 0.0615, 0.0755, 0.1035, 0.1329, 0.1875, 0.2778, 0.429, 0.681, 1.101", \
            "0.05716, 0.06416, 0.07816, 0.10616, 0.13556, 0.19016, 0.28046, 0.43166, 0.68366, 1.10366", \
            "0.0649, 0.0719, 0.0859, 0.1139, 0.1433, 0.1979, 0.2882, 0.4394, 0.6914, 1.1114", \
            "0.08044, 0.08744, 0.10144, 0.12944, 0.15884, 0.21344, 0.30374, 0.45494, 0.70694, 1.12694", \
            "0.11158, 0.11858, 0.13258, 0.16058, 0.18998, 0.24458, 0.33488, 0.48608, 0.73808, 1.15808", \
            "0.1738, 0.1808, 0.1948, 0.2228, 0.2522, 0.3068, 0.3971, 0.5483, 0.8003, 1.2203", \
            "0.29824, 0.30524, 0.31924, 0.34724, 0.37664, 0.43124, 0.52154, 0.67274, 0.92474, 1.34474"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04213, 0.06453, 0.10933, 0.19893, 0.29301, 0.46773, 0.75669, 1.24053, 2.04693, 3.39093", \
            "0.04295, 0.06535, 0.11015, 0.19975, 0.29383, 0.46855, 0.75751, 1.24135, 2.04775, 3.39175", \
            "0.0447, 0.0671, 0.1119, 0.2015, 0.29558, 0.4703, 0.75926, 1.2431, 2.0495, 3.3935", \
            "0.04603, 0.06843, 0.11323, 0.20283, 0.29691, 0.47163, 0.76059, 1.24443, 2.05083, 3.39483", \
            "0.0499, 0.0723, 0.1171, 0.2067, 0.30078, 0.4755, 0.76446, 1.2483, 2.0547, 3.3987", \
            "0.05767, 0.08007, 0.12487, 0.21447, 0.30855, 0.48327, 0.77223, 1.25607, 2.06247, 3.40647", \
            "0.07324, 0.09564, 0.14044, 0.23004, 0.32412, 0.49884, 0.7878, 1.27164, 2.07804, 3.42204", \
            "0.10435, 0.12675, 0.17155, 0.26115, 0.35523, 0.52995, 0.81891, 1.30275, 2.10915, 3.45315", \
            "0.16657, 0.18897, 0.23377, 0.32337, 0.41745, 0.59217, 0.88113, 1.36497, 2.17137, 3.51537"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025644, 0.035444, 0.055044, 0.094244, 0.135404, 0.211844, 0.338264, 0.549944, 0.902744, 1.49074", \
            "0.0263, 0.0361, 0.0557, 0.0949, 0.13606, 0.2125, 0.33892, 0.5506, 0.9034, 1.4914", \
            "0.0277, 0.0375, 0.0571, 0.0963, 0.13746, 0.2139, 0.34032, 0.552, 0.9048, 1.4928", \
            "0.028764, 0.038564, 0.058164, 0.097364, 0.138524, 0.214964, 0.341384, 0.553064, 0.905864, 1.49386", \
            "0.03186, 0.04166, 0.06126, 0.10046, 0.14162, 0.21806, 0.34448, 0.55616, 0.90896, 1.49696", \
            "0.038076, 0.047876, 0.067476, 0.106676, 0.147836, 0.224276, 0.350696, 0.562376, 0.915176, 1.50318", \
            "0.050532, 0.060332, 0.079932, 0.119132, 0.160292, 0.236732, 0.363152, 0.574832, 0.927632, 1.51563", \
            "0.07542, 0.08522, 0.10482, 0.14402, 0.18518, 0.26162, 0.38804, 0.59972, 0.95252, 1.54052", \
            "0.125196, 0.134996, 0.154596, 0.193796, 0.234956, 0.311396, 0.437816, 0.649496, 1.0023, 1.5903"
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
            "0.079832, 0.095032, 0.125432, 0.186232, 0.250072, 0.368632, 0.564712, 0.893032, 1.44023, 2.35223", \
            "0.0818, 0.097, 0.1274, 0.1882, 0.25204, 0.3706, 0.56668, 0.895, 1.4422, 2.3542", \
            "0.086, 0.1012, 0.1316, 0.1924, 0.25624, 0.3748, 0.57088, 0.8992, 1.4464, 2.3584", \
            "0.089192, 0.104392, 0.134792, 0.195592, 0.259432, 0.377992, 0.574072, 0.902392, 1.44959, 2.36159", \
            "0.09848, 0.11368, 0.14408, 0.20488, 0.26872, 0.38728, 0.58336, 0.91168, 1.45888, 2.37088", \
            "0.117128, 0.132328, 0.162728, 0.223528, 0.287368, 0.405928, 0.602008, 0.930328, 1.47753, 2.38953", \
            "0.154496, 0.169696, 0.200096, 0.260896, 0.324736, 0.443296, 0.639376, 0.967696, 1.5149, 2.4269", \
            "0.22916, 0.24436, 0.27476, 0.33556, 0.3994, 0.51796, 0.71404, 1.04236, 1.58956, 2.50156", \
            "0.378488, 0.393688, 0.424088, 0.484888, 0.548728, 0.667288, 0.863368, 1.19169, 1.73889, 2.65089"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06116, 0.06776, 0.08096, 0.10736, 0.13508, 0.18656, 0.2717, 0.41426, 0.65186, 1.04786", \
            "0.0628, 0.0694, 0.0826, 0.109, 0.13672, 0.1882, 0.27334, 0.4159, 0.6535, 1.0495", \
            "0.0663, 0.0729, 0.0861, 0.1125, 0.14022, 0.1917, 0.27684, 0.4194, 0.657, 1.053", \
            "0.06896, 0.07556, 0.08876, 0.11516, 0.14288, 0.19436, 0.2795, 0.42206, 0.65966, 1.05566", \
            "0.0767, 0.0833, 0.0965, 0.1229, 0.15062, 0.2021, 0.28724, 0.4298, 0.6674, 1.0634", \
            "0.09224, 0.09884, 0.11204, 0.13844, 0.16616, 0.21764, 0.30278, 0.44534, 0.68294, 1.07894", \
            "0.12338, 0.12998, 0.14318, 0.16958, 0.1973, 0.24878, 0.33392, 0.47648, 0.71408, 1.11008", \
            "0.1856, 0.1922, 0.2054, 0.2318, 0.25952, 0.311, 0.39614, 0.5387, 0.7763, 1.1723", \
            "0.31004, 0.31664, 0.32984, 0.35624, 0.38396, 0.43544, 0.52058, 0.66314, 0.90074, 1.29674"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04157, 0.06285, 0.10541, 0.19053, 0.279906, 0.44589, 0.720402, 1.18005, 1.94613, 3.22293", \
            "0.04239, 0.06367, 0.10623, 0.19135, 0.280726, 0.44671, 0.721222, 1.18087, 1.94695, 3.22375", \
            "0.04414, 0.06542, 0.10798, 0.1931, 0.282476, 0.44846, 0.722972, 1.18262, 1.9487, 3.2255", \
            "0.04547, 0.06675, 0.10931, 0.19443, 0.283806, 0.44979, 0.724302, 1.18395, 1.95003, 3.22683", \
            "0.04934, 0.07062, 0.11318, 0.1983, 0.287676, 0.45366, 0.728172, 1.18782, 1.9539, 3.2307", \
            "0.05711, 0.07839, 0.12095, 0.20607, 0.295446, 0.46143, 0.735942, 1.19559, 1.96167, 3.23847", \
            "0.07268, 0.09396, 0.13652, 0.22164, 0.311016, 0.477, 0.751512, 1.21116, 1.97724, 3.25404", \
            "0.10379, 0.12507, 0.16763, 0.25275, 0.342126, 0.50811, 0.782622, 1.24227, 2.00835, 3.28515", \
            "0.16601, 0.18729, 0.22985, 0.31497, 0.404346, 0.57033, 0.844842, 1.30449, 2.07057, 3.34737"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025364, 0.034604, 0.053084, 0.090044, 0.128852, 0.200924, 0.32012, 0.519704, 0.852344, 1.40674", \
            "0.02602, 0.03526, 0.05374, 0.0907, 0.129508, 0.20158, 0.320776, 0.52036, 0.853, 1.4074", \
            "0.02742, 0.03666, 0.05514, 0.0921, 0.130908, 0.20298, 0.322176, 0.52176, 0.8544, 1.4088", \
            "0.028484, 0.037724, 0.056204, 0.093164, 0.131972, 0.204044, 0.32324, 0.522824, 0.855464, 1.40986", \
            "0.03158, 0.04082, 0.0593, 0.09626, 0.135068, 0.20714, 0.326336, 0.52592, 0.85856, 1.41296", \
            "0.037796, 0.047036, 0.065516, 0.102476, 0.141284, 0.213356, 0.332552, 0.532136, 0.864776, 1.41918", \
            "0.050252, 0.059492, 0.077972, 0.114932, 0.15374, 0.225812, 0.345008, 0.544592, 0.877232, 1.43163", \
            "0.07514, 0.08438, 0.10286, 0.13982, 0.178628, 0.2507, 0.369896, 0.56948, 0.90212, 1.45652", \
            "0.124916, 0.134156, 0.152636, 0.189596, 0.228404, 0.300476, 0.419672, 0.619256, 0.951896, 1.5063"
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
            "0.069832, 0.085032, 0.115432, 0.176232, 0.240072, 0.358632, 0.554712, 0.883032, 1.43023, 2.34223", \
            "0.0718, 0.087, 0.1174, 0.1782, 0.24204, 0.3606, 0.55668, 0.885, 1.4322, 2.3442", \
            "0.076, 0.0912, 0.1216, 0.1824, 0.24624, 0.3648, 0.56088, 0.8892, 1.4364, 2.3484", \
            "0.079192, 0.094392, 0.124792, 0.185592, 0.249432, 0.367992, 0.564072, 0.892392, 1.43959, 2.35159", \
            "0.08848, 0.10368, 0.13408, 0.19488, 0.25872, 0.37728, 0.57336, 0.90168, 1.44888, 2.36088", \
            "0.107128, 0.122328, 0.152728, 0.213528, 0.277368, 0.395928, 0.592008, 0.920328, 1.46753, 2.37953", \
            "0.144496, 0.159696, 0.190096, 0.250896, 0.314736, 0.433296, 0.629376, 0.957696, 1.5049, 2.4169", \
            "0.21916, 0.23436, 0.26476, 0.32556, 0.3894, 0.50796, 0.70404, 1.03236, 1.57956, 2.49156", \
            "0.368488, 0.383688, 0.414088, 0.474888, 0.538728, 0.657288, 0.853368, 1.18169, 1.72889, 2.64089"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05316, 0.05976, 0.07296, 0.09936, 0.12708, 0.17856, 0.2637, 0.40626, 0.64386, 1.03986", \
            "0.0548, 0.0614, 0.0746, 0.101, 0.12872, 0.1802, 0.26534, 0.4079, 0.6455, 1.0415", \
            "0.0583, 0.0649, 0.0781, 0.1045, 0.13222, 0.1837, 0.26884, 0.4114, 0.649, 1.045", \
            "0.06096, 0.06756, 0.08076, 0.10716, 0.13488, 0.18636, 0.2715, 0.41406, 0.65166, 1.04766", \
            "0.0687, 0.0753, 0.0885, 0.1149, 0.14262, 0.1941, 0.27924, 0.4218, 0.6594, 1.0554", \
            "0.08424, 0.09084, 0.10404, 0.13044, 0.15816, 0.20964, 0.29478, 0.43734, 0.67494, 1.07094", \
            "0.11538, 0.12198, 0.13518, 0.16158, 0.1893, 0.24078, 0.32592, 0.46848, 0.70608, 1.10208", \
            "0.1776, 0.1842, 0.1974, 0.2238, 0.25152, 0.303, 0.38814, 0.5307, 0.7683, 1.1643", \
            "0.30204, 0.30864, 0.32184, 0.34824, 0.37596, 0.42744, 0.51258, 0.65514, 0.89274, 1.28874"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04157, 0.06285, 0.10541, 0.19053, 0.279906, 0.44589, 0.720402, 1.18005, 1.94613, 3.22293", \
            "0.04239, 0.06367, 0.10623, 0.19135, 0.280726, 0.44671, 0.721222, 1.18087, 1.94695, 3.22375", \
            "0.04414, 0.06542, 0.10798, 0.1931, 0.282476, 0.44846, 0.722972, 1.18262, 1.9487, 3.2255", \
            "0.04547, 0.06675, 0.10931, 0.19443, 0.283806, 0.44979, 0.724302, 1.18395, 1.95003, 3.22683", \
            "0.04934, 0.07062, 0.11318, 0.1983, 0.287676, 0.45366, 0.728172, 1.18782, 1.9539, 3.2307", \
            "0.05711, 0.07839, 0.12095, 0.20607, 0.295446, 0.46143, 0.735942, 1.19559, 1.96167, 3.23847", \
            "0.07268, 0.09396, 0.13652, 0.22164, 0.311016, 0.477, 0.751512, 1.21116, 1.97724, 3.25404", \
            "0.10379, 0.12507, 0.16763, 0.25275, 0.342126, 0.50811, 0.782622, 1.24227, 2.00835, 3.28515", \
            "0.16601, 0.18729, 0.22985, 0.31497, 0.404346, 0.57033, 0.844842, 1.30449, 2.07057, 3.34737"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025364, 0.034604, 0.053084, 0.090044, 0.128852, 0.200924, 0.32012, 0.519704, 0.852344, 1.40674", \
            "0.02602, 0.03526, 0.05374, 0.0907, 0.129508, 0.20158, 0.320776, 0.52036, 0.853, 1.4074", \
            "0.02742, 0.03666, 0.05514, 0.0921, 0.130908, 0.20298, 0.322176, 0.52176, 0.8544, 1.4088", \
            "0.028484, 0.037724, 0.056204, 0.093164, 0.131972, 0.204044, 0.32324, 0.522824, 0.855464, 1.40986", \
            "0.03158, 0.04082, 0.0593, 0.09626, 0.135068, 0.20714, 0.326336, 0.52592, 0.85856, 1.41296", \
            "0.037796, 0.047036, 0.065516, 0.102476, 0.141284, 0.213356, 0.332552, 0.532136, 0.864776, 1.41918", \
            "0.050252, 0.059492, 0.077972, 0.114932, 0.15374, 0.225812, 0.345008, 0.544592, 0.877232, 1.43163", \
            "0.07514, 0.08438, 0.10286, 0.13982, 0.178628, 0.2507, 0.369896, 0.56948, 0.90212, 1.45652", \
            "0.124916, 0.134156, 0.152636, 0.189596, 0.228404, 0.300476, 0.419672, 0.619256, 0.951896, 1.5063"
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
            "0.074832, 0.090032, 0.120432, 0.181232, 0.245072, 0.363632, 0.559712, 0.888032, 1.43523, 2.34723", \
            "0.0768, 0.092, 0.1224, 0.1832, 0.24704, 0.3656, 0.56168, 0.89, 1.4372, 2.3492", \
            "0.081, 0.0962, 0.1266, 0.1874, 0.25124, 0.3698, 0.56588, 0.8942, 1.4414, 2.3534", \
            "0.084192, 0.099392, 0.129792, 0.190592, 0.254432, 0.372992, 0.569072, 0.897392, 1.44459, 2.35659", \
            "0.09348, 0.10868, 0.13908, 0.19988, 0.26372, 0.38228, 0.57836, 0.90668, 1.45388, 2.36588", \
            "0.112128, 0.127328, 0.157728, 0.218528, 0.282368, 0.400928, 0.597008, 0.925328, 1.47253, 2.38453", \
            "0.149496, 0.164696, 0.195096, 0.255896, 0.319736, 0.438296, 0.634376, 0.962696, 1.5099, 2.4219", \
            "0.22416, 0.23936, 0.26976, 0.33056, 0.3944, 0.51296, 0.70904, 1.03736, 1.58456, 2.49656", \
            "0.373488, 0.388688, 0.419088, 0.479888, 0.543728, 0.662288, 0.858368, 1.18669, 1.73389, 2.64589"
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05716, 0.06376, 0.07696, 0.10336, 0.13108, 0.18256, 0.2677, 0.41026, 0.64786, 1.04386", \
            "0.0588, 0.0654, 0.0786, 0.105, 0.13272, 0.1842, 0.26934, 0.4119, 0.6495, 1.0455", \
            "0.0623, 0.0689, 0.0821, 0.1085, 0.13622, 0.1877, 0.27284, 0.4154, 0.653, 1.049", \
            "0.06496, 0.07156, 0.08476, 0.11116, 0.13888, 0.19036, 0.2755, 0.41806, 0.65566, 1.05166", \
            "0.0727, 0.0793, 0.0925, 0.1189, 0.14662, 0.1981, 0.28324, 0.4258, 0.6634, 1.0594", \
            "0.08824, 0.09484, 0.10804, 0.13444, 0.16216, 0.21364, 0.29878, 0.44134, 0.67894, 1.07494", \
            "0.11938, 0.12598, 0.13918, 0.16558, 0.1933, 0.24478, 0.32992, 0.47248, 0.71008, 1.10608", \
            "0.1816, 0.1882, 0.2014, 0.2278, 0.25552, 0.307, 0.39214, 0.5347, 0.7723, 1.1683", \
            "0.30604, 0.31264, 0.32584, 0.35224, 0.37996, 0.43144, 0.51658, 0.65914, 0.89674, 1.29274"
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04157, 0.06285, 0.10541, 0.19053, 0.279906, 0.44589, 0.720402, 1.18005, 1.94613, 3.22293", \
            "0.04239, 0.06367, 0.10623, 0.19135, 0.280726, 0.44671, 0.721222, 1.18087, 1.94695, 3.22375", \
            "0.04414, 0.06542, 0.10798, 0.1931, 0.282476, 0.44846, 0.722972, 1.18262, 1.9487, 3.2255", \
            "0.04547, 0.06675, 0.10931, 0.19443, 0.283806, 0.44979, 0.724302, 1.18395, 1.95003, 3.22683", \
            "0.04934, 0.07062, 0.11318, 0.1983, 0.287676, 0.45366, 0.728172, 1.18782, 1.9539, 3.2307", \
            "0.05711, 0.07839, 0.12095, 0.20607, 0.295446, 0.46143, 0.735942, 1.19559, 1.96167, 3.23847", \
            "0.07268, 0.09396, 0.13652, 0.22164, 0.311016, 0.477, 0.751512, 1.21116, 1.97724, 3.25404", \
            "0.10379, 0.12507, 0.16763, 0.25275, 0.342126, 0.50811, 0.782622, 1.24227, 2.00835, 3.28515", \
            "0.16601, 0.18729, 0.22985, 0.31497, 0.404346, 0.57033, 0.844842, 1.30449, 2.07057, 3.34737"
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.035, 0.07, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025364, 0.034604, 0.053084, 0.090044, 0.128852, 0.200924, 0.32012, 0.519704, 0.852344, 1.40674", \
            "0.02602, 0.03526, 0.05374, 0.0907, 0.129508, 0.20158, 0.320776, 0.52036, 0.853, 1.4074", \
            "0.02742, 0.03666, 0.05514, 0.0921, 0.130908, 0.20298, 0.322176, 0.52176, 0.8544, 1.4088", \
            "0.028484, 0.037724, 0.056204, 0.093164, 0.131972, 0.204044, 0.32324, 0.522824, 0.855464, 1.40986", \
            "0.03158, 0.04082, 0.0593, 0.09626, 0.135068, 0.20714, 0.326336, 0.52592, 0.85856, 1.41296", \
            "0.037796, 0.047036, 0.065516, 0.102476, 0.141284, 0.213356, 0.332552, 0.532136, 0.864776, 1.41918", \
            "0.050252, 0.059492, 0.077972, 0.114932, 0.15374, 0.225812, 0.345008, 0.544592, 0.877232, 1.43163", \
            "0.07514, 0.08438, 0.10286, 0.13982, 0.178628, 0.2507, 0.369896, 0.56948, 0.90212, 1.45652", \
            "0.124916, 0.134156, 0.152636, 0.189596, 0.228404, 0.300476, 0.419672, 0.619256, 0.951896, 1.5063"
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
