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
      capacitance : 0.00347087;
      rise_capacitance : 0.00347087;
      fall_capacitance : 0.00347081;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00105102;
      rise_capacitance : 0.00104309;
      fall_capacitance : 0.00105102;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000455745, -0.000480301, -0.000486762, -0.000492369, -0.000497159, -0.000501265, -0.000504941");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000548736, 0.000549217, 0.000549138, 0.000549059, 0.000549059, 0.00054907, 0.000549091");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00101069;
      rise_capacitance : 0.00101069;
      fall_capacitance : 0.00100131;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000455745, -0.000480301, -0.000486762, -0.000492369, -0.000497159, -0.000501265, -0.000504941");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000548736, 0.000549217, 0.000549138, 0.000549059, 0.000549059, 0.00054907, 0.000549091");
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
            "0.0522958, 0.349475, 0.55498, 0.894741, 1.46358, 2.4116, 3.99161", \
            "0.084629, 0.383416, 0.589209, 0.929167, 1.49813, 2.44624, 4.0263", \
            "0.112308, 0.417257, 0.623221, 0.963322, 1.53239, 2.48056, 4.06067", \
            "0.150248, 0.485669, 0.691737, 1.03199, 1.60119, 2.54946, 4.12964", \
            "0.198763, 0.624072, 0.829864, 1.17004, 1.7393, 2.68765, 4.2679", \
            "0.257219, 0.883672, 1.10785, 1.44738, 2.01617, 2.9643, 4.54446", \
            "0.323446, 1.24766, 1.58683, 2.00204, 2.57256, 3.51942, 5.09872" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0452927, 0.454594, 0.739823, 1.21155, 2.00145, 3.31794, 5.5121", \
            "0.0511743, 0.454583, 0.739826, 1.21155, 2.00145, 3.31794, 5.5121", \
            "0.0703854, 0.454575, 0.739826, 1.21155, 2.00145, 3.31794, 5.5121", \
            "0.10512, 0.454567, 0.739827, 1.21156, 2.00145, 3.31794, 5.5121", \
            "0.159835, 0.478751, 0.741677, 1.21156, 2.00145, 3.31794, 5.51209", \
            "0.242632, 0.608405, 0.816492, 1.22846, 2.00145, 3.31794, 5.5121", \
            "0.370418, 0.918654, 1.11186, 1.42588, 2.0741, 3.3186, 5.5121" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0451614, 0.288719, 0.457306, 0.736046, 1.20273, 1.9805, 3.27678", \
            "0.0796861, 0.3249, 0.4937, 0.772582, 1.23936, 2.01719, 3.3135", \
            "0.107294, 0.360536, 0.529462, 0.808445, 1.27529, 2.05317, 3.34951", \
            "0.147098, 0.432402, 0.601384, 0.880456, 1.34739, 2.12533, 3.42171", \
            "0.201731, 0.577632, 0.746224, 1.02514, 1.49204, 2.26999, 3.5664", \
            "0.274465, 0.83918, 1.03768, 1.31576, 1.78198, 2.55957, 3.85579", \
            "0.370585, 1.21164, 1.51591, 1.88673, 2.36501, 3.14073, 4.4358" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360889, 0.361053, 0.587705, 0.96257, 1.59028, 2.63647, 4.38012", \
            "0.0428228, 0.361052, 0.587702, 0.962561, 1.59028, 2.63647, 4.38012", \
            "0.0617826, 0.361047, 0.587692, 0.96257, 1.59028, 2.63647, 4.38012", \
            "0.094465, 0.361387, 0.58769, 0.962578, 1.59028, 2.63647, 4.38012", \
            "0.14703, 0.393039, 0.593523, 0.962567, 1.59028, 2.63647, 4.38012", \
            "0.228458, 0.531569, 0.681221, 0.991804, 1.59028, 2.63647, 4.38012", \
            "0.356135, 0.82708, 0.985327, 1.21144, 1.69299, 2.64594, 4.38012" \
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
            "0.0740324, 0.478968, 0.759058, 1.22215, 1.99748, 3.28961, 5.44309", \
            "0.108864, 0.517291, 0.797712, 1.261, 2.03641, 3.32856, 5.482", \
            "0.144972, 0.554158, 0.834854, 1.29833, 2.07388, 3.3661, 5.51958", \
            "0.202391, 0.628036, 0.909106, 1.3729, 2.14867, 3.44104, 5.59461", \
            "0.282128, 0.776643, 1.058, 1.52216, 2.29825, 3.59087, 5.7446", \
            "0.384932, 1.07521, 1.35656, 1.82084, 2.5972, 3.89011, 6.04408", \
            "0.50943, 1.58269, 1.94734, 2.41993, 3.19613, 4.48904, 6.64315" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0615468, 0.61156, 0.994502, 1.62784, 2.68827, 4.45561, 7.4011", \
            "0.0616292, 0.611471, 0.994403, 1.62769, 2.68806, 4.45534, 7.40079", \
            "0.0704908, 0.611479, 0.994394, 1.62766, 2.68802, 4.45529, 7.40073", \
            "0.104311, 0.61147, 0.994366, 1.62765, 2.68801, 4.45527, 7.40069", \
            "0.162824, 0.613596, 0.994364, 1.62764, 2.688, 4.45525, 7.40066", \
            "0.258684, 0.687314, 1.01405, 1.62764, 2.68799, 4.45523, 7.40064", \
            "0.406333, 0.971824, 1.21205, 1.71117, 2.69209, 4.45522, 7.40062" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0630649, 0.388821, 0.614302, 0.98711, 1.61127, 2.65147, 4.38505", \
            "0.100762, 0.429592, 0.655292, 1.02822, 1.65241, 2.69259, 4.42611", \
            "0.1383, 0.468738, 0.694654, 1.06772, 1.692, 2.73222, 4.46577", \
            "0.197998, 0.547091, 0.773306, 1.1466, 1.77105, 2.81138, 4.54498", \
            "0.285212, 0.704389, 0.930856, 1.30444, 1.92914, 2.96964, 4.70335", \
            "0.407033, 1.01885, 1.24642, 1.62009, 2.24498, 3.28567, 5.01954", \
            "0.573346, 1.53636, 1.85765, 2.25291, 2.87745, 3.91806, 5.65196" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0476174, 0.477095, 0.776227, 1.27095, 2.09929, 3.47981, 5.78062", \
            "0.0480055, 0.476988, 0.77609, 1.27077, 2.09906, 3.47955, 5.78034", \
            "0.0581889, 0.476993, 0.776086, 1.27075, 2.09903, 3.4795, 5.78028", \
            "0.0894981, 0.476988, 0.776073, 1.27074, 2.09901, 3.47947, 5.78024", \
            "0.14366, 0.482544, 0.776055, 1.27072, 2.099, 3.47945, 5.78021", \
            "0.233253, 0.565604, 0.806522, 1.27115, 2.09898, 3.47944, 5.78018", \
            "0.374385, 0.847341, 1.01951, 1.37984, 2.11475, 3.47942, 5.78017" \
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
            "0.00286825, 0.00297001, 0.00297422, 0.0029763, 0.00297725, 0.00297631, 0.00297403", \
            "0.00274073, 0.0029324, 0.00295043, 0.00296201, 0.00296858, 0.00297196, 0.00297183", \
            "0.0027304, 0.00290591, 0.00293301, 0.00295183, 0.00296423, 0.00297085, 0.00297288", \
            "0.002757, 0.00286826, 0.00290346, 0.00293114, 0.00295121, 0.00296323, 0.0029685", \
            "0.00287119, 0.00284557, 0.0028744, 0.00290489, 0.00293057, 0.00294907, 0.00296082", \
            "0.00317706, 0.00291283, 0.0029004, 0.00290616, 0.00292169, 0.00293911, 0.00295194", \
            "0.00390035, 0.00323494, 0.00312704, 0.00304823, 0.00300112, 0.00297966, 0.00297198" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000679704, -0.00059009, -0.000586207, -0.000583504, -0.000581315, -0.000578981, -0.000576215", \
            "-0.000808118, -0.000610989, -0.000594289, -0.000583111, -0.000575486, -0.000569791, -0.000564927", \
            "-0.000829415, -0.000636219, -0.000610783, -0.00059308, -0.000580927, -0.000572289, -0.000565577", \
            "-0.000807711, -0.000672027, -0.000637681, -0.000611396, -0.000592475, -0.000579088, -0.000569257", \
            "-0.000688827, -0.000694984, -0.000663639, -0.000633446, -0.000608535, -0.000589736, -0.000575859", \
            "-0.000368259, -0.00062693, -0.000634461, -0.000626094, -0.000610271, -0.000593714, -0.00057941", \
            "0.000381926, -0.000286982, -0.00039518, -0.000472144, -0.000518055, -0.000540325, -0.000548625" \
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
            "0.00297308, 0.00306729, 0.00307459, 0.0030815, 0.00308891, 0.00309568, 0.00310156", \
            "0.00283332, 0.00305449, 0.00307167, 0.00308359, 0.00309204, 0.00309998, 0.00310586", \
            "0.00278703, 0.00303554, 0.00306194, 0.00308076, 0.0030931, 0.00310234, 0.00311017", \
            "0.00275996, 0.00299716, 0.00303684, 0.00306577, 0.00308659, 0.00310014, 0.00311121", \
            "0.00276195, 0.00294189, 0.00299281, 0.00303513, 0.00306815, 0.00308926, 0.00310573", \
            "0.0028316, 0.00289627, 0.00294233, 0.0029908, 0.00303335, 0.00306859, 0.0030937", \
            "0.00305264, 0.00292556, 0.00293598, 0.00296339, 0.00300065, 0.00304021, 0.00307072" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000473654, -0.000413657, -0.000412308, -0.000412259, -0.000413221, -0.000414941, -0.000417152", \
            "-0.000645277, -0.000443629, -0.000430587, -0.000422373, -0.000417337, -0.000414386, -0.000412771", \
            "-0.000717813, -0.000470624, -0.000448278, -0.000433615, -0.000424189, -0.000418288, -0.00041462", \
            "-0.000775717, -0.000516329, -0.000479894, -0.00045447, -0.000437389, -0.000426324, -0.000419212", \
            "-0.00079745, -0.000581892, -0.000530464, -0.000490139, -0.000460995, -0.000441283, -0.00042829", \
            "-0.00074435, -0.000644495, -0.000591367, -0.000540181, -0.000497546, -0.000465989, -0.000444072", \
            "-0.00053112, -0.000635684, -0.00061468, -0.000578185, -0.000535519, -0.000496517, -0.000465742" \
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
      capacitance : 0.00433778;
      rise_capacitance : 0.00432144;
      fall_capacitance : 0.00433778;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00114943;
      rise_capacitance : 0.00114867;
      fall_capacitance : 0.00114943;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000409767, -0.000409775, -0.000409785, -0.000409807, -0.000409818, -0.000409835, -0.00040987");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000693875, 0.000693916, 0.000694023, 0.000694193, 0.000694506, 0.000694722, 0.000695219");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00122804;
      rise_capacitance : 0.00122804;
      fall_capacitance : 0.00122503;
      max_transition : 2.5074;
      internal_power () {
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000409767, -0.000409775, -0.000409785, -0.000409807, -0.000409818, -0.000409835, -0.00040987");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000693875, 0.000693916, 0.000694023, 0.000694193, 0.000694506, 0.000694722, 0.000695219");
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
            "0.103965, 0.410134, 0.620724, 0.968555, 1.5506, 2.52038, 4.13646", \
            "0.13604, 0.44582, 0.656889, 1.00505, 1.58731, 2.55723, 4.17339", \
            "0.169176, 0.479751, 0.691175, 1.03961, 1.62207, 2.59212, 4.20837", \
            "0.228104, 0.546182, 0.758055, 1.10692, 1.68972, 2.66, 4.27641", \
            "0.307093, 0.678572, 0.890834, 1.24019, 1.82348, 2.79417, 4.41086", \
            "0.404578, 0.933539, 1.15629, 1.50618, 2.09002, 3.06125, 4.67838", \
            "0.511175, 1.30113, 1.62453, 2.0371, 2.62356, 3.59546, 5.21317" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0724054, 0.482087, 0.766729, 1.2373, 2.02494, 3.33741, 5.52457", \
            "0.072271, 0.48209, 0.766739, 1.2373, 2.02494, 3.3374, 5.52456", \
            "0.0743168, 0.482088, 0.766737, 1.23729, 2.02494, 3.3374, 5.52456", \
            "0.0981985, 0.482057, 0.766738, 1.2373, 2.02494, 3.3374, 5.52456", \
            "0.145312, 0.492662, 0.766769, 1.23729, 2.02494, 3.3374, 5.52456", \
            "0.225648, 0.591561, 0.819407, 1.24645, 2.02495, 3.3374, 5.52456", \
            "0.361259, 0.857461, 1.06768, 1.41009, 2.08124, 3.33742, 5.52456" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.091202, 0.348401, 0.524955, 0.816515, 1.30436, 2.11717, 3.47163", \
            "0.124797, 0.38523, 0.562142, 0.853942, 1.34194, 2.15485, 3.50937", \
            "0.159618, 0.420995, 0.598191, 0.890203, 1.37835, 2.19135, 3.54594", \
            "0.220942, 0.492184, 0.669785, 0.962146, 1.45055, 2.26373, 3.61843", \
            "0.307015, 0.634895, 0.812926, 1.10575, 1.59456, 2.40805, 3.76296", \
            "0.422173, 0.905304, 1.0994, 1.39279, 1.88212, 2.69606, 4.05131", \
            "0.570073, 1.30362, 1.59476, 1.96132, 2.45776, 3.27228, 4.628" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0585021, 0.388796, 0.618373, 0.997877, 1.63311, 2.69158, 4.45546", \
            "0.0583177, 0.388796, 0.618377, 0.997866, 1.63311, 2.69158, 4.45547", \
            "0.0611392, 0.38879, 0.618375, 0.997868, 1.6331, 2.69158, 4.45547", \
            "0.0858346, 0.388781, 0.618362, 0.997877, 1.6331, 2.69158, 4.45547", \
            "0.13295, 0.402994, 0.619007, 0.997875, 1.63311, 2.69158, 4.45547", \
            "0.21403, 0.507501, 0.67962, 1.0126, 1.63311, 2.69158, 4.45547", \
            "0.350613, 0.766019, 0.934382, 1.18834, 1.70449, 2.69412, 4.45547" \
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
            "0.0951581, 0.478116, 0.743639, 1.18267, 1.91773, 3.14278, 5.1845", \
            "0.129511, 0.516133, 0.782029, 1.2213, 1.95649, 3.18162, 5.22335", \
            "0.16521, 0.552898, 0.819088, 1.25857, 1.99392, 3.21913, 5.26093", \
            "0.231228, 0.626628, 0.893238, 1.33307, 2.06867, 3.29406, 5.33596", \
            "0.324685, 0.77499, 1.04196, 1.48221, 2.21819, 3.44386, 5.48596", \
            "0.447772, 1.07306, 1.3402, 1.78069, 2.51702, 3.74305, 5.78544", \
            "0.597525, 1.577, 1.92763, 2.3793, 3.1157, 4.34187, 6.38448" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0823549, 0.608812, 0.975382, 1.58163, 2.59673, 4.28858, 7.10833", \
            "0.0822954, 0.608762, 0.975335, 1.58159, 2.59669, 4.28852, 7.10827", \
            "0.0864547, 0.608775, 0.975344, 1.58158, 2.59667, 4.28852, 7.10826", \
            "0.116482, 0.608776, 0.975339, 1.58158, 2.59668, 4.28851, 7.10825", \
            "0.181699, 0.610899, 0.975337, 1.58158, 2.59667, 4.2885, 7.10824", \
            "0.288591, 0.685052, 0.996923, 1.58157, 2.59667, 4.2885, 7.10824", \
            "0.456516, 0.969597, 1.19964, 1.67311, 2.60382, 4.28849, 7.10823" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0831137, 0.407973, 0.633407, 1.00617, 1.63027, 2.67041, 4.40394", \
            "0.120122, 0.448164, 0.673857, 1.04677, 1.67095, 2.7111, 4.44459", \
            "0.157882, 0.487122, 0.713049, 1.08613, 1.71041, 2.75062, 4.48414", \
            "0.226498, 0.565221, 0.791494, 1.16484, 1.78932, 2.82965, 4.56325", \
            "0.327871, 0.722151, 0.948755, 1.32246, 1.94722, 2.98777, 4.72151", \
            "0.471713, 1.03698, 1.26391, 1.63776, 2.26281, 3.30361, 5.03754", \
            "0.670123, 1.56314, 1.87796, 2.27015, 2.89491, 3.93572, 5.66976" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0670419, 0.496545, 0.795628, 1.29029, 2.11855, 3.499, 5.79974", \
            "0.067089, 0.496508, 0.795614, 1.29027, 2.11852, 3.49895, 5.79969", \
            "0.0721112, 0.496534, 0.795614, 1.29027, 2.11852, 3.49895, 5.79968", \
            "0.10214, 0.496532, 0.795609, 1.29026, 2.11852, 3.49895, 5.79968", \
            "0.163858, 0.500575, 0.795606, 1.29026, 2.11852, 3.49895, 5.79968", \
            "0.266337, 0.579124, 0.823256, 1.29045, 2.11852, 3.49895, 5.79968", \
            "0.4286, 0.859051, 1.03124, 1.39523, 2.13306, 3.49895, 5.79968" \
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
            "0.00589002, 0.00601521, 0.00603527, 0.00605466, 0.00607377, 0.00609126, 0.00610867", \
            "0.00564933, 0.0059413, 0.00598296, 0.00601714, 0.00604673, 0.00606962, 0.00609027", \
            "0.00556099, 0.00588878, 0.00594663, 0.00599334, 0.0060304, 0.00606094, 0.00608483", \
            "0.00549988, 0.00580888, 0.00588542, 0.00595017, 0.00600224, 0.0060425, 0.00607287", \
            "0.00549249, 0.00571628, 0.00580124, 0.00588316, 0.00595348, 0.00600994, 0.00605219", \
            "0.00559421, 0.00566509, 0.00572943, 0.00580746, 0.00588837, 0.00595994, 0.00601839", \
            "0.0059662, 0.00577721, 0.00577718, 0.00580466, 0.00585425, 0.00591827, 0.00598104" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-3.01303e-05, 5.61932e-05, 6.56474e-05, 7.40026e-05, 8.19131e-05, 9.003e-05, 9.86485e-05", \
            "-0.000295036, -2.31994e-05, 6.04276e-06, 2.76516e-05, 4.41264e-05, 5.76457e-05, 6.97038e-05", \
            "-0.000395792, -7.44053e-05, -2.99336e-05, 2.93173e-06, 2.71717e-05, 4.57383e-05, 6.09599e-05", \
            "-0.000475787, -0.000153473, -8.84051e-05, -3.77578e-05, -1.03385e-07, 2.76604e-05, 4.8882e-05", \
            "-0.000497434, -0.000251863, -0.000171807, -0.000101032, -4.43843e-05, -1.82694e-06, 2.97156e-05", \
            "-0.000398206, -0.000314542, -0.00024809, -0.000173978, -0.000103357, -4.45342e-05, 8.07224e-07", \
            "5.16854e-06, -0.00019635, -0.000198918, -0.000173508, -0.000128071, -7.49383e-05, -2.52048e-05" \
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
            "0.00410664, 0.00417831, 0.00418214, 0.0041847, 0.00418599, 0.00418773, 0.00418689", \
            "0.00395174, 0.00415734, 0.00417445, 0.00418555, 0.00419137, 0.00419635, 0.00419659", \
            "0.0038849, 0.00413173, 0.00415974, 0.00417862, 0.00419027, 0.00419741, 0.00419981", \
            "0.00382997, 0.0040833, 0.00412687, 0.00415849, 0.00417943, 0.00419305, 0.00419977", \
            "0.00380834, 0.00401378, 0.00407118, 0.0041191, 0.00415451, 0.00417894, 0.00419214", \
            "0.0038487, 0.00395045, 0.00400493, 0.00406171, 0.00411116, 0.0041507, 0.0041747", \
            "0.00402247, 0.00396073, 0.00398043, 0.00401744, 0.00406441, 0.00411151, 0.00414739" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000269669, -0.000213913, -0.00021138, -0.00021024, -0.000210189, -0.000210972, -0.000212465", \
            "-0.000483033, -0.000291311, -0.000276358, -0.000266514, -0.00025994, -0.000255559, -0.000252403", \
            "-0.00057626, -0.00033142, -0.000306519, -0.000289679, -0.000278347, -0.000270812, -0.000265496", \
            "-0.000659517, -0.000391068, -0.000351013, -0.000322399, -0.000302685, -0.00028951, -0.000280471", \
            "-0.000700759, -0.000471762, -0.00041544, -0.000370603, -0.000337634, -0.00031493, -0.000299429", \
            "-0.000656972, -0.00054929, -0.00049105, -0.000434287, -0.000386354, -0.000350456, -0.000324997", \
            "-0.000437396, -0.000549306, -0.000526383, -0.000485677, -0.000437431, -0.000392887, -0.000357222" \
          );
        }
      }
    }
  }
}
