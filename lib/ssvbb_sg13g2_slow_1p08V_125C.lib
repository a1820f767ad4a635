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
}
