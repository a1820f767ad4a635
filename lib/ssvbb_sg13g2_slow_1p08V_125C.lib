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
      capacitance : 0.00347884;
      rise_capacitance : 0.00347884;
      fall_capacitance : 0.00347878;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00102472;
      rise_capacitance : 0.00101708;
      fall_capacitance : 0.00102472;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000446846, -0.000470603, -0.000476828, -0.000482226, -0.000486833, -0.000490779, -0.000494311");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000536582, 0.000537003, 0.000536933, 0.000536851, 0.000536853, 0.00053686, 0.000536889");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000985426;
      rise_capacitance : 0.000985426;
      fall_capacitance : 0.000976426;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000446846, -0.000470603, -0.000476828, -0.000482226, -0.000486833, -0.000490779, -0.000494311");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000536582, 0.000537003, 0.000536933, 0.000536851, 0.000536853, 0.00053686, 0.000536889");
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
            "0.05219, 0.349398, 0.554904, 0.894665, 1.4635, 2.41153, 3.99154", \
            "0.0845156, 0.383334, 0.589129, 0.929089, 1.49805, 2.44616, 4.02622", \
            "0.112122, 0.417171, 0.623139, 0.963241, 1.53231, 2.48048, 4.06059", \
            "0.149927, 0.485578, 0.69165, 1.0319, 1.60111, 2.54939, 4.12956", \
            "0.198264, 0.623975, 0.829771, 1.16996, 1.73921, 2.68757, 4.26782", \
            "0.256482, 0.883531, 1.10775, 1.44728, 2.01608, 2.96421, 4.54438", \
            "0.322378, 1.24741, 1.58666, 2.00193, 2.57247, 3.51933, 5.09863" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0450788, 0.454357, 0.739589, 1.21131, 2.00121, 3.3177, 5.51187", \
            "0.0509778, 0.454346, 0.739591, 1.21132, 2.00121, 3.3177, 5.51186", \
            "0.0702295, 0.454337, 0.739592, 1.21132, 2.00122, 3.3177, 5.51186", \
            "0.104886, 0.454335, 0.739592, 1.21132, 2.00122, 3.31771, 5.51186", \
            "0.159502, 0.478539, 0.741445, 1.21133, 2.00122, 3.31771, 5.51186", \
            "0.242124, 0.608235, 0.816286, 1.22824, 2.00122, 3.31771, 5.51186", \
            "0.369674, 0.918454, 1.1117, 1.42568, 2.07388, 3.31837, 5.51186" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0450768, 0.288653, 0.45724, 0.735981, 1.20266, 1.98044, 3.27671", \
            "0.0795729, 0.324829, 0.493631, 0.772514, 1.23929, 2.01712, 3.31343", \
            "0.107111, 0.360462, 0.529391, 0.808376, 1.27522, 2.0531, 3.34944", \
            "0.146805, 0.432323, 0.601309, 0.880384, 1.34732, 2.12526, 3.42164", \
            "0.201283, 0.577548, 0.746144, 1.02507, 1.49197, 2.26992, 3.56633", \
            "0.273786, 0.839044, 1.0376, 1.31568, 1.7819, 2.5595, 3.85571", \
            "0.369585, 1.2114, 1.51575, 1.88662, 2.36493, 3.14066, 4.43573" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0359062, 0.360868, 0.587521, 0.962386, 1.5901, 2.63628, 4.37994", \
            "0.0426683, 0.360867, 0.587518, 0.962378, 1.5901, 2.63629, 4.37994", \
            "0.0616407, 0.360863, 0.587508, 0.962384, 1.59009, 2.63629, 4.37993", \
            "0.0942721, 0.361206, 0.587504, 0.962393, 1.5901, 2.63628, 4.37993", \
            "0.146725, 0.392874, 0.593344, 0.962383, 1.5901, 2.63629, 4.37994", \
            "0.228016, 0.531444, 0.681066, 0.991628, 1.5901, 2.63629, 4.37994", \
            "0.355466, 0.826907, 0.985191, 1.21129, 1.69282, 2.64575, 4.37993" \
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
            "0.0739464, 0.47892, 0.759013, 1.22211, 1.99744, 3.28957, 5.44306", \
            "0.108751, 0.517233, 0.797656, 1.26095, 2.03636, 3.32851, 5.48196", \
            "0.144847, 0.554095, 0.834795, 1.29828, 2.07382, 3.36604, 5.51953", \
            "0.202164, 0.627966, 0.909042, 1.37284, 2.14861, 3.44098, 5.59456", \
            "0.281715, 0.776565, 1.05793, 1.52209, 2.29819, 3.59081, 5.74455", \
            "0.384207, 1.07512, 1.35648, 1.82077, 2.59714, 3.89005, 6.04402", \
            "0.508268, 1.5825, 1.94723, 2.41985, 3.19605, 4.48897, 6.64308" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0612599, 0.61125, 0.994195, 1.62753, 2.68796, 4.4553, 7.4008", \
            "0.0613434, 0.611153, 0.994087, 1.62737, 2.68775, 4.45503, 7.40049", \
            "0.0702405, 0.611163, 0.994079, 1.62735, 2.68771, 4.45498, 7.40042", \
            "0.104042, 0.611156, 0.994051, 1.62734, 2.68769, 4.45496, 7.40038", \
            "0.162407, 0.613282, 0.994049, 1.62733, 2.68768, 4.45493, 7.40035", \
            "0.258112, 0.687015, 1.01374, 1.62732, 2.68767, 4.45492, 7.40032", \
            "0.405543, 0.971552, 1.21176, 1.71086, 2.69177, 4.4549, 7.4003" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0629836, 0.388771, 0.614255, 0.987067, 1.61123, 2.65143, 4.38502", \
            "0.100654, 0.429529, 0.655232, 1.02816, 1.65236, 2.69253, 4.42606", \
            "0.138163, 0.468671, 0.69459, 1.06766, 1.69194, 2.73217, 4.46571", \
            "0.19776, 0.547019, 0.773238, 1.14654, 1.77099, 2.81132, 4.54492", \
            "0.284802, 0.70431, 0.930782, 1.30438, 1.92908, 2.96958, 4.70329", \
            "0.406331, 1.01876, 1.24634, 1.62001, 2.24491, 3.28561, 5.01947", \
            "0.572224, 1.53617, 1.85754, 2.25283, 2.87737, 3.91799, 5.6519" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0474051, 0.476862, 0.775994, 1.27072, 2.09906, 3.47958, 5.78039", \
            "0.0477413, 0.476748, 0.775853, 1.27053, 2.09883, 3.47931, 5.7801", \
            "0.0579929, 0.476756, 0.775847, 1.27051, 2.0988, 3.47927, 5.78005", \
            "0.0892836, 0.47675, 0.775834, 1.2705, 2.09878, 3.47924, 5.78", \
            "0.143338, 0.482305, 0.775814, 1.27048, 2.09876, 3.47921, 5.77997", \
            "0.232792, 0.565383, 0.806288, 1.27092, 2.09874, 3.4792, 5.77995", \
            "0.373711, 0.847132, 1.0193, 1.37961, 2.11451, 3.47918, 5.77993" \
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
            "0.00285832, 0.00296126, 0.00296547, 0.00296755, 0.00296861, 0.00296767, 0.00296539", \
            "0.00273008, 0.00292332, 0.00294146, 0.00295305, 0.00295994, 0.00296332, 0.00296319", \
            "0.00271993, 0.00289651, 0.00292383, 0.00294276, 0.00295451, 0.00296113, 0.00296424", \
            "0.00274656, 0.00285865, 0.00289407, 0.00292196, 0.00294149, 0.00295351, 0.00295986", \
            "0.00286099, 0.00283563, 0.00286468, 0.00289538, 0.00292193, 0.00294043, 0.0029511", \
            "0.00316729, 0.00290267, 0.00289046, 0.00289644, 0.00291197, 0.00292939, 0.0029433", \
            "0.00389122, 0.00322478, 0.00311689, 0.00303819, 0.0029914, 0.00296994, 0.00296226" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000683425, -0.000592753, -0.000588848, -0.00058613, -0.000583938, -0.0005816, -0.000578829", \
            "-0.000812818, -0.000614041, -0.00059724, -0.000585999, -0.000578341, -0.000572623, -0.000567743", \
            "-0.00083407, -0.000639467, -0.000613873, -0.000596068, -0.000583852, -0.000575177, -0.000568437", \
            "-0.00081225, -0.000675551, -0.000640978, -0.000614529, -0.000595501, -0.000582046, -0.000572168", \
            "-0.000693103, -0.00069884, -0.000667228, -0.000636805, -0.000611722, -0.000592801, -0.000578846", \
            "-0.000372098, -0.000631062, -0.000638377, -0.000629757, -0.000613699, -0.000596951, -0.000582511", \
            "0.000378725, -0.000291237, -0.000399344, -0.000476125, -0.000521794, -0.000543822, -0.000551919" \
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
            "0.00296415, 0.00305919, 0.00306649, 0.00307361, 0.00308135, 0.00308812, 0.003094", \
            "0.00282267, 0.00304553, 0.00306281, 0.00307484, 0.0030834, 0.00309242, 0.0030983", \
            "0.00277611, 0.00302636, 0.00305287, 0.0030718, 0.00308446, 0.0030937, 0.00310153", \
            "0.00274898, 0.00298765, 0.00302745, 0.00305659, 0.00307795, 0.0030915, 0.00310257", \
            "0.00275088, 0.00293207, 0.0029832, 0.00302573, 0.00305843, 0.00308062, 0.00309709", \
            "0.00282058, 0.00288601, 0.00293229, 0.00298108, 0.00302471, 0.00305887, 0.00308506", \
            "0.00304213, 0.00291498, 0.00292561, 0.00295335, 0.00299093, 0.00303049, 0.003061" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000476473, -0.000415573, -0.000414212, -0.000414157, -0.000415117, -0.000416823, -0.000419", \
            "-0.000649014, -0.000445392, -0.000432267, -0.000424005, -0.000418942, -0.000415971, -0.000414344", \
            "-0.000721612, -0.000472435, -0.000449963, -0.000435221, -0.00042575, -0.000419818, -0.000416131", \
            "-0.000779406, -0.000518276, -0.000481648, -0.000456097, -0.00043894, -0.000427824, -0.000420678", \
            "-0.000800977, -0.00058407, -0.00053238, -0.000491863, -0.00046259, -0.000442789, -0.000429742", \
            "-0.000747668, -0.000646955, -0.000593539, -0.000542093, -0.000499261, -0.00046756, -0.000445547", \
            "-0.000534035, -0.0006384, -0.00061715, -0.000580381, -0.000537457, -0.000498239, -0.000467308" \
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
