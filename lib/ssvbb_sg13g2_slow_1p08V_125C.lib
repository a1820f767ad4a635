/* ssvbb_sg13g2_slow_1p08V_125C, written by ssvbb.liberty from ssvbb.characterise; do not edit */
library (ssvbb_sg13g2_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 238.353;
    leakage_power () {
      value : 57.6383;
      when : "!A & !S & SB";
    }
    leakage_power () {
      value : 238.353;
      when : "A & !S & SB";
    }
    leakage_power () {
      value : 25.6942;
      when : "!A & S & !SB";
    }
    leakage_power () {
      value : 149.532;
      when : "A & S & !SB";
    }
    leakage_power () {
      value : 28.065;
      when : "!A & !S & !SB";
    }
    leakage_power () {
      value : 236.85;
      when : "A & !S & !SB";
    }
    leakage_power () {
      value : 55.2675;
      when : "!A & S & SB";
    }
    leakage_power () {
      value : 151.034;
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
      capacitance : 0.00355526;
      rise_capacitance : 0.00355526;
      fall_capacitance : 0.00355521;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00102116;
      rise_capacitance : 0.00101362;
      fall_capacitance : 0.00102116;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000444088, -0.000467949, -0.000474242, -0.000479709, -0.000484381, -0.000488387, -0.000491944");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000535068, 0.000535503, 0.000535434, 0.000535358, 0.000535351, 0.000535356, 0.000535381");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000978231;
      rise_capacitance : 0.000978231;
      fall_capacitance : 0.000969556;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000444088, -0.000467949, -0.000474242, -0.000479709, -0.000484381, -0.000488387, -0.000491944");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000535068, 0.000535503, 0.000535434, 0.000535358, 0.000535351, 0.000535356, 0.000535381");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.0998289;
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
            "0.0533648, 0.350578, 0.55609, 0.895854, 1.46469, 2.41271, 3.99273", \
            "0.0855985, 0.384499, 0.590308, 0.930275, 1.49925, 2.44735, 4.02742", \
            "0.11365, 0.41832, 0.624307, 0.964421, 1.5335, 2.48168, 4.06179", \
            "0.152131, 0.486702, 0.692798, 1.03307, 1.60229, 2.55057, 4.13076", \
            "0.201489, 0.625067, 0.83089, 1.1711, 1.74038, 2.68875, 4.26901", \
            "0.260953, 0.884853, 1.10884, 1.44839, 2.01721, 2.96537, 4.54555", \
            "0.328455, 1.24933, 1.58813, 2.00307, 2.57357, 3.52045, 5.09978" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0460732, 0.455534, 0.740745, 1.21249, 2.00237, 3.31887, 5.51303", \
            "0.0517544, 0.455529, 0.74075, 1.21248, 2.00237, 3.31887, 5.51303", \
            "0.070796, 0.455523, 0.740753, 1.21248, 2.00237, 3.31887, 5.51303", \
            "0.105912, 0.455513, 0.740756, 1.21248, 2.00238, 3.31887, 5.51303", \
            "0.161056, 0.479451, 0.742561, 1.21249, 2.00238, 3.31887, 5.51303", \
            "0.24471, 0.608863, 0.817151, 1.22929, 2.00238, 3.31887, 5.51302", \
            "0.373482, 0.91928, 1.11229, 1.42645, 2.07486, 3.31952, 5.51303" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0460249, 0.289625, 0.458216, 0.73696, 1.20364, 1.98142, 3.27769", \
            "0.0806046, 0.32576, 0.494565, 0.773452, 1.24023, 2.01806, 3.31437", \
            "0.108534, 0.36139, 0.53032, 0.809308, 1.27616, 2.05404, 3.35038", \
            "0.148806, 0.433242, 0.602233, 0.881314, 1.34825, 2.12619, 3.42258", \
            "0.204073, 0.578455, 0.747059, 1.02599, 1.49289, 2.27085, 3.56726", \
            "0.277772, 0.840233, 1.03853, 1.31659, 1.78282, 2.56042, 3.85664", \
            "0.375175, 1.21312, 1.51706, 1.88765, 2.36584, 3.14157, 4.43665" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0367108, 0.361695, 0.588344, 0.963206, 1.59093, 2.63711, 4.38076", \
            "0.0432172, 0.361689, 0.588336, 0.963212, 1.59092, 2.63711, 4.38076", \
            "0.0621187, 0.36168, 0.588322, 0.963219, 1.59092, 2.63711, 4.38076", \
            "0.0949933, 0.361987, 0.588341, 0.963222, 1.59093, 2.63711, 4.38076", \
            "0.148001, 0.393489, 0.594096, 0.963206, 1.59092, 2.63711, 4.38076", \
            "0.230176, 0.5318, 0.681615, 0.992335, 1.59092, 2.63711, 4.38076", \
            "0.358757, 0.827516, 0.985605, 1.21176, 1.69346, 2.64654, 4.38076" \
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
            "0.0759858, 0.480953, 0.761051, 1.22416, 1.99949, 3.29163, 5.44511", \
            "0.11061, 0.519263, 0.7997, 1.263, 2.03842, 3.33057, 5.48402", \
            "0.146645, 0.556098, 0.836823, 1.30032, 2.07588, 3.36811, 5.5216", \
            "0.20473, 0.629915, 0.911039, 1.37487, 2.15066, 3.44305, 5.59663", \
            "0.285252, 0.778428, 1.05987, 1.52408, 2.30021, 3.59286, 5.74662", \
            "0.389057, 1.07688, 1.35832, 1.82268, 2.59911, 3.89207, 6.04607", \
            "0.514588, 1.58484, 1.94912, 2.42165, 3.19794, 4.49093, 6.64509" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062499, 0.612543, 0.995506, 1.62883, 2.68925, 4.45657, 7.40204", \
            "0.0625035, 0.612493, 0.995409, 1.62868, 2.68905, 4.45633, 7.40177", \
            "0.0711456, 0.612487, 0.99539, 1.62866, 2.68902, 4.45629, 7.40172", \
            "0.104779, 0.612453, 0.995382, 1.62865, 2.68901, 4.45626, 7.40168", \
            "0.1636, 0.614478, 0.995373, 1.62864, 2.68899, 4.45624, 7.40165", \
            "0.260072, 0.687703, 1.0148, 1.62864, 2.68898, 4.45623, 7.40163", \
            "0.40852, 0.971916, 1.2123, 1.71175, 2.693, 4.45621, 7.40161" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0647685, 0.390521, 0.616006, 0.988815, 1.61298, 2.65317, 4.38675", \
            "0.102283, 0.431257, 0.656968, 1.0299, 1.6541, 2.69427, 4.4278", \
            "0.140018, 0.470382, 0.696316, 1.06939, 1.69368, 2.73391, 4.46745", \
            "0.200261, 0.5487, 0.774947, 1.14826, 1.77272, 2.81306, 4.54666", \
            "0.288198, 0.705939, 0.932456, 1.30608, 1.9308, 2.97132, 4.70504", \
            "0.410937, 1.02039, 1.24795, 1.62167, 2.2466, 3.28733, 5.02122", \
            "0.578011, 1.53835, 1.85931, 2.2544, 2.87901, 3.91968, 5.65362" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0481412, 0.477707, 0.776852, 1.27156, 2.0999, 3.48041, 5.78121", \
            "0.0485447, 0.477628, 0.776711, 1.27139, 2.09968, 3.48016, 5.78094", \
            "0.0579658, 0.477607, 0.776714, 1.27138, 2.09966, 3.48012, 5.78089", \
            "0.0890734, 0.47761, 0.776705, 1.27136, 2.09964, 3.48009, 5.78085", \
            "0.143448, 0.482955, 0.776694, 1.27135, 2.09962, 3.48007, 5.78083", \
            "0.233424, 0.565536, 0.80677, 1.27174, 2.09961, 3.48006, 5.7808", \
            "0.375402, 0.846911, 1.01923, 1.37995, 2.11521, 3.48005, 5.78079" \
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
            "0.00293998, 0.00304367, 0.00304798, 0.00305017, 0.00305069, 0.00304975, 0.00304747", \
            "0.00280871, 0.00300551, 0.00302408, 0.0030361, 0.0030431, 0.00304648, 0.00304635", \
            "0.00279594, 0.00297805, 0.00300612, 0.0030256, 0.00303767, 0.00304429, 0.0030474", \
            "0.00282152, 0.00293879, 0.00297528, 0.00300404, 0.00302465, 0.00303667, 0.00304302", \
            "0.00293381, 0.00291404, 0.00294438, 0.00297627, 0.00300293, 0.00302251, 0.00303426", \
            "0.00323705, 0.00297925, 0.00296833, 0.00297549, 0.00299297, 0.00301147, 0.00302538", \
            "0.00395651, 0.00329974, 0.00319292, 0.00311541, 0.00307024, 0.00304986, 0.00304326" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000669686, -0.000579187, -0.000575219, -0.000572461, -0.000570236, -0.000567877, -0.000565105", \
            "-0.000800172, -0.000600664, -0.000583674, -0.000572298, -0.000564536, -0.000558758, -0.000553854", \
            "-0.000823063, -0.000626396, -0.000600513, -0.000582494, -0.000570117, -0.000561344, -0.000554555", \
            "-0.000802797, -0.000663046, -0.000628034, -0.000601239, -0.000581945, -0.000568319, -0.000558345", \
            "-0.000685756, -0.000687205, -0.000654984, -0.000624033, -0.000598525, -0.000579314, -0.000565171", \
            "-0.000367548, -0.000620576, -0.000627117, -0.000617785, -0.000601099, -0.000583886, -0.000569107", \
            "0.000379439, -0.000282079, -0.000389283, -0.000465227, -0.000510108, -0.000531451, -0.000539007" \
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
            "0.00305069, 0.00314696, 0.00315366, 0.00315996, 0.0031655, 0.00317344, 0.00317824", \
            "0.00290628, 0.00313524, 0.00315257, 0.00316491, 0.00317304, 0.00317904, 0.00318578", \
            "0.0028573, 0.00311578, 0.00314294, 0.00316139, 0.0031741, 0.00318226, 0.00319009", \
            "0.00282688, 0.00307557, 0.00311676, 0.00314655, 0.00316759, 0.00318114, 0.00319113", \
            "0.00282521, 0.00301728, 0.00307046, 0.00311462, 0.00314807, 0.00317026, 0.00318673", \
            "0.00288995, 0.00296755, 0.00301642, 0.00306759, 0.00311219, 0.00314851, 0.0031747", \
            "0.00310299, 0.00299231, 0.00300575, 0.00303618, 0.00307625, 0.00311797, 0.00314956" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00046816, -0.000406672, -0.000405469, -0.000405672, -0.000406978, -0.000409108, -0.000411759", \
            "-0.000646392, -0.000438556, -0.00042515, -0.000416769, -0.000411714, -0.00040887, -0.000407459", \
            "-0.000721865, -0.000466771, -0.000443734, -0.000428655, -0.000419023, -0.000413087, -0.000409507", \
            "-0.000783004, -0.000514397, -0.000476753, -0.000450512, -0.000432926, -0.000421609, -0.000414419", \
            "-0.000808062, -0.00058284, -0.000529546, -0.000487797, -0.000457663, -0.000437337, -0.000424011", \
            "-0.000758785, -0.000649278, -0.000593742, -0.000540413, -0.000496085, -0.000463341, -0.000440664", \
            "-0.000550249, -0.000644916, -0.000621323, -0.000582172, -0.000537046, -0.000496058, -0.000463846" \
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
    cell_leakage_power : 310.632;
    leakage_power () {
      value : 52.4855;
      when : "!A & !S & SB";
    }
    leakage_power () {
      value : 310.632;
      when : "A & !S & SB";
    }
    leakage_power () {
      value : 20.7821;
      when : "!A & S & !SB";
    }
    leakage_power () {
      value : 151.641;
      when : "A & S & !SB";
    }
    leakage_power () {
      value : 23.1529;
      when : "!A & !S & !SB";
    }
    leakage_power () {
      value : 309.129;
      when : "A & !S & !SB";
    }
    leakage_power () {
      value : 50.1147;
      when : "!A & S & SB";
    }
    leakage_power () {
      value : 153.143;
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
      capacitance : 0.00434101;
      rise_capacitance : 0.00432442;
      fall_capacitance : 0.00434101;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00112906;
      rise_capacitance : 0.0011283;
      fall_capacitance : 0.00112906;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000406208, -0.000406216, -0.000406226, -0.000406247, -0.000406259, -0.000406274, -0.000406309");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000690543, 0.000690579, 0.000690686, 0.000690856, 0.000691169, 0.00069138, 0.000691861");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00119765;
      rise_capacitance : 0.00119765;
      fall_capacitance : 0.00119463;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000406208, -0.000406216, -0.000406226, -0.000406247, -0.000406259, -0.000406274, -0.000406309");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000690543, 0.000690579, 0.000690686, 0.000690856, 0.000691169, 0.00069138, 0.000691861");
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
            "0.103442, 0.409603, 0.620187, 0.968013, 1.55006, 2.51983, 4.13591", \
            "0.135498, 0.445289, 0.656353, 1.00451, 1.58677, 2.55668, 4.17284", \
            "0.168642, 0.479213, 0.690632, 1.03906, 1.62152, 2.59157, 4.20781", \
            "0.227367, 0.545634, 0.757505, 1.10636, 1.68916, 2.65944, 4.27584", \
            "0.305993, 0.67802, 0.890277, 1.23963, 1.82292, 2.7936, 4.41029", \
            "0.402944, 0.932889, 1.15573, 1.50562, 2.08946, 3.06068, 4.67781", \
            "0.508746, 1.30017, 1.62378, 2.03652, 2.62299, 3.59489, 5.2126" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0718084, 0.481524, 0.766169, 1.23673, 2.02437, 3.33683, 5.52398", \
            "0.0717999, 0.481529, 0.76617, 1.23673, 2.02437, 3.33683, 5.52398", \
            "0.0738933, 0.481525, 0.766168, 1.23673, 2.02437, 3.33683, 5.52398", \
            "0.0978543, 0.481503, 0.766182, 1.23673, 2.02437, 3.33683, 5.52398", \
            "0.144816, 0.492182, 0.766202, 1.23672, 2.02437, 3.33682, 5.52398", \
            "0.225003, 0.591269, 0.818997, 1.24593, 2.02437, 3.33683, 5.52398", \
            "0.360272, 0.857156, 1.06746, 1.40973, 2.08076, 3.33685, 5.52398" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0907452, 0.347954, 0.524504, 0.816062, 1.30391, 2.11671, 3.47117", \
            "0.124324, 0.384779, 0.561688, 0.853485, 1.34149, 2.15439, 3.50891", \
            "0.159136, 0.42053, 0.597726, 0.889736, 1.37788, 2.19088, 3.54547", \
            "0.220249, 0.49171, 0.66931, 0.96167, 1.45008, 2.26325, 3.61795", \
            "0.305944, 0.634416, 0.812445, 1.10526, 1.59408, 2.40756, 3.76247", \
            "0.420535, 0.904708, 1.09892, 1.39231, 1.88163, 2.69557, 4.05082", \
            "0.567811, 1.30273, 1.59407, 1.96079, 2.45728, 3.27179, 4.62751" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0580182, 0.388378, 0.617952, 0.997458, 1.63268, 2.69115, 4.45503", \
            "0.0579846, 0.388382, 0.617959, 0.99745, 1.63268, 2.69116, 4.45504", \
            "0.0608993, 0.388379, 0.617959, 0.997443, 1.63268, 2.69116, 4.45504", \
            "0.085666, 0.388375, 0.61795, 0.997455, 1.63267, 2.69116, 4.45504", \
            "0.132664, 0.402674, 0.618599, 0.997457, 1.63268, 2.69116, 4.45504", \
            "0.213684, 0.507395, 0.679375, 1.01225, 1.63268, 2.69116, 4.45504", \
            "0.349981, 0.765894, 0.934305, 1.18816, 1.70418, 2.69371, 4.45504" \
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
            "0.0947359, 0.477714, 0.743238, 1.18227, 1.91733, 3.14238, 5.18411", \
            "0.129066, 0.515724, 0.781623, 1.22089, 1.95609, 3.18121, 5.22295", \
            "0.164771, 0.552487, 0.81868, 1.25817, 1.99351, 3.21873, 5.26052", \
            "0.230627, 0.626216, 0.892828, 1.33266, 2.06826, 3.29365, 5.33555", \
            "0.323728, 0.774576, 1.04155, 1.4818, 2.21778, 3.44345, 5.48555", \
            "0.446248, 1.07264, 1.33979, 1.78028, 2.51661, 3.74264, 5.78503", \
            "0.595181, 1.57636, 1.92715, 2.37889, 3.11529, 4.34146, 6.38407" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0816876, 0.608212, 0.974781, 1.58102, 2.59613, 4.28798, 7.10773", \
            "0.0817083, 0.608165, 0.974737, 1.58099, 2.59609, 4.28792, 7.10766", \
            "0.0858751, 0.608167, 0.974738, 1.58098, 2.59607, 4.28791, 7.10765", \
            "0.116119, 0.608175, 0.974738, 1.58098, 2.59607, 4.2879, 7.10765", \
            "0.181112, 0.610315, 0.974735, 1.58097, 2.59607, 4.2879, 7.10764", \
            "0.287802, 0.684577, 0.996372, 1.58097, 2.59606, 4.28789, 7.10763", \
            "0.455182, 0.969211, 1.19922, 1.67259, 2.60323, 4.28789, 7.10763" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0827624, 0.407642, 0.633076, 1.00584, 1.62994, 2.67008, 4.40361", \
            "0.119752, 0.447827, 0.673521, 1.04644, 1.67062, 2.71077, 4.44425", \
            "0.157515, 0.486783, 0.712711, 1.08579, 1.71007, 2.75029, 4.48381", \
            "0.225955, 0.56488, 0.791154, 1.1645, 1.78898, 2.82932, 4.56291", \
            "0.327004, 0.721808, 0.948415, 1.32212, 1.94688, 2.98743, 4.72117", \
            "0.470323, 1.03663, 1.26357, 1.63742, 2.26247, 3.30327, 5.03721", \
            "0.667993, 1.56257, 1.87754, 2.2698, 2.89457, 3.93538, 5.66942" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066607, 0.496061, 0.79514, 1.2898, 2.11807, 3.49851, 5.79925", \
            "0.0665449, 0.496016, 0.795132, 1.28979, 2.11804, 3.49847, 5.79921", \
            "0.0716928, 0.496049, 0.795126, 1.28978, 2.11804, 3.49846, 5.7992", \
            "0.101839, 0.496045, 0.79512, 1.28978, 2.11804, 3.49846, 5.7992", \
            "0.163422, 0.500111, 0.795125, 1.28978, 2.11803, 3.49846, 5.79919", \
            "0.265649, 0.578767, 0.822826, 1.28997, 2.11804, 3.49846, 5.79919", \
            "0.42746, 0.858757, 1.03092, 1.39483, 2.13259, 3.49846, 5.79919" \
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
            "0.00585115, 0.00597666, 0.00599661, 0.00601567, 0.00603372, 0.0060513, 0.00606871", \
            "0.00560998, 0.00590275, 0.0059444, 0.00597837, 0.00600668, 0.00603074, 0.00605031", \
            "0.00552188, 0.00585033, 0.00590797, 0.00595446, 0.00599152, 0.00602098, 0.00604487", \
            "0.00546133, 0.00577033, 0.00584676, 0.0059114, 0.00596336, 0.00600362, 0.00603399", \
            "0.00545445, 0.00567772, 0.00576258, 0.00584428, 0.0059146, 0.00597106, 0.00601331", \
            "0.00555701, 0.00562675, 0.00569087, 0.00576858, 0.00584949, 0.00592106, 0.00597843", \
            "0.00593061, 0.00573941, 0.00573895, 0.00576611, 0.00581537, 0.00587939, 0.00594108" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-3.43356e-05, 5.28067e-05, 6.22374e-05, 7.05527e-05, 7.84151e-05, 8.64796e-05, 9.50445e-05", \
            "-0.000299921, -2.65805e-05, 2.67798e-06, 2.42676e-05, 4.07042e-05, 5.41728e-05, 6.61848e-05", \
            "-0.000400536, -7.78455e-05, -3.33255e-05, -4.60544e-07, 2.3752e-05, 4.22705e-05, 5.74489e-05", \
            "-0.000480085, -0.000156985, -9.18412e-05, -4.11719e-05, -3.53077e-06, 2.41945e-05, 4.53775e-05", \
            "-0.000501129, -0.000255386, -0.000175268, -0.000104466, -4.78222e-05, -5.29592e-06, 2.62116e-05", \
            "-0.000400834, -0.000317833, -0.000251421, -0.000177345, -0.000106758, -4.79773e-05, -2.68203e-06", \
            "5.04167e-06, -0.000198801, -0.000201689, -0.000176509, -0.000131246, -7.82439e-05, -2.8612e-05" \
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
            "0.00407938, 0.00415174, 0.00415568, 0.00415814, 0.00416007, 0.00416181, 0.00416097", \
            "0.00392373, 0.00413056, 0.00414778, 0.00415876, 0.00416545, 0.00416935, 0.00416959", \
            "0.00385696, 0.00410483, 0.00413296, 0.00415194, 0.00416327, 0.00417149, 0.00417281", \
            "0.00380232, 0.00405641, 0.00409998, 0.00413171, 0.00415243, 0.00416713, 0.00417277", \
            "0.00378097, 0.00398678, 0.00404429, 0.00409221, 0.00412751, 0.00415194, 0.00416514", \
            "0.00382169, 0.00392345, 0.00397793, 0.00403471, 0.00408416, 0.0041237, 0.0041477", \
            "0.00399596, 0.00393373, 0.00395343, 0.00399055, 0.00403741, 0.00408451, 0.00412039" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000272529, -0.000216121, -0.000213597, -0.000212485, -0.000212481, -0.000213327, -0.00021489", \
            "-0.000486628, -0.00029353, -0.000278544, -0.000268687, -0.000262114, -0.000257743, -0.000254605", \
            "-0.000579799, -0.000333671, -0.000308719, -0.000291855, -0.000280515, -0.000272984, -0.000267678", \
            "-0.000662714, -0.000393367, -0.000353241, -0.00032459, -0.000304862, -0.000291682, -0.000282647", \
            "-0.000703501, -0.000474107, -0.000417705, -0.000372819, -0.000339828, -0.000317111, -0.000301609", \
            "-0.000659122, -0.000551627, -0.000493335, -0.000436527, -0.000388569, -0.000352652, -0.000327188", \
            "-0.000438739, -0.000551531, -0.000528628, -0.000487915, -0.000439653, -0.000395096, -0.000359425" \
          );
        }
      }
    }
  }
}
