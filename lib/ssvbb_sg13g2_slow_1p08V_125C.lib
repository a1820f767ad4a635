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
      capacitance : 0.00346935;
      rise_capacitance : 0.00346935;
      fall_capacitance : 0.00346929;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00102458;
      rise_capacitance : 0.00101694;
      fall_capacitance : 0.00102458;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000446858, -0.000470613, -0.000476837, -0.000482233, -0.00048684, -0.000490785, -0.000494316");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000536579, 0.000536999, 0.000536929, 0.000536847, 0.000536849, 0.000536857, 0.000536885");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000985472;
      rise_capacitance : 0.000985472;
      fall_capacitance : 0.000976472;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000446858, -0.000470613, -0.000476837, -0.000482233, -0.00048684, -0.000490785, -0.000494316");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000536579, 0.000536999, 0.000536929, 0.000536847, 0.000536849, 0.000536857, 0.000536885");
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
            "0.0520401, 0.349241, 0.554746, 0.894506, 1.46334, 2.41137, 3.99138", \
            "0.0843849, 0.383182, 0.588975, 0.928933, 1.4979, 2.446, 4.02606", \
            "0.111952, 0.417023, 0.622987, 0.963088, 1.53216, 2.48033, 4.06043", \
            "0.14969, 0.485436, 0.691503, 1.03175, 1.60096, 2.54923, 4.12941", \
            "0.197953, 0.623839, 0.82963, 1.16981, 1.73906, 2.68742, 4.26767", \
            "0.256076, 0.883377, 1.10762, 1.44714, 2.01593, 2.96406, 4.54423", \
            "0.321842, 1.2472, 1.58649, 2.00179, 2.57233, 3.51918, 5.09848" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0449989, 0.454261, 0.739495, 1.21122, 2.00112, 3.31761, 5.51177", \
            "0.0509226, 0.454249, 0.739497, 1.21122, 2.00112, 3.31761, 5.51177", \
            "0.0701922, 0.454239, 0.739497, 1.21123, 2.00112, 3.31761, 5.51177", \
            "0.104809, 0.454243, 0.739497, 1.21123, 2.00112, 3.31761, 5.51177", \
            "0.159384, 0.478476, 0.741358, 1.21123, 2.00112, 3.31761, 5.51177", \
            "0.241928, 0.6082, 0.816228, 1.22816, 2.00112, 3.31761, 5.51177", \
            "0.369373, 0.918402, 1.11167, 1.42564, 2.07381, 3.31827, 5.51177" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0449592, 0.288526, 0.457112, 0.735853, 1.20253, 1.98031, 3.27658", \
            "0.079454, 0.324705, 0.493505, 0.772387, 1.23916, 2.01699, 3.3133", \
            "0.106958, 0.36034, 0.529267, 0.80825, 1.27509, 2.05297, 3.34931", \
            "0.146602, 0.432206, 0.601188, 0.88026, 1.34719, 2.12513, 3.42151", \
            "0.201015, 0.577438, 0.746029, 1.02495, 1.49184, 2.2698, 3.5662", \
            "0.27342, 0.838909, 1.03748, 1.31556, 1.78178, 2.55937, 3.85559", \
            "0.369089, 1.21122, 1.5156, 1.8865, 2.36481, 3.14054, 4.4356" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0358273, 0.360792, 0.587446, 0.962311, 1.59003, 2.63621, 4.37986", \
            "0.0426229, 0.360792, 0.587443, 0.962303, 1.59002, 2.63621, 4.37986", \
            "0.0616056, 0.360789, 0.587434, 0.962308, 1.59002, 2.63621, 4.37986", \
            "0.0942201, 0.361138, 0.587427, 0.962318, 1.59002, 2.63621, 4.37986", \
            "0.146624, 0.392832, 0.593279, 0.962308, 1.59002, 2.63621, 4.37986", \
            "0.227858, 0.53143, 0.681033, 0.991572, 1.59002, 2.63621, 4.37986", \
            "0.355207, 0.826872, 0.985173, 1.21127, 1.69277, 2.64569, 4.37986" \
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
            "0.073737, 0.478698, 0.758791, 1.22189, 1.99722, 3.28935, 5.44283", \
            "0.10856, 0.517015, 0.797436, 1.26072, 2.03614, 3.32829, 5.48173", \
            "0.144645, 0.553881, 0.834577, 1.29806, 2.0736, 3.36582, 5.51931", \
            "0.201897, 0.627759, 0.908829, 1.37263, 2.14839, 3.44076, 5.59434", \
            "0.281341, 0.776366, 1.05773, 1.52188, 2.29797, 3.59059, 5.74433", \
            "0.383674, 1.07493, 1.35628, 1.82056, 2.59693, 3.88983, 6.04381", \
            "0.507526, 1.58225, 1.94703, 2.41966, 3.19585, 4.48877, 6.64287" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0611517, 0.611124, 0.994069, 1.6274, 2.68784, 4.45517, 7.40067", \
            "0.0612351, 0.611022, 0.993958, 1.62724, 2.68762, 4.4549, 7.40036", \
            "0.0702144, 0.611033, 0.993951, 1.62722, 2.68758, 4.45486, 7.4003", \
            "0.104004, 0.611029, 0.993926, 1.62721, 2.68757, 4.45483, 7.40025", \
            "0.162301, 0.613166, 0.993923, 1.6272, 2.68755, 4.45481, 7.40022", \
            "0.257917, 0.686953, 1.01364, 1.62719, 2.68754, 4.45479, 7.4002", \
            "0.405219, 0.971527, 1.21171, 1.71078, 2.69165, 4.45478, 7.40018" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0628222, 0.388601, 0.614083, 0.986894, 1.61106, 2.65126, 4.38484", \
            "0.100511, 0.429361, 0.655062, 1.02799, 1.65219, 2.69236, 4.42589", \
            "0.138, 0.468506, 0.694422, 1.06749, 1.69177, 2.73199, 4.46554", \
            "0.197538, 0.546859, 0.773073, 1.14637, 1.77082, 2.81114, 4.54475", \
            "0.28449, 0.704156, 0.930623, 1.30421, 1.92891, 2.96941, 4.70312", \
            "0.405875, 1.0186, 1.24619, 1.61985, 2.24474, 3.28544, 5.0193", \
            "0.571559, 1.53596, 1.85737, 2.25268, 2.87722, 3.91783, 5.65173" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0473273, 0.476762, 0.775893, 1.27062, 2.09896, 3.47948, 5.78029", \
            "0.0476337, 0.476647, 0.775755, 1.27043, 2.09873, 3.47921, 5.78", \
            "0.0579562, 0.476657, 0.775747, 1.27041, 2.0987, 3.47917, 5.77995", \
            "0.0892483, 0.47665, 0.775734, 1.2704, 2.09868, 3.47914, 5.7799", \
            "0.143245, 0.482224, 0.775713, 1.27038, 2.09866, 3.47911, 5.77987", \
            "0.232631, 0.565352, 0.806223, 1.27082, 2.09864, 3.4791, 5.77985", \
            "0.37343, 0.847118, 1.01928, 1.37956, 2.11442, 3.47908, 5.77983" \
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
            "0.00284839, 0.00295089, 0.00295499, 0.00295719, 0.00295781, 0.00295687, 0.00295459", \
            "0.00272087, 0.00291306, 0.0029312, 0.00294268, 0.00294914, 0.00295252, 0.00295239", \
            "0.00271108, 0.00288657, 0.00291368, 0.0029325, 0.00294479, 0.00295141, 0.00295344", \
            "0.00273783, 0.00284893, 0.00288413, 0.00291181, 0.00293177, 0.00294379, 0.00294906", \
            "0.00285248, 0.00282624, 0.00285507, 0.00288555, 0.00291113, 0.00292963, 0.00294138", \
            "0.00315901, 0.0028936, 0.00288118, 0.00288682, 0.00290225, 0.00291967, 0.0029325", \
            "0.00388327, 0.00321593, 0.00310792, 0.00302901, 0.00298168, 0.00296022, 0.00295254" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000682675, -0.000592449, -0.000588565, -0.00058586, -0.000583676, -0.000581343, -0.000578576", \
            "-0.000811273, -0.000613553, -0.000596846, -0.000585667, -0.000578048, -0.000572353, -0.000567488", \
            "-0.000832208, -0.000638812, -0.000613365, -0.000595663, -0.000583514, -0.000574881, -0.000568168", \
            "-0.000810146, -0.000674622, -0.000640271, -0.000613988, -0.000595075, -0.000581695, -0.000571865", \
            "-0.000690772, -0.000697538, -0.000666209, -0.000636029, -0.000611135, -0.000592345, -0.000578476", \
            "-0.000369527, -0.000629371, -0.000636964, -0.000628637, -0.000612844, -0.000596307, -0.000582016", \
            "0.000381594, -0.000289223, -0.00039755, -0.000474599, -0.000520567, -0.00054288, -0.000551208" \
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
            "0.00295417, 0.00304882, 0.00305623, 0.00306325, 0.00307055, 0.00307732, 0.00308428", \
            "0.00281335, 0.00303538, 0.00305255, 0.00306458, 0.00307368, 0.00308162, 0.0030875", \
            "0.00276705, 0.00301631, 0.00304261, 0.00306154, 0.00307474, 0.0030829, 0.00309073", \
            "0.00274018, 0.00297783, 0.0030174, 0.00304644, 0.00306715, 0.0030807, 0.00309177", \
            "0.00274228, 0.00292245, 0.00297337, 0.0030158, 0.00304871, 0.00306982, 0.00308737", \
            "0.00281219, 0.00287683, 0.00292289, 0.00297147, 0.00301499, 0.00304915, 0.00307426", \
            "0.00303397, 0.00290612, 0.00291654, 0.00294395, 0.00298121, 0.00302077, 0.00305128" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000476195, -0.000415586, -0.000414232, -0.000414178, -0.000415134, -0.00041683, -0.000419", \
            "-0.000648018, -0.000445275, -0.000432213, -0.000423989, -0.00041895, -0.000415988, -0.000414363", \
            "-0.00072029, -0.000472193, -0.000449827, -0.000435155, -0.000425726, -0.000419819, -0.000416143", \
            "-0.000777762, -0.000517817, -0.000481362, -0.000455932, -0.000438853, -0.000427786, -0.00042067", \
            "-0.000799081, -0.000583284, -0.000531843, -0.000491521, -0.000462388, -0.000442678, -0.000429688", \
            "-0.000745594, -0.000645768, -0.000592641, -0.000541466, -0.000498855, -0.000467313, -0.000445407", \
            "-0.000531811, -0.000636843, -0.000615849, -0.000579371, -0.000536736, -0.00049776, -0.000467008" \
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
      capacitance : 0.00433634;
      rise_capacitance : 0.00431994;
      fall_capacitance : 0.00433634;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0011289;
      rise_capacitance : 0.00112814;
      fall_capacitance : 0.0011289;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000406208, -0.000406216, -0.000406226, -0.000406248, -0.000406259, -0.000406274, -0.000406309");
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
          values ("-0.000406208, -0.000406216, -0.000406226, -0.000406248, -0.000406259, -0.000406274, -0.000406309");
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
            "0.10342, 0.40958, 0.620163, 0.96799, 1.55003, 2.51981, 4.13589", \
            "0.135477, 0.445265, 0.656328, 1.00448, 1.58674, 2.55666, 4.17282", \
            "0.16862, 0.479187, 0.690605, 1.03904, 1.62149, 2.59154, 4.20778", \
            "0.227337, 0.545608, 0.757477, 1.10633, 1.68913, 2.65941, 4.27582", \
            "0.305953, 0.677993, 0.890249, 1.2396, 1.82289, 2.79357, 4.41026", \
            "0.402892, 0.932859, 1.1557, 1.50559, 2.08943, 3.06065, 4.67778", \
            "0.508685, 1.30014, 1.62375, 2.03649, 2.62297, 3.59486, 5.21257" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071806, 0.481523, 0.766168, 1.23673, 2.02437, 3.33683, 5.52398", \
            "0.0718009, 0.481528, 0.766169, 1.23673, 2.02437, 3.33683, 5.52398", \
            "0.0738975, 0.481524, 0.766167, 1.23673, 2.02437, 3.33683, 5.52398", \
            "0.0978628, 0.481502, 0.766181, 1.23673, 2.02437, 3.33682, 5.52398", \
            "0.144832, 0.492186, 0.766201, 1.23672, 2.02437, 3.33682, 5.52398", \
            "0.225026, 0.591282, 0.819004, 1.24593, 2.02437, 3.33682, 5.52398", \
            "0.3603, 0.857173, 1.06747, 1.40974, 2.08076, 3.33685, 5.52398" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0907197, 0.347925, 0.524475, 0.816033, 1.30388, 2.11668, 3.47114", \
            "0.124303, 0.384752, 0.56166, 0.853457, 1.34146, 2.15436, 3.50888", \
            "0.159117, 0.420505, 0.5977, 0.889709, 1.37786, 2.19085, 3.54544", \
            "0.220228, 0.491686, 0.669284, 0.961643, 1.45005, 2.26322, 3.61792", \
            "0.30592, 0.634393, 0.81242, 1.10524, 1.59405, 2.40753, 3.76244", \
            "0.420506, 0.904685, 1.09889, 1.39228, 1.88161, 2.69554, 4.0508", \
            "0.567776, 1.30271, 1.59405, 1.96077, 2.45725, 3.27177, 4.62749" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0580125, 0.388375, 0.617949, 0.997455, 1.63268, 2.69115, 4.45503", \
            "0.0579843, 0.38838, 0.617957, 0.997447, 1.63268, 2.69115, 4.45504", \
            "0.0609034, 0.388377, 0.617957, 0.99744, 1.63268, 2.69116, 4.45503", \
            "0.0856701, 0.388373, 0.617948, 0.997452, 1.63267, 2.69115, 4.45504", \
            "0.132668, 0.402675, 0.618597, 0.997454, 1.63268, 2.69115, 4.45504", \
            "0.213688, 0.507402, 0.679378, 1.01225, 1.63268, 2.69115, 4.45504", \
            "0.349983, 0.765901, 0.934313, 1.18817, 1.70418, 2.69371, 4.45504" \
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
            "0.0947132, 0.47769, 0.743214, 1.18225, 1.9173, 3.14236, 5.18408", \
            "0.129045, 0.5157, 0.781599, 1.22087, 1.95606, 3.18119, 5.22293", \
            "0.164751, 0.552464, 0.818656, 1.25814, 1.99349, 3.2187, 5.26049", \
            "0.230603, 0.626193, 0.892804, 1.33264, 2.06824, 3.29363, 5.33553", \
            "0.323696, 0.774554, 1.04152, 1.48178, 2.21776, 3.44343, 5.48553", \
            "0.446207, 1.07262, 1.33977, 1.78026, 2.51658, 3.74261, 5.785", \
            "0.595138, 1.57633, 1.92713, 2.37886, 3.11526, 4.34143, 6.38405" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0816848, 0.608212, 0.97478, 1.58102, 2.59613, 4.28798, 7.10773", \
            "0.0817094, 0.608165, 0.974736, 1.58099, 2.59609, 4.28792, 7.10766", \
            "0.0858787, 0.608166, 0.974737, 1.58098, 2.59607, 4.28791, 7.10765", \
            "0.116133, 0.608175, 0.974738, 1.58098, 2.59607, 4.2879, 7.10764", \
            "0.18113, 0.610316, 0.974735, 1.58097, 2.59607, 4.2879, 7.10764", \
            "0.287829, 0.684587, 0.996377, 1.58097, 2.59606, 4.28789, 7.10763", \
            "0.455208, 0.969228, 1.19923, 1.6726, 2.60323, 4.28789, 7.10763" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0827494, 0.407627, 0.633061, 1.00582, 1.62993, 2.67007, 4.40359", \
            "0.119741, 0.447812, 0.673506, 1.04642, 1.6706, 2.71075, 4.44424", \
            "0.157505, 0.486769, 0.712696, 1.08577, 1.71006, 2.75027, 4.48379", \
            "0.225944, 0.564866, 0.791139, 1.16449, 1.78896, 2.8293, 4.5629", \
            "0.32699, 0.721795, 0.948401, 1.3221, 1.94687, 2.98742, 4.72115", \
            "0.470306, 1.03662, 1.26356, 1.63741, 2.26245, 3.30325, 5.03719", \
            "0.667972, 1.56256, 1.87753, 2.26979, 2.89456, 3.93536, 5.6694" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0666073, 0.49606, 0.795139, 1.2898, 2.11807, 3.49851, 5.79925", \
            "0.0665431, 0.496015, 0.795131, 1.28979, 2.11804, 3.49847, 5.79921", \
            "0.0716949, 0.496049, 0.795126, 1.28978, 2.11804, 3.49846, 5.7992", \
            "0.101844, 0.496044, 0.795119, 1.28978, 2.11803, 3.49846, 5.79919", \
            "0.163428, 0.500112, 0.795125, 1.28978, 2.11803, 3.49846, 5.79919", \
            "0.265656, 0.578773, 0.822829, 1.28997, 2.11804, 3.49846, 5.79919", \
            "0.427466, 0.858766, 1.03093, 1.39483, 2.13259, 3.49846, 5.79919" \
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
            "0.005849, 0.00597439, 0.00599434, 0.00601351, 0.00603156, 0.00604914, 0.00606655", \
            "0.00560793, 0.00590059, 0.00594224, 0.00597621, 0.00600452, 0.00602858, 0.00604815", \
            "0.00551985, 0.00584817, 0.00590581, 0.0059523, 0.00598936, 0.00601882, 0.00604271", \
            "0.00545934, 0.00576817, 0.0058446, 0.00590924, 0.0059612, 0.00600038, 0.00603183", \
            "0.00545248, 0.00567556, 0.00576042, 0.00584212, 0.00591244, 0.0059689, 0.00601115", \
            "0.00555506, 0.0056247, 0.00568882, 0.00576653, 0.00584733, 0.0059189, 0.00597627", \
            "0.00592879, 0.00573747, 0.005737, 0.00576416, 0.00581321, 0.00587723, 0.00593892" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-3.36768e-05, 5.33694e-05, 6.27946e-05, 7.11077e-05, 7.89677e-05, 8.70308e-05, 9.55953e-05", \
            "-0.000299004, -2.59284e-05, 3.30732e-06, 2.48819e-05, 4.13089e-05, 5.47712e-05, 6.67792e-05", \
            "-0.00039953, -7.71432e-05, -3.26602e-05, 1.79229e-07, 2.43749e-05, 4.28826e-05, 5.80541e-05", \
            "-0.000479, -0.000156206, -9.11196e-05, -4.04925e-05, -2.88093e-06, 2.4825e-05, 4.59956e-05", \
            "-0.000499985, -0.000254506, -0.000174463, -0.000103723, -4.71283e-05, -4.63598e-06, 2.68491e-05", \
            "-0.000399657, -0.000316845, -0.000250511, -0.000176512, -0.000105994, -4.7268e-05, -2.01151e-06", \
            "6.23322e-06, -0.000197726, -0.00020067, -0.000175569, -0.000130385, -7.74575e-05, -2.78848e-05" \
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
            "0.00407747, 0.0041498, 0.00415363, 0.00415619, 0.00415791, 0.00415965, 0.00415881", \
            "0.00392189, 0.00412861, 0.00414572, 0.00415682, 0.00416329, 0.00416719, 0.00416743", \
            "0.00385516, 0.00410289, 0.00413102, 0.00414989, 0.00416111, 0.00416933, 0.00417065", \
            "0.00380056, 0.00405447, 0.00409804, 0.00412976, 0.00415135, 0.00416497, 0.00417061", \
            "0.00377923, 0.00398495, 0.00404245, 0.00409027, 0.00412535, 0.00414978, 0.00416298", \
            "0.00381999, 0.00392161, 0.00397609, 0.00403287, 0.00408308, 0.00412154, 0.00414662", \
            "0.00399434, 0.003932, 0.0039517, 0.00398872, 0.00403525, 0.00408235, 0.00411823" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000271579, -0.00021523, -0.000212702, -0.000211579, -0.00021156, -0.000212382, -0.000213918", \
            "-0.000485489, -0.000292553, -0.000277578, -0.000267725, -0.000261154, -0.00025678, -0.000253636", \
            "-0.000578591, -0.000332655, -0.00030772, -0.000290868, -0.000279533, -0.000272003, -0.000266696", \
            "-0.000661445, -0.000392298, -0.0003522, -0.00032357, -0.000303853, -0.00029068, -0.000281647", \
            "-0.000702187, -0.000472968, -0.000416607, -0.000371753, -0.000338783, -0.000316082, -0.000300587", \
            "-0.000657781, -0.000550409, -0.000492165, -0.0004354, -0.000387477, -0.000351586, -0.000326137", \
            "-0.000437382, -0.000550244, -0.000527381, -0.000486714, -0.000438497, -0.000393979, -0.000358336" \
          );
        }
      }
    }
  }
}
