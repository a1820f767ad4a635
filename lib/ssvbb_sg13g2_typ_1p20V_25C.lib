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
      capacitance : 0.00358413;
      rise_capacitance : 0.00358368;
      fall_capacitance : 0.00358413;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00105162;
      rise_capacitance : 0.00104401;
      fall_capacitance : 0.00105162;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000571718, -0.000601709, -0.000608683, -0.000614682, -0.000619757, -0.000624025, -0.000627791");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000682635, 0.000681992, 0.000681937, 0.000681828, 0.000681806, 0.0006818, 0.000681822");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00101133;
      rise_capacitance : 0.00101133;
      fall_capacitance : 0.0010039;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000571718, -0.000601709, -0.000608683, -0.000614682, -0.000619757, -0.000624025, -0.000627791");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000682635, 0.000681992, 0.000681937, 0.000681828, 0.000681806, 0.0006818, 0.000681822");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.0998852;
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
            "0.0349782, 0.22328, 0.353171, 0.567878, 0.927317, 1.52634, 2.52468", \
            "0.0638812, 0.255741, 0.385903, 0.600815, 0.960389, 1.5595, 2.55789", \
            "0.0822557, 0.288169, 0.418406, 0.633412, 0.993072, 1.59224, 2.59068", \
            "0.106539, 0.353947, 0.484062, 0.699056, 1.05877, 1.658, 2.65649", \
            "0.137187, 0.483449, 0.616729, 0.831383, 1.19089, 1.79003, 2.7885", \
            "0.174353, 0.672494, 0.86163, 1.09745, 1.4563, 2.05481, 3.05286", \
            "0.216386, 0.917138, 1.1971, 1.54731, 1.98596, 2.58703, 3.58357" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285714, 0.29073, 0.4734, 0.775599, 1.28157, 2.12489, 3.53041", \
            "0.0421674, 0.290735, 0.473422, 0.77559, 1.28158, 2.12488, 3.53041", \
            "0.0595552, 0.290717, 0.47343, 0.775576, 1.28158, 2.12489, 3.53042", \
            "0.0866294, 0.298485, 0.473409, 0.7756, 1.28157, 2.12489, 3.53042", \
            "0.127154, 0.355031, 0.500614, 0.778273, 1.28158, 2.12489, 3.53042", \
            "0.190276, 0.510152, 0.632489, 0.856907, 1.30022, 2.12489, 3.53041", \
            "0.292352, 0.758999, 0.932892, 1.15143, 1.50108, 2.2007, 3.53131" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0292749, 0.172789, 0.271853, 0.435635, 0.709822, 1.16678, 1.92837", \
            "0.0587543, 0.207665, 0.306898, 0.470799, 0.745065, 1.20208, 1.96369", \
            "0.0773479, 0.24212, 0.341405, 0.505363, 0.779677, 1.23672, 1.99836", \
            "0.102946, 0.311765, 0.410931, 0.57486, 0.849184, 1.30625, 2.06791", \
            "0.136954, 0.441428, 0.551201, 0.714731, 0.988816, 1.44576, 2.20735", \
            "0.181186, 0.62618, 0.790849, 0.993568, 1.26912, 1.72534, 2.48648", \
            "0.237236, 0.875172, 1.12197, 1.42799, 1.80786, 2.28725, 3.04662" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210536, 0.213425, 0.347626, 0.56959, 0.941242, 1.56067, 2.59307", \
            "0.0356936, 0.213427, 0.347627, 0.569589, 0.941243, 1.56067, 2.59307", \
            "0.0514282, 0.213438, 0.347627, 0.569589, 0.941243, 1.56067, 2.59307", \
            "0.0771776, 0.226909, 0.349206, 0.569589, 0.941243, 1.56067, 2.59307", \
            "0.117078, 0.291561, 0.387639, 0.579528, 0.941243, 1.56067, 2.59307", \
            "0.180215, 0.441063, 0.533329, 0.678069, 0.979993, 1.56161, 2.59307", \
            "0.282688, 0.675313, 0.814145, 0.984451, 1.21648, 1.68425, 2.61093" \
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
            "0.0489439, 0.305308, 0.481966, 0.774003, 1.2629, 2.07768, 3.43561", \
            "0.0829635, 0.341369, 0.518399, 0.810682, 1.29974, 2.1146, 3.47256", \
            "0.11109, 0.376502, 0.553772, 0.84625, 1.33545, 2.1504, 3.50842", \
            "0.15026, 0.447279, 0.624766, 0.917487, 1.4069, 2.22201, 3.58014", \
            "0.201211, 0.590069, 0.767568, 1.06043, 1.55004, 2.36536, 3.72364", \
            "0.264508, 0.848464, 1.05405, 1.34699, 1.83657, 2.65196, 4.01037", \
            "0.343101, 1.21151, 1.52595, 1.90987, 2.4112, 3.22628, 4.58443" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0388411, 0.390488, 0.635344, 1.04031, 1.7184, 2.84855, 4.73212", \
            "0.0435335, 0.390478, 0.635314, 1.04028, 1.71835, 2.84848, 4.73203", \
            "0.0605506, 0.390476, 0.635304, 1.04027, 1.71835, 2.84847, 4.73201", \
            "0.0898706, 0.390485, 0.635298, 1.04026, 1.71834, 2.84847, 4.73201", \
            "0.137556, 0.418302, 0.639312, 1.04027, 1.71834, 2.84846, 4.732", \
            "0.209527, 0.548836, 0.720947, 1.06471, 1.71834, 2.84846, 4.732", \
            "0.315045, 0.830639, 1.00989, 1.27318, 1.81041, 2.85426, 4.732" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402055, 0.232065, 0.364461, 0.583333, 0.949765, 1.56045, 2.57823", \
            "0.076485, 0.270703, 0.403325, 0.622347, 0.988866, 1.59959, 2.61738", \
            "0.104409, 0.308237, 0.441029, 0.660178, 1.02679, 1.63757, 2.65539", \
            "0.145153, 0.383646, 0.516615, 0.735936, 1.10268, 1.71356, 2.73144", \
            "0.201167, 0.5353, 0.668332, 0.887774, 1.25467, 1.86568, 2.88365", \
            "0.275486, 0.790609, 0.966575, 1.19178, 1.55864, 2.16968, 3.18772", \
            "0.376086, 1.1579, 1.43174, 1.76219, 2.16773, 2.77846, 3.79626" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0284044, 0.28192, 0.458901, 0.751629, 1.24182, 2.05878, 3.42039", \
            "0.0343076, 0.281871, 0.458874, 0.751604, 1.24176, 2.0587, 3.42028", \
            "0.0502472, 0.281875, 0.458847, 0.75159, 1.24175, 2.0587, 3.42028", \
            "0.0770551, 0.283631, 0.458874, 0.751599, 1.24175, 2.05869, 3.42027", \
            "0.121569, 0.321309, 0.470276, 0.751594, 1.24174, 2.05869, 3.42026", \
            "0.191015, 0.460448, 0.569095, 0.796022, 1.24513, 2.05868, 3.42026", \
            "0.295537, 0.719727, 0.857672, 1.03444, 1.3799, 2.0877, 3.42026" \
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
            "0.0035316, 0.00372796, 0.00373821, 0.00374457, 0.00374821, 0.00375147, 0.00375211", \
            "0.00341112, 0.0036424, 0.00367821, 0.00370316, 0.0037194, 0.00372987, 0.0037365", \
            "0.00345765, 0.00360147, 0.00364688, 0.00368252, 0.0037074, 0.00372506, 0.0037353", \
            "0.00360559, 0.00357542, 0.00361435, 0.00365383, 0.00368699, 0.00371185, 0.00372809", \
            "0.00399785, 0.00365952, 0.00364709, 0.00365729, 0.00367857, 0.00370223, 0.00372087", \
            "0.00491523, 0.00406892, 0.00393193, 0.00383461, 0.00377813, 0.00375499, 0.00374723", \
            "0.00693531, 0.00526848, 0.00489953, 0.00456401, 0.00428685, 0.00408491, 0.00395235" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000982957, -0.000815914, -0.000808313, -0.000803595, -0.000800675, -0.00079881, -0.000797642", \
            "-0.00111913, -0.000870657, -0.000840513, -0.0008201, -0.000806785, -0.000798398, -0.00079306", \
            "-0.0010962, -0.000909786, -0.000869083, -0.000839145, -0.000818525, -0.000805118, -0.000796518", \
            "-0.000957933, -0.000939202, -0.000898828, -0.000862988, -0.000835258, -0.000815873, -0.000802971", \
            "-0.000571898, -0.000872827, -0.000872854, -0.000857665, -0.0008377, -0.000819827, -0.000806247", \
            "0.000347286, -0.000494464, -0.00061401, -0.000693977, -0.00073964, -0.000762227, -0.000772428", \
            "0.00237737, 0.0006692, 0.000309673, -5.74776e-06, -0.000258686, -0.000441945, -0.000566039" \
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
            "0.00367262, 0.00386038, 0.00387086, 0.00387917, 0.0038854, 0.00389249, 0.0039007", \
            "0.0034692, 0.00380765, 0.00384195, 0.00386531, 0.0038806, 0.00389249, 0.0039007", \
            "0.00344917, 0.00376373, 0.00381459, 0.00385103, 0.0038758, 0.00389369, 0.0039055", \
            "0.00345009, 0.00369581, 0.00376214, 0.00381598, 0.0038554, 0.00388288, 0.0039019", \
            "0.00353939, 0.00363424, 0.00369722, 0.00376126, 0.00381699, 0.00385888, 0.00388869", \
            "0.00382763, 0.00366591, 0.00368388, 0.00372392, 0.00377498, 0.00382526, 0.00386467", \
            "0.00455104, 0.00397632, 0.00388798, 0.00383442, 0.00381815, 0.00383244, 0.00385985" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000705723, -0.000583019, -0.000578207, -0.000575573, -0.000574527, -0.000574648, -0.000575996", \
            "-0.000970671, -0.000650333, -0.000623466, -0.000605998, -0.000594976, -0.000588287, -0.000584437", \
            "-0.00104075, -0.000702139, -0.000659213, -0.000629834, -0.000610562, -0.00059848, -0.000591152", \
            "-0.00107183, -0.000778955, -0.000716931, -0.000670141, -0.000637388, -0.000615924, -0.000602421", \
            "-0.00100599, -0.000859006, -0.000790242, -0.000728063, -0.000678833, -0.000643891, -0.000620694", \
            "-0.000732982, -0.000857729, -0.000824439, -0.000774958, -0.000722486, -0.000677815, -0.000644625", \
            "-1.83047e-05, -0.000582986, -0.000655028, -0.000690306, -0.000692027, -0.000673654, -0.000649739" \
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
      capacitance : 0.00447227;
      rise_capacitance : 0.00444237;
      fall_capacitance : 0.00447227;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00115622;
      rise_capacitance : 0.0011552;
      fall_capacitance : 0.00115622;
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
            "0.0676498, 0.261396, 0.394171, 0.613411, 0.980253, 1.59147, 2.61002", \
            "0.0986502, 0.29451, 0.427765, 0.647358, 1.01444, 1.62582, 2.64447", \
            "0.127162, 0.325657, 0.459176, 0.679025, 1.04631, 1.65783, 2.67657", \
            "0.16567, 0.387742, 0.521495, 0.741646, 1.10922, 1.72097, 2.73989", \
            "0.21325, 0.511403, 0.64652, 0.866908, 1.2348, 1.84685, 2.86602", \
            "0.266428, 0.697406, 0.880258, 1.11789, 1.48618, 2.09851, 3.11795", \
            "0.327255, 0.940047, 1.20305, 1.5439, 1.98611, 2.60293, 3.62258" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046443, 0.308061, 0.490067, 0.790902, 1.29452, 2.13374, 3.5323", \
            "0.0470396, 0.308048, 0.490065, 0.790894, 1.29452, 2.13374, 3.5323", \
            "0.0584581, 0.308093, 0.490039, 0.790904, 1.29452, 2.13374, 3.5323", \
            "0.0832542, 0.310658, 0.490064, 0.790896, 1.29452, 2.13374, 3.5323", \
            "0.123788, 0.352969, 0.50784, 0.79178, 1.29452, 2.13374, 3.5323", \
            "0.190979, 0.485781, 0.618651, 0.856383, 1.30853, 2.13374, 3.5323", \
            "0.297813, 0.703978, 0.879805, 1.11415, 1.48543, 2.2, 3.53285" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0562477, 0.207701, 0.311297, 0.482349, 0.768532, 1.24533, 2.03988", \
            "0.0890237, 0.242531, 0.346454, 0.517733, 0.804067, 1.28097, 2.07557", \
            "0.117616, 0.276158, 0.380303, 0.551766, 0.838235, 1.31522, 2.10989", \
            "0.157567, 0.343564, 0.447974, 0.619697, 0.906387, 1.38354, 2.17831", \
            "0.210107, 0.473879, 0.58374, 0.755784, 1.04277, 1.52016, 2.31511", \
            "0.275978, 0.665701, 0.824785, 1.02739, 1.31552, 1.79323, 2.58842", \
            "0.363595, 0.928849, 1.163, 1.46153, 1.84304, 2.33986, 3.13541" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0351679, 0.229687, 0.365452, 0.5898, 0.965386, 1.59124, 2.63422", \
            "0.0367992, 0.229693, 0.365451, 0.589798, 0.965385, 1.59123, 2.63422", \
            "0.0489677, 0.229719, 0.365455, 0.589801, 0.965386, 1.59123, 2.63422", \
            "0.0728678, 0.235452, 0.365507, 0.589808, 0.965386, 1.59124, 2.63422", \
            "0.113386, 0.284616, 0.391729, 0.594479, 0.965376, 1.59124, 2.63422", \
            "0.181087, 0.415513, 0.514237, 0.674324, 0.992635, 1.59125, 2.63422", \
            "0.28808, 0.624397, 0.762431, 0.942255, 1.19611, 1.69068, 2.64491" \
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
            "0.0615048, 0.303963, 0.47149, 0.748442, 1.21209, 1.98479, 3.2726", \
            "0.0949323, 0.33985, 0.507775, 0.784997, 1.24883, 2.02164, 3.30951", \
            "0.127015, 0.374902, 0.54309, 0.820525, 1.28452, 2.05743, 3.34537", \
            "0.172832, 0.445564, 0.614007, 0.891721, 1.35595, 2.12904, 3.4171", \
            "0.233481, 0.588148, 0.756695, 1.03461, 1.49908, 2.27241, 3.56066", \
            "0.308442, 0.844797, 1.04265, 1.32106, 1.78561, 2.55908, 3.8475", \
            "0.399279, 1.20402, 1.50688, 1.87907, 2.36004, 3.1335, 4.42179" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051616, 0.388707, 0.623426, 1.01163, 1.66164, 2.74499, 4.55059", \
            "0.0538489, 0.388704, 0.623423, 1.01161, 1.66162, 2.74498, 4.55058", \
            "0.0681562, 0.388704, 0.623422, 1.0116, 1.66162, 2.74498, 4.55057", \
            "0.102164, 0.388714, 0.623419, 1.01161, 1.66162, 2.74498, 4.55057", \
            "0.155955, 0.417055, 0.628126, 1.01161, 1.66162, 2.74497, 4.55057", \
            "0.238089, 0.548159, 0.71262, 1.03957, 1.66162, 2.74497, 4.55056", \
            "0.357042, 0.828895, 1.00267, 1.25496, 1.76409, 2.75482, 4.55056" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0516103, 0.242822, 0.3752, 0.594058, 0.960472, 1.57114, 2.58889", \
            "0.0877101, 0.281155, 0.413785, 0.632817, 0.999342, 1.61007, 2.62785", \
            "0.12028, 0.318558, 0.451384, 0.670559, 1.03719, 1.64797, 2.6658", \
            "0.167962, 0.39378, 0.52682, 0.746201, 1.11299, 1.72389, 2.74179", \
            "0.234796, 0.545207, 0.678332, 0.897882, 1.26485, 1.8759, 2.89391", \
            "0.324738, 0.80487, 0.977532, 1.20166, 1.56863, 2.17977, 3.19787", \
            "0.446247, 1.17911, 1.44778, 1.77437, 2.17751, 2.78836, 3.80627" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0392125, 0.29301, 0.469983, 0.762731, 1.25288, 2.06983, 3.4314", \
            "0.0423795, 0.293036, 0.470012, 0.762727, 1.25289, 2.06982, 3.43139", \
            "0.0573202, 0.293014, 0.47001, 0.762737, 1.25289, 2.06982, 3.43139", \
            "0.0887607, 0.294162, 0.470007, 0.762723, 1.25289, 2.06982, 3.43139", \
            "0.140066, 0.329627, 0.480199, 0.762735, 1.25289, 2.06982, 3.43139", \
            "0.219951, 0.467209, 0.576491, 0.805264, 1.25584, 2.06983, 3.43139", \
            "0.338239, 0.730081, 0.865317, 1.04103, 1.38847, 2.09791, 3.43139" \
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
            "0.00730725, 0.00752891, 0.00755752, 0.00758236, 0.0076065, 0.00762874, 0.00764301", \
            "0.00696328, 0.00738311, 0.00745407, 0.00750987, 0.0075537, 0.00759034, 0.0076166", \
            "0.00689277, 0.00729094, 0.00738507, 0.00746247, 0.00752369, 0.00757233, 0.0076058", \
            "0.00689493, 0.00717678, 0.0072839, 0.00738386, 0.00746849, 0.00753513, 0.00758299", \
            "0.0070299, 0.00711004, 0.00719245, 0.00729073, 0.00739047, 0.00747751, 0.00754458", \
            "0.00752669, 0.00725898, 0.00725638, 0.00728878, 0.00735205, 0.00742949, 0.00750255", \
            "0.00900842, 0.00805356, 0.00785345, 0.00769733, 0.00759919, 0.00755567, 0.0075601" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000224978, -6.12377e-05, -4.72275e-05, -3.64698e-05, -2.79222e-05, -2.09552e-05, -1.50131e-05", \
            "-0.000599659, -0.000192269, -0.000140705, -0.000103777, -7.78753e-05, -5.98854e-05, -4.68809e-05", \
            "-0.000692369, -0.000280194, -0.000204739, -0.000148056, -0.000107581, -7.97602e-05, -6.04234e-05", \
            "-0.000726318, -0.000397028, -0.000299911, -0.000218311, -0.000156064, -0.000111929, -8.14625e-05", \
            "-0.000606835, -0.000482817, -0.000395075, -0.000303662, -0.000222146, -0.000158569, -0.000112602", \
            "-9.10467e-05, -0.000353914, -0.000348733, -0.000309529, -0.000251537, -0.000190935, -0.000139169", \
            "0.00143277, 0.00043448, 0.000233156, 8.04502e-05, -1.25323e-05, -5.49578e-05, -6.47372e-05" \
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
            "0.00500143, 0.00515563, 0.00516449, 0.00517022, 0.00517425, 0.00517657, 0.00517883", \
            "0.00475118, 0.00508339, 0.00512057, 0.00514562, 0.00516225, 0.00517297, 0.00517882", \
            "0.00468723, 0.00502819, 0.00508409, 0.00512462, 0.00515265, 0.00517056, 0.00518122", \
            "0.00466874, 0.00494371, 0.00501821, 0.00507878, 0.00512385, 0.00515496, 0.00517522", \
            "0.00472649, 0.00486234, 0.0049354, 0.00500929, 0.00507344, 0.00512136, 0.00515482", \
            "0.00496605, 0.00487505, 0.00490299, 0.00495384, 0.00501583, 0.00507575, 0.00512241", \
            "0.00560518, 0.00516783, 0.00509161, 0.0050485, 0.00504341, 0.00506733, 0.00510439" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00049439, -0.000380508, -0.000374384, -0.000370757, -0.000368911, -0.000368271, -0.000368949", \
            "-0.000812374, -0.000497598, -0.000467773, -0.00044799, -0.000435307, -0.000427373, -0.000422773", \
            "-0.000912737, -0.000564296, -0.000517277, -0.000484535, -0.000462786, -0.000448897, -0.000440485", \
            "-0.000965917, -0.00065761, -0.000589972, -0.000538275, -0.00050172, -0.000477453, -0.000462201", \
            "-0.000910555, -0.000754393, -0.000679556, -0.000611031, -0.000556276, -0.000516961, -0.000490841", \
            "-0.000629111, -0.000763337, -0.00072744, -0.000672742, -0.000614011, -0.000563393, -0.000525687", \
            "0.000117951, -0.00047913, -0.000558114, -0.000595721, -0.000595301, -0.000571988, -0.000542662" \
          );
        }
      }
    }
  }
}
