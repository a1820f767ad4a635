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
      capacitance : 0.00358564;
      rise_capacitance : 0.0035852;
      fall_capacitance : 0.00358564;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00107802;
      rise_capacitance : 0.00107016;
      fall_capacitance : 0.00107802;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000582754, -0.000613823, -0.000621061, -0.000627282, -0.000632555, -0.000636991, -0.000640907");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000697659, 0.00069704, 0.000697003, 0.00069687, 0.000696866, 0.000696866, 0.000696888");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00103641;
      rise_capacitance : 0.00103641;
      fall_capacitance : 0.00102875;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000582754, -0.000613823, -0.000621061, -0.000627282, -0.000632555, -0.000636991, -0.000640907");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000697659, 0.00069704, 0.000697003, 0.00069687, 0.000696866, 0.000696866, 0.000696888");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.0998662;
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
            "0.0351345, 0.223429, 0.35332, 0.568026, 0.927465, 1.52649, 2.52483", \
            "0.0641113, 0.25589, 0.386051, 0.600963, 0.960536, 1.55964, 2.55804", \
            "0.0825566, 0.288316, 0.418553, 0.633559, 0.993219, 1.59239, 2.59083", \
            "0.10698, 0.354094, 0.484209, 0.699202, 1.05892, 1.65815, 2.65664", \
            "0.137797, 0.483616, 0.616875, 0.83153, 1.19103, 1.79018, 2.78865", \
            "0.175171, 0.672743, 0.861818, 1.0976, 1.45645, 2.05496, 3.05301", \
            "0.217495, 0.917506, 1.19738, 1.54752, 1.98611, 2.58717, 3.58372" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288485, 0.29094, 0.473608, 0.775812, 1.28179, 2.1251, 3.53063", \
            "0.042282, 0.290948, 0.473632, 0.775804, 1.28179, 2.12509, 3.53062", \
            "0.0596845, 0.290933, 0.473641, 0.77579, 1.28179, 2.1251, 3.53063", \
            "0.0868986, 0.298669, 0.473624, 0.775811, 1.28178, 2.1251, 3.53063", \
            "0.127591, 0.355187, 0.500796, 0.778474, 1.28179, 2.1251, 3.53063", \
            "0.190857, 0.510309, 0.632633, 0.857076, 1.30042, 2.1251, 3.53063", \
            "0.293138, 0.759226, 0.933064, 1.15157, 1.50123, 2.20089, 3.53152" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293902, 0.172903, 0.271967, 0.435748, 0.709936, 1.1669, 1.92848", \
            "0.0589429, 0.20778, 0.307013, 0.470913, 0.74518, 1.20219, 1.96381", \
            "0.0776289, 0.242235, 0.34152, 0.505478, 0.779792, 1.23684, 1.99847", \
            "0.10333, 0.31188, 0.411046, 0.574975, 0.849299, 1.30637, 2.06802", \
            "0.137509, 0.441575, 0.551316, 0.714845, 0.98893, 1.44587, 2.20747", \
            "0.181965, 0.626402, 0.791016, 0.993691, 1.26924, 1.72546, 2.48659", \
            "0.238288, 0.875504, 1.12222, 1.42817, 1.808, 2.28737, 3.04674" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0212771, 0.213574, 0.347783, 0.569743, 0.941397, 1.56082, 2.59323", \
            "0.0358245, 0.213576, 0.347783, 0.569743, 0.941397, 1.56082, 2.59323", \
            "0.0515486, 0.213587, 0.347783, 0.569742, 0.941397, 1.56082, 2.59323", \
            "0.0773755, 0.227034, 0.349358, 0.569742, 0.941397, 1.56082, 2.59323", \
            "0.117393, 0.291661, 0.387762, 0.579668, 0.941397, 1.56082, 2.59323", \
            "0.180711, 0.441188, 0.533418, 0.678179, 0.980127, 1.56176, 2.59323", \
            "0.283396, 0.675497, 0.814282, 0.984552, 1.21658, 1.68438, 2.61108" \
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
            "0.0491235, 0.305479, 0.482136, 0.774172, 1.26307, 2.07785, 3.43577", \
            "0.0831487, 0.341542, 0.518572, 0.810855, 1.29991, 2.11477, 3.47273", \
            "0.111373, 0.376675, 0.553946, 0.846423, 1.33562, 2.15057, 3.5086", \
            "0.150704, 0.447452, 0.624939, 0.91766, 1.40707, 2.22219, 3.58031", \
            "0.201875, 0.590243, 0.767739, 1.0606, 1.55022, 2.36553, 3.72381", \
            "0.265486, 0.848704, 1.05423, 1.34717, 1.83674, 2.65213, 4.01054", \
            "0.344476, 1.21188, 1.52622, 1.91007, 2.41138, 3.22645, 4.58461" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391829, 0.390775, 0.635627, 1.04059, 1.71868, 2.84883, 4.7324", \
            "0.0437197, 0.390764, 0.635597, 1.04056, 1.71864, 2.84876, 4.73231", \
            "0.0607489, 0.390762, 0.635587, 1.04056, 1.71864, 2.84876, 4.7323", \
            "0.0902422, 0.390769, 0.635588, 1.04055, 1.71863, 2.84875, 4.7323", \
            "0.138004, 0.418544, 0.63959, 1.04056, 1.71862, 2.84875, 4.73229", \
            "0.210189, 0.549033, 0.721184, 1.06498, 1.71862, 2.84875, 4.73229", \
            "0.315969, 0.830896, 1.0101, 1.2734, 1.81066, 2.85454, 4.73228" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403414, 0.232195, 0.36459, 0.583462, 0.949892, 1.56058, 2.57836", \
            "0.0766545, 0.270838, 0.403459, 0.622482, 0.989, 1.59972, 2.61751", \
            "0.104663, 0.308372, 0.441165, 0.660313, 1.02692, 1.6377, 2.65552", \
            "0.145547, 0.383782, 0.51675, 0.736072, 1.10282, 1.71369, 2.73157", \
            "0.201768, 0.535436, 0.668467, 0.88791, 1.25481, 1.86581, 2.88378", \
            "0.2764, 0.790825, 0.966731, 1.19191, 1.55878, 2.16982, 3.18785", \
            "0.377373, 1.15823, 1.43198, 1.76237, 2.16787, 2.7786, 3.7964" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028587, 0.28212, 0.459102, 0.751829, 1.24201, 2.05898, 3.42058", \
            "0.034439, 0.282068, 0.459073, 0.751805, 1.24196, 2.05891, 3.42048", \
            "0.0503793, 0.282081, 0.459052, 0.751789, 1.24195, 2.0589, 3.42048", \
            "0.0772743, 0.283822, 0.459074, 0.7518, 1.24195, 2.05889, 3.42047", \
            "0.121955, 0.321463, 0.470457, 0.751794, 1.24194, 2.05889, 3.42046", \
            "0.191554, 0.460583, 0.569241, 0.796198, 1.24533, 2.05889, 3.42046", \
            "0.296319, 0.719918, 0.857815, 1.03457, 1.38006, 2.08789, 3.42046" \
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
            "0.00355641, 0.00375172, 0.00376197, 0.00376833, 0.00377221, 0.00377427, 0.00377611", \
            "0.00343471, 0.00366628, 0.00370209, 0.00372704, 0.0037434, 0.00375387, 0.0037605", \
            "0.00348129, 0.00362535, 0.00367076, 0.0037064, 0.0037314, 0.00374906, 0.0037593", \
            "0.00362863, 0.0035993, 0.00363811, 0.00367771, 0.00371099, 0.00373585, 0.00375209", \
            "0.00402007, 0.00368316, 0.00367085, 0.00368117, 0.00370257, 0.00372623, 0.00374487", \
            "0.00493621, 0.00409232, 0.00395545, 0.00385837, 0.00380213, 0.00377779, 0.00377123", \
            "0.00695471, 0.00529164, 0.00492281, 0.00458753, 0.00431085, 0.00410891, 0.00397635" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000978888, -0.000812928, -0.000805332, -0.000800613, -0.000797693, -0.000795822, -0.00079464", \
            "-0.00111572, -0.000867464, -0.000837332, -0.00081692, -0.000803601, -0.000795212, -0.000789866", \
            "-0.0010932, -0.000906582, -0.000865886, -0.000835946, -0.000815321, -0.000801908, -0.000793302", \
            "-0.000955527, -0.000936036, -0.000895649, -0.000859797, -0.000832053, -0.000812658, -0.000799743", \
            "-0.000570462, -0.000869787, -0.000869743, -0.000854511, -0.000834516, -0.000816619, -0.000803021", \
            "0.000347383, -0.000491677, -0.000611062, -0.000690925, -0.000736521, -0.000759061, -0.000769227", \
            "0.00237585, 0.000671564, 0.000312339, -2.88119e-06, -0.000255686, -0.000438857, -0.00056289" \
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
            "0.00369657, 0.00388366, 0.00389402, 0.00390143, 0.0039082, 0.00391529, 0.0039223", \
            "0.0034941, 0.00383153, 0.00386583, 0.00388907, 0.0039046, 0.00391529, 0.0039235", \
            "0.00347352, 0.00378773, 0.00383847, 0.00387503, 0.0038998, 0.00391649, 0.0039283", \
            "0.00347444, 0.00371981, 0.00378614, 0.00383986, 0.0038794, 0.00390688, 0.0039259", \
            "0.00356339, 0.00365836, 0.00372134, 0.00378526, 0.00384099, 0.00388288, 0.00391269", \
            "0.00385068, 0.00368991, 0.003708, 0.00374804, 0.00379898, 0.00384926, 0.00388867", \
            "0.00457246, 0.00400032, 0.00391198, 0.00385854, 0.00384335, 0.00385644, 0.00388385" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000702496, -0.000580894, -0.000576092, -0.000573457, -0.000572398, -0.000572494, -0.000573814", \
            "-0.000967597, -0.000648503, -0.000621664, -0.000604208, -0.000593194, -0.000586503, -0.000582659", \
            "-0.00103817, -0.000700396, -0.000657498, -0.00062813, -0.000608859, -0.000596774, -0.000589455", \
            "-0.00106984, -0.000777314, -0.000715313, -0.000668526, -0.000635767, -0.000614292, -0.000600792", \
            "-0.00100455, -0.000857502, -0.000788741, -0.000726551, -0.000677306, -0.000642341, -0.000619133", \
            "-0.000732312, -0.000856383, -0.000823074, -0.000773565, -0.000721066, -0.00067635, -0.00064314", \
            "-1.87756e-05, -0.00058181, -0.000653797, -0.000689039, -0.00069072, -0.000672298, -0.000648345" \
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
      capacitance : 0.00447397;
      rise_capacitance : 0.00444388;
      fall_capacitance : 0.00447397;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00117675;
      rise_capacitance : 0.00117573;
      fall_capacitance : 0.00117675;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000521551, -0.000521496, -0.000521425, -0.000521507, -0.000521506, -0.000521509, -0.000521522");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000876504, 0.000876461, 0.000876627, 0.000877021, 0.000877166, 0.00087727, 0.000877598");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00125566;
      rise_capacitance : 0.00125566;
      fall_capacitance : 0.00125248;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000521551, -0.000521496, -0.000521425, -0.000521507, -0.000521506, -0.000521509, -0.000521522");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000876504, 0.000876461, 0.000876627, 0.000877021, 0.000877166, 0.00087727, 0.000877598");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.103525;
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
            "0.067998, 0.26175, 0.394527, 0.613769, 0.980614, 1.59183, 2.61039", \
            "0.099006, 0.294868, 0.428127, 0.647723, 1.01481, 1.62619, 2.64484", \
            "0.127617, 0.326022, 0.459543, 0.679395, 1.04669, 1.6582, 2.67695", \
            "0.166318, 0.38811, 0.521867, 0.74202, 1.1096, 1.72135, 2.74027", \
            "0.214174, 0.511797, 0.646892, 0.867284, 1.23517, 1.84723, 2.86641", \
            "0.267738, 0.697969, 0.880708, 1.11827, 1.48656, 2.09889, 3.11833", \
            "0.328938, 0.940821, 1.20368, 1.5444, 1.9865, 2.60331, 3.62296" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0468364, 0.308433, 0.490432, 0.791273, 1.29489, 2.13412, 3.53268", \
            "0.0472894, 0.308398, 0.490432, 0.791267, 1.29489, 2.13412, 3.53268", \
            "0.0586651, 0.308452, 0.490412, 0.791269, 1.2949, 2.13412, 3.53268", \
            "0.0835906, 0.310975, 0.490431, 0.791269, 1.29489, 2.13412, 3.53268", \
            "0.124163, 0.353194, 0.508125, 0.792135, 1.2949, 2.13412, 3.53268", \
            "0.19153, 0.48597, 0.618834, 0.85664, 1.30886, 2.13412, 3.53268", \
            "0.298678, 0.704277, 0.880022, 1.11433, 1.48566, 2.20031, 3.53322" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0565271, 0.207979, 0.311578, 0.482631, 0.768815, 1.24562, 2.04016", \
            "0.0893194, 0.242819, 0.346744, 0.518025, 0.80436, 1.28126, 2.07587", \
            "0.11804, 0.276451, 0.380599, 0.552063, 0.838533, 1.31552, 2.11019", \
            "0.158184, 0.343861, 0.448273, 0.619998, 0.906689, 1.38384, 2.17861", \
            "0.211015, 0.474226, 0.584039, 0.756085, 1.04307, 1.52047, 2.31542", \
            "0.277168, 0.666198, 0.825179, 1.0277, 1.31582, 1.79353, 2.58872", \
            "0.365088, 0.929529, 1.16355, 1.46197, 1.84338, 2.34016, 3.13572" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354141, 0.229943, 0.3657, 0.59005, 0.965639, 1.59149, 2.63448", \
            "0.0370301, 0.229939, 0.365699, 0.590046, 0.965638, 1.59149, 2.63448", \
            "0.0491525, 0.229958, 0.365704, 0.59005, 0.965638, 1.59149, 2.63448", \
            "0.0729597, 0.235651, 0.365758, 0.590059, 0.96564, 1.59149, 2.63448", \
            "0.11358, 0.284713, 0.391897, 0.594703, 0.965632, 1.5915, 2.63447", \
            "0.181402, 0.415596, 0.514292, 0.674448, 0.99283, 1.5915, 2.63448", \
            "0.288822, 0.624564, 0.762538, 0.942328, 1.19621, 1.69084, 2.64514" \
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
            "0.0617985, 0.304229, 0.471756, 0.748707, 1.21236, 1.98506, 3.27286", \
            "0.0952121, 0.340119, 0.508044, 0.785265, 1.2491, 2.02191, 3.30978", \
            "0.127388, 0.375172, 0.543359, 0.820795, 1.28478, 2.0577, 3.34564", \
            "0.173382, 0.445835, 0.614277, 0.891991, 1.35622, 2.12931, 3.41737", \
            "0.234323, 0.588419, 0.756965, 1.03488, 1.49935, 2.27268, 3.56093", \
            "0.309703, 0.845166, 1.04293, 1.32133, 1.78588, 2.55935, 3.84777", \
            "0.401029, 1.20459, 1.5073, 1.87938, 2.36031, 3.13377, 4.42206" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0520712, 0.389099, 0.623817, 1.01201, 1.66203, 2.74538, 4.55098", \
            "0.0541275, 0.389094, 0.623812, 1.01199, 1.66201, 2.74536, 4.55096", \
            "0.0683721, 0.389093, 0.62381, 1.01199, 1.66201, 2.74536, 4.55096", \
            "0.102447, 0.3891, 0.623805, 1.012, 1.66201, 2.74536, 4.55095", \
            "0.156496, 0.417371, 0.628488, 1.012, 1.66201, 2.74536, 4.55095", \
            "0.238818, 0.548403, 0.712915, 1.03991, 1.66201, 2.74536, 4.55095", \
            "0.358184, 0.829224, 1.00293, 1.25523, 1.76442, 2.75519, 4.55095" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0518314, 0.243025, 0.375402, 0.59426, 0.960673, 1.57134, 2.58909", \
            "0.0879398, 0.28136, 0.41399, 0.633022, 0.999546, 1.61027, 2.62805", \
            "0.120584, 0.318764, 0.45159, 0.670765, 1.03739, 1.64818, 2.66601", \
            "0.168453, 0.393987, 0.527026, 0.746406, 1.11319, 1.7241, 2.74199", \
            "0.23554, 0.545414, 0.678538, 0.898087, 1.26505, 1.8761, 2.89412", \
            "0.325858, 0.805184, 0.977764, 1.20186, 1.56884, 2.17998, 3.19808", \
            "0.447853, 1.1796, 1.44815, 1.77464, 2.17771, 2.78857, 3.80648" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0395239, 0.293303, 0.470276, 0.763017, 1.25317, 2.07012, 3.43168", \
            "0.0426321, 0.293324, 0.470301, 0.763017, 1.25318, 2.07011, 3.43168", \
            "0.0574664, 0.293296, 0.470295, 0.763025, 1.25318, 2.07011, 3.43167", \
            "0.0889893, 0.294439, 0.470297, 0.763013, 1.25318, 2.07011, 3.43167", \
            "0.140469, 0.32985, 0.480462, 0.763024, 1.25318, 2.07011, 3.43167", \
            "0.220577, 0.467388, 0.576693, 0.805507, 1.25612, 2.07011, 3.43168", \
            "0.339263, 0.730331, 0.865511, 1.04121, 1.3887, 2.09817, 3.43168" \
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
            "0.007359, 0.00757955, 0.0076084, 0.00763348, 0.0076581, 0.00768034, 0.00769461", \
            "0.00701496, 0.00743399, 0.00750507, 0.00756099, 0.0076053, 0.00764194, 0.0076682", \
            "0.00694335, 0.00734182, 0.00743595, 0.00751359, 0.00757529, 0.00762393, 0.0076574", \
            "0.00694502, 0.0072277, 0.00733478, 0.00743486, 0.00752009, 0.00758673, 0.00763579", \
            "0.00707874, 0.00716072, 0.00724309, 0.00734173, 0.00744207, 0.00752911, 0.00759618", \
            "0.00757308, 0.00730854, 0.00730642, 0.0073393, 0.00740245, 0.00748109, 0.00755415", \
            "0.00905075, 0.0081012, 0.00790205, 0.00774677, 0.00764959, 0.00760943, 0.0076117" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000220026, -5.7743e-05, -4.37181e-05, -3.29252e-05, -2.43307e-05, -1.73116e-05, -1.13185e-05", \
            "-0.000594613, -0.000188828, -0.000137299, -0.000100357, -7.44166e-05, -5.63781e-05, -4.33171e-05", \
            "-0.000688259, -0.000276777, -0.000201362, -0.000144666, -0.000104152, -7.628e-05, -5.68855e-05", \
            "-0.000723012, -0.000393709, -0.000296598, -0.000214971, -0.000152674, -0.00010848, -7.79481e-05", \
            "-0.00060508, -0.000479943, -0.000392067, -0.000300529, -0.000218896, -0.000155214, -0.000109151", \
            "-9.27506e-05, -0.000352264, -0.000346598, -0.00030701, -0.000248704, -0.000187856, -0.000135897", \
            "0.001426, 0.00043365, 0.000233397, 8.15869e-05, -1.06787e-05, -5.255e-05, -6.19109e-05" \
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
            "0.00503758, 0.00519067, 0.00519953, 0.00520514, 0.00520905, 0.00521137, 0.00521363", \
            "0.00478771, 0.00511867, 0.00515573, 0.00518078, 0.00519705, 0.00520777, 0.00521482", \
            "0.00472328, 0.00506347, 0.00511937, 0.00515978, 0.00518745, 0.00520536, 0.00521722", \
            "0.00470443, 0.00497911, 0.00505349, 0.00511394, 0.00515865, 0.00518976, 0.00521002", \
            "0.00476165, 0.00489762, 0.00497068, 0.00504445, 0.00510824, 0.00515736, 0.00519082", \
            "0.00500044, 0.00491021, 0.00493815, 0.00498912, 0.00505183, 0.00511055, 0.00515841", \
            "0.0056384, 0.00520275, 0.00512665, 0.00508354, 0.00507821, 0.00510333, 0.00514039" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000491647, -0.0003789, -0.000372788, -0.000369161, -0.000367303, -0.000366639, -0.000367283", \
            "-0.000809309, -0.000496072, -0.000466292, -0.000446528, -0.00043385, -0.000425914, -0.00042131", \
            "-0.000910238, -0.000562776, -0.000515814, -0.000483095, -0.000461353, -0.000447464, -0.00043905", \
            "-0.000964065, -0.000656114, -0.000588533, -0.000536859, -0.000500306, -0.00047604, -0.000460785", \
            "-0.000909534, -0.000752988, -0.000678172, -0.000609656, -0.000554898, -0.000515575, -0.000489446", \
            "-0.000629198, -0.000762154, -0.00072619, -0.000671453, -0.000612692, -0.000562044, -0.00052432", \
            "0.000116536, -0.000478323, -0.00055712, -0.000594603, -0.000594095, -0.000570723, -0.000541351" \
          );
        }
      }
    }
  }
}
