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
      capacitance : 0.00347084;
      rise_capacitance : 0.00347084;
      fall_capacitance : 0.00347077;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00105099;
      rise_capacitance : 0.00104308;
      fall_capacitance : 0.00105099;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000455723, -0.000480225, -0.000486686, -0.000492301, -0.000497083, -0.000501192, -0.000504868");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00054873, 0.000549147, 0.000549073, 0.000549006, 0.000549, 0.000549011, 0.000549032");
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
          values ("-0.000455723, -0.000480225, -0.000486686, -0.000492301, -0.000497083, -0.000501192, -0.000504868");
        }
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00054873, 0.000549147, 0.000549073, 0.000549006, 0.000549, 0.000549011, 0.000549032");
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
            "0.00286827, 0.00297045, 0.00297444, 0.00297451, 0.00295932, 0.00289783, 0.00273955", \
            "0.00274074, 0.00293262, 0.00295076, 0.00296044, 0.00295173, 0.00289456, 0.0027406", \
            "0.00273041, 0.00290613, 0.00293334, 0.00295037, 0.00294738, 0.00289561, 0.00274489", \
            "0.002757, 0.00286859, 0.00290379, 0.00293, 0.00293544, 0.00289123, 0.00274699", \
            "0.0028712, 0.00284579, 0.00287473, 0.00290407, 0.00291804, 0.00288355, 0.00275119", \
            "0.00317707, 0.00291305, 0.00290084, 0.00290588, 0.0029124, 0.00288439, 0.00276499", \
            "0.00390035, 0.00323527, 0.00312748, 0.00304849, 0.00299615, 0.00294223, 0.00282174" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000679714, -0.000590418, -0.000586608, -0.000584116, -0.000582415, -0.000580889, -0.000579388", \
            "-0.000808128, -0.000611225, -0.00059471, -0.000583812, -0.000576633, -0.000571707, -0.000568126", \
            "-0.000829425, -0.000636461, -0.0006112, -0.000593767, -0.000582075, -0.000574207, -0.000568777", \
            "-0.000807721, -0.00067229, -0.000638095, -0.000612081, -0.000593624, -0.000581006, -0.000572458", \
            "-0.000688838, -0.000695231, -0.000664058, -0.000634136, -0.000609686, -0.000591654, -0.000579059", \
            "-0.000368271, -0.000627183, -0.000634876, -0.000626783, -0.000611422, -0.000595633, -0.00058261", \
            "0.000381915, -0.000287234, -0.000395596, -0.000472834, -0.000519205, -0.000542243, -0.000551823" \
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
            "0.00297272, 0.00306375, 0.00306405, 0.00301922, 0.00279376, 0.00213541, 0.000687159", \
            "0.00283323, 0.00305326, 0.00306489, 0.00302805, 0.00280995, 0.00215915, 0.0007163", \
            "0.00278698, 0.00303488, 0.00305634, 0.00302803, 0.00281965, 0.00217749, 0.000744361", \
            "0.00275995, 0.00299672, 0.00303222, 0.00301838, 0.00282717, 0.00220446, 0.000788603", \
            "0.00276194, 0.00294167, 0.00298938, 0.00299541, 0.00283357, 0.00224866, 0.000869527", \
            "0.0028316, 0.00289626, 0.00294041, 0.00296275, 0.00284422, 0.00232519, 0.00101733", \
            "0.00305264, 0.00292566, 0.00293546, 0.00294927, 0.00287632, 0.00246097, 0.00128487" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000473664, -0.000413922, -0.000412553, -0.000412581, -0.000413835, -0.000416064, -0.000419128", \
            "-0.000645283, -0.000443756, -0.00043083, -0.000422784, -0.000418012, -0.000415545, -0.000414742", \
            "-0.000717819, -0.000470758, -0.000448521, -0.000434012, -0.000424869, -0.000419457, -0.000416612", \
            "-0.000775724, -0.000516489, -0.000480135, -0.000454868, -0.000438078, -0.000427506, -0.000421223", \
            "-0.000797457, -0.000582036, -0.000530714, -0.000490549, -0.000461693, -0.00044248, -0.000430327", \
            "-0.000744357, -0.000644649, -0.000591618, -0.000540599, -0.000498258, -0.000467202, -0.000446131", \
            "-0.000531127, -0.000635843, -0.00061494, -0.000578617, -0.000536243, -0.000497745, -0.000467823" \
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
