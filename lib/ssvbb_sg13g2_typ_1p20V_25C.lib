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
      capacitance : 0.00367005;
      rise_capacitance : 0.00366958;
      fall_capacitance : 0.00367005;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00104823;
      rise_capacitance : 0.00104069;
      fall_capacitance : 0.00104823;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000568056, -0.000598313, -0.000605395, -0.00061149, -0.000616655, -0.000620995, -0.000624827");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000680763, 0.00068015, 0.000680077, 0.000679986, 0.000679934, 0.000679934, 0.00067995");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00100423;
      rise_capacitance : 0.00100423;
      fall_capacitance : 0.000996992;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000568056, -0.000598313, -0.000605395, -0.00061149, -0.000616655, -0.000620995, -0.000624827");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000680763, 0.00068015, 0.000680077, 0.000679986, 0.000679934, 0.000679934, 0.00067995");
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
            "0.0357728, 0.224139, 0.354033, 0.56874, 0.928181, 1.5272, 2.52554", \
            "0.0649528, 0.256575, 0.386747, 0.601666, 0.961246, 1.56036, 2.55876", \
            "0.0836344, 0.288974, 0.41923, 0.634253, 0.993923, 1.5931, 2.59154", \
            "0.108483, 0.35473, 0.484866, 0.699878, 1.05961, 1.65885, 2.65735", \
            "0.139788, 0.484302, 0.617504, 0.832181, 1.19171, 1.79087, 2.78935", \
            "0.177752, 0.673678, 0.86257, 1.09823, 1.4571, 2.05562, 3.05369", \
            "0.220898, 0.918798, 1.19841, 1.54834, 1.98677, 2.58781, 3.58438" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296261, 0.291522, 0.474202, 0.776406, 1.28237, 2.12569, 3.53122", \
            "0.0425552, 0.291542, 0.474217, 0.776402, 1.28238, 2.12569, 3.53122", \
            "0.0602329, 0.291537, 0.474232, 0.776392, 1.28239, 2.12569, 3.53122", \
            "0.0876188, 0.299141, 0.474227, 0.776401, 1.28238, 2.1257, 3.53122", \
            "0.12882, 0.355565, 0.501263, 0.779023, 1.28239, 2.12569, 3.53122", \
            "0.192522, 0.510708, 0.632976, 0.857496, 1.30095, 2.1257, 3.53122", \
            "0.295409, 0.759857, 0.933515, 1.15189, 1.50162, 2.20137, 3.5321" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298703, 0.173433, 0.272499, 0.43628, 0.710467, 1.16743, 1.92901", \
            "0.0596409, 0.208289, 0.307526, 0.471428, 0.745697, 1.20271, 1.96433", \
            "0.0786023, 0.242738, 0.342028, 0.505988, 0.780306, 1.23736, 1.99899", \
            "0.104589, 0.312375, 0.411547, 0.57548, 0.849809, 1.30688, 2.06854", \
            "0.139261, 0.44216, 0.551808, 0.715342, 0.989435, 1.44638, 2.20798", \
            "0.184292, 0.627207, 0.791663, 0.994209, 1.26973, 1.72596, 2.4871", \
            "0.241451, 0.876614, 1.12311, 1.42888, 1.80856, 2.28786, 3.04724" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218538, 0.213932, 0.34817, 0.570119, 0.941776, 1.5612, 2.59361", \
            "0.0360942, 0.213936, 0.34817, 0.570118, 0.941776, 1.5612, 2.59361", \
            "0.0519905, 0.213945, 0.34817, 0.570117, 0.941776, 1.5612, 2.59361", \
            "0.0778297, 0.227307, 0.349722, 0.570117, 0.941776, 1.5612, 2.59361", \
            "0.118195, 0.291852, 0.388024, 0.57999, 0.941776, 1.5612, 2.59361", \
            "0.182035, 0.441461, 0.533582, 0.678407, 0.980429, 1.56213, 2.5936", \
            "0.285331, 0.675948, 0.814588, 0.984753, 1.21678, 1.68465, 2.61142" \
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
            "0.0502864, 0.306746, 0.48341, 0.775447, 1.26435, 2.07913, 3.43706", \
            "0.0842079, 0.342776, 0.519829, 0.812123, 1.30119, 2.11605, 3.47402", \
            "0.11274, 0.377873, 0.555178, 0.847677, 1.33689, 2.15186, 3.50988", \
            "0.152441, 0.44859, 0.626127, 0.918884, 1.40832, 2.22346, 3.58159", \
            "0.204081, 0.591315, 0.76886, 1.06177, 1.55143, 2.36678, 3.72508", \
            "0.268147, 0.849949, 1.05528, 1.34827, 1.8379, 2.65334, 4.01178", \
            "0.347604, 1.21344, 1.52754, 1.91119, 2.41245, 3.22759, 4.5858" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0400097, 0.391409, 0.636247, 1.04122, 1.71931, 2.84945, 4.73302", \
            "0.044213, 0.391392, 0.636216, 1.04119, 1.71927, 2.84939, 4.73294", \
            "0.0611202, 0.391387, 0.636222, 1.04118, 1.71926, 2.84939, 4.73293", \
            "0.0909592, 0.391386, 0.636232, 1.04118, 1.71926, 2.84938, 4.73292", \
            "0.139002, 0.418923, 0.640132, 1.04119, 1.71926, 2.84938, 4.73292", \
            "0.211492, 0.549171, 0.721463, 1.06545, 1.71925, 2.84938, 4.73292", \
            "0.317484, 0.831252, 1.01028, 1.2736, 1.81105, 2.85511, 4.73292" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0413795, 0.2332, 0.365593, 0.584466, 0.950897, 1.56158, 2.57936", \
            "0.0776293, 0.27181, 0.40444, 0.62347, 0.989993, 1.60072, 2.61851", \
            "0.105916, 0.309322, 0.442137, 0.661296, 1.02791, 1.63869, 2.65652", \
            "0.147187, 0.384702, 0.517695, 0.737038, 1.1038, 1.71468, 2.73257", \
            "0.203807, 0.536308, 0.669373, 0.888846, 1.25577, 1.86679, 2.88477", \
            "0.278836, 0.791944, 0.967668, 1.1928, 1.5597, 2.17077, 3.18883", \
            "0.380148, 1.15962, 1.43316, 1.76336, 2.16874, 2.77951, 3.79734" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288486, 0.282481, 0.459471, 0.752201, 1.24238, 2.05933, 3.42094", \
            "0.0343401, 0.282411, 0.45943, 0.752169, 1.24232, 2.05927, 3.42085", \
            "0.0501124, 0.282462, 0.459432, 0.752147, 1.24233, 2.05927, 3.42084", \
            "0.0772627, 0.284096, 0.459434, 0.752166, 1.24232, 2.05926, 3.42083", \
            "0.122217, 0.321487, 0.470643, 0.752156, 1.24232, 2.05926, 3.42083", \
            "0.192172, 0.460406, 0.569176, 0.796331, 1.24563, 2.05925, 3.42083", \
            "0.297503, 0.71986, 0.857657, 1.03442, 1.3801, 2.08814, 3.42082" \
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
            "0.00364396, 0.00384352, 0.00385401, 0.00386049, 0.00386461, 0.00386667, 0.00386851", \
            "0.00351458, 0.0037558, 0.00379269, 0.00381848, 0.0038358, 0.00384627, 0.0038541", \
            "0.0035608, 0.00371283, 0.00375992, 0.00379688, 0.0038238, 0.00384146, 0.0038517", \
            "0.00370552, 0.00368426, 0.00372511, 0.00376651, 0.00380099, 0.00382705, 0.00384449", \
            "0.00409368, 0.00376548, 0.00375509, 0.00376745, 0.00379137, 0.00381623, 0.00383607", \
            "0.00500502, 0.00417236, 0.00403705, 0.00394189, 0.00388853, 0.00386539, 0.00386123", \
            "0.0070178, 0.00536928, 0.00500213, 0.00466841, 0.00439245, 0.00419291, 0.00406275" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000966448, -0.000799473, -0.000791716, -0.000786895, -0.000783907, -0.000781997, -0.000780794", \
            "-0.00110816, -0.000855183, -0.000824513, -0.000803724, -0.000790155, -0.0007816, -0.000776158", \
            "-0.00108729, -0.000895221, -0.000853734, -0.000823205, -0.000802168, -0.000788479, -0.000779706", \
            "-0.000951849, -0.000926078, -0.000884604, -0.00084786, -0.000819447, -0.000799586, -0.000786372", \
            "-0.000570152, -0.000861631, -0.000860301, -0.000843871, -0.000822868, -0.000804208, -0.000790083", \
            "0.000343233, -0.000485461, -0.000603493, -0.000682003, -0.000726299, -0.00074772, -0.000757038", \
            "0.0023666, 0.00067562, 0.000317926, 4.11041e-06, -0.000247292, -0.000429098, -0.000551921" \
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
            "0.00379204, 0.00398429, 0.00399435, 0.00400163, 0.0040078, 0.00401369, 0.0040207", \
            "0.00358133, 0.00393161, 0.00396711, 0.00399095, 0.0040066, 0.00401729, 0.0040255", \
            "0.00355551, 0.00388553, 0.00393831, 0.00397607, 0.0040018, 0.00401849, 0.0040303", \
            "0.00355263, 0.00381365, 0.00388298, 0.0039391, 0.0039802, 0.00400888, 0.0040279", \
            "0.00363586, 0.00374692, 0.00381362, 0.00388102, 0.00393939, 0.00398248, 0.00401349", \
            "0.0039135, 0.00377295, 0.00379476, 0.00383864, 0.00389378, 0.00394646, 0.00398947", \
            "0.00462149, 0.00407724, 0.00399298, 0.00394338, 0.00393215, 0.00395004, 0.00397985" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000698164, -0.000572924, -0.000568085, -0.000565546, -0.000564706, -0.000565132, -0.000566872", \
            "-0.000973225, -0.00064393, -0.000616232, -0.000598246, -0.000586938, -0.000580134, -0.000576323", \
            "-0.0010475, -0.000697995, -0.000653662, -0.000623329, -0.000603455, -0.000591033, -0.000583582", \
            "-0.00108327, -0.000778256, -0.000714016, -0.00066557, -0.000631677, -0.000609487, -0.000595591", \
            "-0.00102243, -0.000863063, -0.000791303, -0.000726549, -0.000675342, -0.000639022, -0.000614961", \
            "-0.000755625, -0.000867355, -0.00083076, -0.000777948, -0.00072251, -0.000675499, -0.000640682", \
            "-4.67483e-05, -0.000598484, -0.000667281, -0.000699028, -0.000697089, -0.000675355, -0.000648748" \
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
