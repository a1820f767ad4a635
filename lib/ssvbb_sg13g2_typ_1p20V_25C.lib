/* ssvbb_sg13g2_typ_1p20V_25C, written by ssvbb.liberty from ssvbb.characterise; do not edit */
library (ssvbb_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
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
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (FILL1) {
    area : 3.6288;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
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
  cell (FILL2) {
    area : 7.2576;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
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
  cell (SSK_INV_X1) {
    area : 18.144;
    cell_leakage_power : 65.6552;
    leakage_power () {
      value : 41.2379;
      when : "!A & !S & SB";
    }
    leakage_power () {
      value : 65.6552;
      when : "A & !S & SB";
    }
    leakage_power () {
      value : 19.5994;
      when : "!A & S & !SB";
    }
    leakage_power () {
      value : 30.926;
      when : "A & S & !SB";
    }
    leakage_power () {
      value : 27.8054;
      when : "!A & !S & !SB";
    }
    leakage_power () {
      value : 56.8958;
      when : "A & !S & !SB";
    }
    leakage_power () {
      value : 33.0319;
      when : "!A & S & SB";
    }
    leakage_power () {
      value : 39.6853;
      when : "A & S & SB";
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
      capacitance : 0.00359362;
      rise_capacitance : 0.00359317;
      fall_capacitance : 0.00359362;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00105176;
      rise_capacitance : 0.00104415;
      fall_capacitance : 0.00105176;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000571702, -0.000601697, -0.000608677, -0.00061467, -0.000619751, -0.000624019, -0.000627785");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000682635, 0.000681992, 0.000681943, 0.000681834, 0.000681806, 0.000681806, 0.000681828");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00101128;
      rise_capacitance : 0.00101128;
      fall_capacitance : 0.00100385;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000571702, -0.000601697, -0.000608677, -0.00061467, -0.000619751, -0.000624019, -0.000627785");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000682635, 0.000681992, 0.000681943, 0.000681834, 0.000681806, 0.000681806, 0.000681828");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.0998802;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!S & SB";
        sdf_cond : "!S & SB";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350653, 0.223379, 0.35327, 0.567978, 0.927417, 1.52644, 2.52478", \
            "0.0639919, 0.255835, 0.385999, 0.600912, 0.960487, 1.55959, 2.55799", \
            "0.0823848, 0.288259, 0.418498, 0.633507, 0.993168, 1.59234, 2.59078", \
            "0.10671, 0.354033, 0.484151, 0.699148, 1.05886, 1.6581, 2.65659", \
            "0.137406, 0.483539, 0.616814, 0.831472, 1.19098, 1.79013, 2.7886", \
            "0.174631, 0.672609, 0.861727, 1.09754, 1.45639, 2.0549, 3.05296", \
            "0.216746, 0.917288, 1.19722, 1.54742, 1.98604, 2.58711, 3.58366" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0286619, 0.29079, 0.473459, 0.77566, 1.28163, 2.12495, 3.53047", \
            "0.0421777, 0.290796, 0.473482, 0.775652, 1.28164, 2.12494, 3.53047", \
            "0.0595783, 0.290779, 0.47349, 0.775637, 1.28164, 2.12495, 3.53048", \
            "0.0867032, 0.298529, 0.473471, 0.775661, 1.28163, 2.12495, 3.53048", \
            "0.127282, 0.355066, 0.500659, 0.778327, 1.28164, 2.12495, 3.53048", \
            "0.190445, 0.510189, 0.632521, 0.856946, 1.30028, 2.12495, 3.53048", \
            "0.29258, 0.759059, 0.932934, 1.15146, 1.50111, 2.20075, 3.53137" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293393, 0.172864, 0.271929, 0.43571, 0.709898, 1.16686, 1.92844", \
            "0.0588403, 0.207737, 0.306971, 0.470873, 0.74514, 1.20215, 1.96377", \
            "0.0774636, 0.242189, 0.341476, 0.505436, 0.779751, 1.2368, 1.99844", \
            "0.103091, 0.311831, 0.411, 0.574931, 0.849257, 1.30633, 2.06798", \
            "0.13715, 0.441503, 0.551266, 0.714798, 0.988886, 1.44583, 2.20742", \
            "0.181447, 0.626278, 0.790931, 0.993636, 1.26919, 1.72541, 2.48655", \
            "0.237577, 0.875303, 1.12208, 1.42807, 1.80794, 2.28732, 3.04669" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211314, 0.213467, 0.347672, 0.569634, 0.941287, 1.56071, 2.59312", \
            "0.0357259, 0.213469, 0.347673, 0.569633, 0.941287, 1.56071, 2.59312", \
            "0.0514439, 0.21348, 0.347673, 0.569633, 0.941287, 1.56071, 2.59312", \
            "0.077224, 0.226937, 0.349248, 0.569633, 0.941287, 1.56071, 2.59312", \
            "0.117161, 0.291577, 0.387665, 0.579563, 0.941287, 1.56071, 2.59312", \
            "0.180354, 0.441088, 0.533341, 0.678088, 0.980025, 1.56165, 2.59312", \
            "0.28289, 0.675356, 0.814172, 0.984466, 1.2165, 1.68428, 2.61097" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "S & !SB";
        sdf_cond : "S & !SB";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0490655, 0.305447, 0.482106, 0.774143, 1.26304, 2.07782, 3.43575", \
            "0.0830777, 0.341503, 0.518536, 0.81082, 1.29988, 2.11474, 3.4727", \
            "0.111245, 0.376633, 0.553907, 0.846386, 1.33558, 2.15054, 3.50856", \
            "0.150479, 0.447405, 0.624896, 0.917621, 1.40703, 2.22215, 3.58028", \
            "0.201494, 0.590189, 0.767692, 1.06055, 1.55018, 2.36549, 3.72378", \
            "0.264892, 0.848608, 1.05417, 1.34712, 1.8367, 2.65209, 4.0105", \
            "0.343616, 1.2117, 1.5261, 1.91, 2.41132, 3.22641, 4.58456" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0389535, 0.39057, 0.635424, 1.04039, 1.71848, 2.84863, 4.7322", \
            "0.0435486, 0.390559, 0.635394, 1.04036, 1.71843, 2.84856, 4.73211", \
            "0.0605612, 0.390558, 0.635384, 1.04035, 1.71843, 2.84855, 4.7321", \
            "0.0899647, 0.390566, 0.635382, 1.04034, 1.71842, 2.84855, 4.73209", \
            "0.137657, 0.418349, 0.639385, 1.04035, 1.71842, 2.84855, 4.73208", \
            "0.20973, 0.548863, 0.720991, 1.06478, 1.71842, 2.84854, 4.73208", \
            "0.315335, 0.830687, 1.00992, 1.27322, 1.81047, 2.85433, 4.73208" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402932, 0.232166, 0.364561, 0.583434, 0.949866, 1.56055, 2.57834", \
            "0.0765781, 0.270801, 0.403424, 0.622448, 0.988967, 1.59969, 2.61748", \
            "0.104533, 0.308332, 0.441127, 0.660277, 1.02689, 1.63767, 2.65549", \
            "0.145325, 0.383738, 0.516709, 0.736033, 1.10278, 1.71366, 2.73154", \
            "0.201406, 0.535386, 0.668422, 0.887868, 1.25477, 1.86577, 2.88375", \
            "0.27583, 0.790726, 0.96667, 1.19187, 1.55873, 2.16978, 3.18781", \
            "0.376558, 1.15806, 1.43186, 1.76229, 2.16782, 2.77855, 3.79635" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0284568, 0.281979, 0.458961, 0.751689, 1.24188, 2.05884, 3.42044", \
            "0.0343293, 0.281928, 0.458932, 0.751663, 1.24182, 2.05876, 3.42034", \
            "0.0502635, 0.281937, 0.458908, 0.751647, 1.24181, 2.05876, 3.42033", \
            "0.0771042, 0.283682, 0.458932, 0.751658, 1.24181, 2.05875, 3.42033", \
            "0.121679, 0.321333, 0.470318, 0.751652, 1.2418, 2.05875, 3.42032", \
            "0.19118, 0.460461, 0.569115, 0.796059, 1.24518, 2.05874, 3.42032", \
            "0.295786, 0.719759, 0.857686, 1.03446, 1.37992, 2.08775, 3.42032" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S & SB";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00354353, 0.0037408, 0.00375105, 0.00375741, 0.00376141, 0.00376347, 0.00376531", \
            "0.0034219, 0.00365476, 0.00369069, 0.00371588, 0.0037326, 0.00374307, 0.0037497", \
            "0.00346837, 0.00361347, 0.00365912, 0.003695, 0.0037206, 0.00373826, 0.0037485", \
            "0.00361604, 0.00358706, 0.00362623, 0.00366607, 0.00370019, 0.00372385, 0.00374129", \
            "0.00400802, 0.00367068, 0.00365861, 0.00366917, 0.00369057, 0.00371423, 0.00373287", \
            "0.00492501, 0.00407972, 0.00394297, 0.00384601, 0.00379013, 0.00376699, 0.00376043", \
            "0.00694461, 0.00527904, 0.00491021, 0.00457505, 0.00429765, 0.00409571, 0.00396435" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000984079, -0.000816316, -0.000808673, -0.000803928, -0.000800992, -0.000799116, -0.000797942", \
            "-0.00112143, -0.000871425, -0.000841108, -0.000820577, -0.000807184, -0.000798749, -0.000793382", \
            "-0.00109878, -0.000910848, -0.000869888, -0.000839763, -0.000819016, -0.000805525, -0.000796874", \
            "-0.000960781, -0.000940689, -0.000899976, -0.000863858, -0.000835918, -0.00081639, -0.000803396", \
            "-0.000575076, -0.000874803, -0.000874468, -0.000858923, -0.00083865, -0.000820543, -0.000806802", \
            "0.000343698, -0.000496873, -0.000616119, -0.00069573, -0.00074102, -0.000763273, -0.000773214", \
            "0.0023733, 0.000666452, 0.000307159, -7.98204e-06, -0.000260573, -0.000443454, -0.000567194" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S & !SB";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00368469, 0.0038731, 0.00388358, 0.00389189, 0.0038986, 0.00390569, 0.0039127", \
            "0.00348036, 0.00382013, 0.00385455, 0.00387791, 0.0038938, 0.00390449, 0.0039139", \
            "0.00345991, 0.00377597, 0.00382695, 0.00386363, 0.003889, 0.00390569, 0.0039175", \
            "0.00346065, 0.00370769, 0.00377426, 0.00382822, 0.0038686, 0.00389608, 0.0039151", \
            "0.00354971, 0.00364564, 0.00370898, 0.00377326, 0.00382899, 0.00387088, 0.00390069", \
            "0.00383766, 0.00367683, 0.00369516, 0.00373544, 0.00378698, 0.00383726, 0.00387787", \
            "0.00456074, 0.00398688, 0.00389878, 0.00384546, 0.00383015, 0.00384444, 0.00387185" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000706227, -0.000582996, -0.000578161, -0.000575516, -0.000574465, -0.000574591, -0.000575947", \
            "-0.000972261, -0.00065059, -0.000623598, -0.00060605, -0.000594976, -0.000588256, -0.00058439", \
            "-0.0010427, -0.000702628, -0.000659505, -0.000629991, -0.000610628, -0.000598491, -0.00059113", \
            "-0.00107411, -0.000779813, -0.000717498, -0.000670488, -0.00063758, -0.000616015, -0.000602448", \
            "-0.00100851, -0.000860347, -0.000791223, -0.000728727, -0.000679247, -0.000644129, -0.000620814", \
            "-0.000735706, -0.000859552, -0.000825923, -0.000776072, -0.000723258, -0.000678306, -0.000644916", \
            "-2.12901e-05, -0.000585174, -0.000656967, -0.000691925, -0.000693275, -0.000674538, -0.00065032" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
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
  cell (VBB_INV_X1) {
    area : 29.0304;
    cell_leakage_power : 53.137;
    leakage_power () {
      value : 32.1333;
      when : "!A & !S & SB";
    }
    leakage_power () {
      value : 53.137;
      when : "A & !S & SB";
    }
    leakage_power () {
      value : 19.1019;
      when : "!A & S & !SB";
    }
    leakage_power () {
      value : 28.0686;
      when : "A & S & !SB";
    }
    leakage_power () {
      value : 27.3079;
      when : "!A & !S & !SB";
    }
    leakage_power () {
      value : 44.3777;
      when : "A & !S & !SB";
    }
    leakage_power () {
      value : 23.9273;
      when : "!A & S & SB";
    }
    leakage_power () {
      value : 36.8279;
      when : "A & S & SB";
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
      capacitance : 0.00447699;
      rise_capacitance : 0.00444685;
      fall_capacitance : 0.00447699;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00115638;
      rise_capacitance : 0.00115536;
      fall_capacitance : 0.00115638;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000517188, -0.000517136, -0.000517066, -0.000517148, -0.000517146, -0.00051715, -0.00051716");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000872046, 0.000872003, 0.000872169, 0.000872509, 0.000872708, 0.000872806, 0.000873116");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00122528;
      rise_capacitance : 0.00122528;
      fall_capacitance : 0.00122208;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000517188, -0.000517136, -0.000517066, -0.000517148, -0.000517146, -0.00051715, -0.00051716");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000872046, 0.000872003, 0.000872169, 0.000872509, 0.000872708, 0.000872806, 0.000873116");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.103552;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!S & SB";
        sdf_cond : "!S & SB";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0676632, 0.261411, 0.394186, 0.613425, 0.980268, 1.59148, 2.61004", \
            "0.0986647, 0.294526, 0.427781, 0.647375, 1.01446, 1.62583, 2.64449", \
            "0.12718, 0.325674, 0.459193, 0.679043, 1.04633, 1.65785, 2.67659", \
            "0.165693, 0.387759, 0.521512, 0.741664, 1.10924, 1.72099, 2.7399", \
            "0.213279, 0.511421, 0.646538, 0.866926, 1.23481, 1.84687, 2.86604", \
            "0.266459, 0.697427, 0.880276, 1.11791, 1.4862, 2.09853, 3.11797", \
            "0.327277, 0.940069, 1.20307, 1.54392, 1.98613, 2.60295, 3.6226" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0464447, 0.308061, 0.490068, 0.790902, 1.29452, 2.13374, 3.5323", \
            "0.0470364, 0.308048, 0.490066, 0.790894, 1.29452, 2.13374, 3.5323", \
            "0.0584527, 0.308093, 0.49004, 0.790904, 1.29452, 2.13374, 3.5323", \
            "0.0832496, 0.310656, 0.490065, 0.790897, 1.29452, 2.13374, 3.5323", \
            "0.123777, 0.352963, 0.507836, 0.79178, 1.29452, 2.13374, 3.5323", \
            "0.190966, 0.485773, 0.618643, 0.856378, 1.30852, 2.13374, 3.5323", \
            "0.297809, 0.70397, 0.879797, 1.11414, 1.48542, 2.19999, 3.53285" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0562615, 0.207717, 0.311314, 0.482365, 0.768548, 1.24535, 2.0399", \
            "0.0890348, 0.242547, 0.34647, 0.517749, 0.804083, 1.28098, 2.07559", \
            "0.117628, 0.276172, 0.380318, 0.551782, 0.838251, 1.31524, 2.1099", \
            "0.15758, 0.343577, 0.447989, 0.619712, 0.906402, 1.38355, 2.17832", \
            "0.210122, 0.473893, 0.583753, 0.755799, 1.04278, 1.52018, 2.31513", \
            "0.275996, 0.665715, 0.824799, 1.0274, 1.31553, 1.79324, 2.58843", \
            "0.363618, 0.928865, 1.16301, 1.46154, 1.84305, 2.33987, 3.13543" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0351698, 0.229688, 0.365454, 0.589802, 0.965387, 1.59124, 2.63422", \
            "0.0368003, 0.229694, 0.365453, 0.589799, 0.965386, 1.59124, 2.63422", \
            "0.0489683, 0.22972, 0.365457, 0.589802, 0.965387, 1.59124, 2.63422", \
            "0.0728653, 0.235452, 0.365508, 0.589809, 0.965387, 1.59124, 2.63422", \
            "0.113385, 0.284614, 0.391728, 0.59448, 0.965378, 1.59124, 2.63422", \
            "0.181086, 0.41551, 0.514234, 0.674322, 0.992635, 1.59125, 2.63422", \
            "0.28808, 0.624394, 0.762428, 0.942252, 1.19611, 1.69067, 2.64491" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "S & !SB";
        sdf_cond : "S & !SB";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0615191, 0.303978, 0.471505, 0.748457, 1.21211, 1.98481, 3.27261", \
            "0.0949444, 0.339865, 0.50779, 0.785013, 1.24885, 2.02166, 3.30953", \
            "0.12703, 0.374917, 0.543105, 0.820541, 1.28453, 2.05745, 3.34539", \
            "0.17285, 0.445578, 0.614022, 0.891736, 1.35596, 2.12906, 3.41712", \
            "0.233503, 0.588162, 0.756709, 1.03462, 1.4991, 2.27243, 3.56068", \
            "0.308463, 0.844811, 1.04267, 1.32108, 1.78563, 2.5591, 3.84752", \
            "0.399295, 1.20404, 1.5069, 1.87908, 2.36006, 3.13351, 4.4218" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0516185, 0.388708, 0.623426, 1.01163, 1.66164, 2.74499, 4.55059", \
            "0.0538443, 0.388705, 0.623424, 1.01161, 1.66162, 2.74498, 4.55058", \
            "0.068149, 0.388705, 0.623423, 1.0116, 1.66162, 2.74498, 4.55057", \
            "0.102153, 0.388714, 0.623419, 1.01161, 1.66162, 2.74498, 4.55057", \
            "0.155945, 0.417051, 0.628125, 1.01161, 1.66162, 2.74497, 4.55057", \
            "0.238078, 0.548151, 0.712613, 1.03956, 1.66162, 2.74497, 4.55056", \
            "0.357037, 0.828886, 1.00266, 1.25495, 1.76408, 2.75482, 4.55056" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0516178, 0.242831, 0.375209, 0.594067, 0.960481, 1.57115, 2.5889", \
            "0.0877161, 0.281163, 0.413794, 0.632826, 0.999351, 1.61007, 2.62786", \
            "0.120287, 0.318566, 0.451393, 0.670568, 1.0372, 1.64798, 2.66581", \
            "0.16797, 0.393788, 0.526828, 0.746209, 1.113, 1.7239, 2.7418", \
            "0.234805, 0.545214, 0.67834, 0.89789, 1.26486, 1.87591, 2.89392", \
            "0.324749, 0.804878, 0.977539, 1.20166, 1.56864, 2.17978, 3.19788", \
            "0.44626, 1.17912, 1.44779, 1.77438, 2.17751, 2.78837, 3.80628" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0392135, 0.293011, 0.469984, 0.762731, 1.25289, 2.06983, 3.4314", \
            "0.0423785, 0.293037, 0.470012, 0.762728, 1.25289, 2.06982, 3.43139", \
            "0.0573165, 0.293014, 0.47001, 0.762737, 1.25289, 2.06982, 3.43139", \
            "0.088757, 0.294161, 0.470008, 0.762723, 1.25289, 2.06982, 3.43139", \
            "0.140063, 0.329624, 0.480197, 0.762736, 1.25289, 2.06982, 3.43139", \
            "0.219949, 0.467205, 0.576486, 0.805262, 1.25584, 2.06983, 3.43139", \
            "0.338237, 0.730076, 0.865312, 1.04103, 1.38846, 2.09791, 3.43139" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S & SB";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00730986, 0.00753155, 0.00756016, 0.00758512, 0.0076101, 0.00763114, 0.00764541", \
            "0.0069658, 0.00738575, 0.00745683, 0.00751263, 0.0075573, 0.00759274, 0.007619", \
            "0.00689523, 0.00729358, 0.00738771, 0.00746523, 0.00752729, 0.00757473, 0.0076082", \
            "0.00689738, 0.0071793, 0.00728654, 0.0073865, 0.00747089, 0.00753873, 0.00758659", \
            "0.00703231, 0.00711256, 0.00719497, 0.00729337, 0.00739287, 0.00748111, 0.00754698", \
            "0.00752895, 0.0072615, 0.00725878, 0.0072913, 0.00735445, 0.00743309, 0.00750615", \
            "0.00901043, 0.00805584, 0.00785573, 0.00769973, 0.00760159, 0.00755807, 0.0075625" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00022589, -6.1976e-05, -4.79571e-05, -3.71937e-05, -2.86424e-05, -2.16731e-05, -1.573e-05", \
            "-0.000600903, -0.000193139, -0.000141532, -0.000104575, -7.86542e-05, -6.06522e-05, -4.764e-05", \
            "-0.000693704, -0.000281145, -0.000205626, -0.000148896, -0.000108389, -8.05471e-05, -6.11971e-05", \
            "-0.000727721, -0.000398095, -0.00030089, -0.000219218, -0.000156919, -0.000112747, -8.2257e-05", \
            "-0.000608276, -0.000484015, -0.000396176, -0.000304671, -0.000223076, -0.00015944, -0.000113431", \
            "-9.25071e-05, -0.000355222, -0.000349964, -0.000310665, -0.000252578, -0.00019189, -0.000140057", \
            "0.0014313, 0.000433104, 0.000231828, 7.91864e-05, -1.37032e-05, -5.60304e-05, -6.57194e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S & !SB";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00500375, 0.00515803, 0.00516701, 0.00517262, 0.00517665, 0.00517897, 0.00518003", \
            "0.00475338, 0.00508579, 0.00512297, 0.00514802, 0.00516465, 0.00517537, 0.00518122", \
            "0.00468939, 0.00503059, 0.00508649, 0.00512702, 0.00515505, 0.00517296, 0.00518362", \
            "0.00467085, 0.00494611, 0.00502049, 0.00508118, 0.00512625, 0.00515736, 0.00517762", \
            "0.00472854, 0.0048645, 0.00493756, 0.00501157, 0.00507584, 0.00512376, 0.00515722", \
            "0.00496798, 0.00487709, 0.00490515, 0.00495612, 0.00501823, 0.00507815, 0.00512481", \
            "0.00560702, 0.00516987, 0.00509377, 0.00505054, 0.00504581, 0.00506973, 0.00510679" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000495625, -0.000381625, -0.000375499, -0.000371873, -0.000370034, -0.000369405, -0.0003701", \
            "-0.000813854, -0.000498838, -0.000468991, -0.000449195, -0.000436503, -0.000428565, -0.000423963", \
            "-0.000914285, -0.000565592, -0.000518539, -0.000485775, -0.000464011, -0.000450113, -0.000441697", \
            "-0.000967519, -0.000658984, -0.000591298, -0.000539569, -0.000502984, -0.0004787, -0.000463441", \
            "-0.00091219, -0.000755859, -0.000680965, -0.000612387, -0.000557591, -0.000518249, -0.00049211", \
            "-0.000630765, -0.000764892, -0.000728942, -0.000674186, -0.000615399, -0.000564736, -0.000526997", \
            "0.000116285, -0.000480749, -0.0005597, -0.000597258, -0.000596779, -0.000573407, -0.000544034" \
          );
        }
      }
    }
  }
}
