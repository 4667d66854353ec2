/* ipcalm_typ_1p20V_25C.lib, written by char/characterise.py from ngspice runs on the extracted netlists */
library (ipcalm_typ_1p20V_25C) {
  comment : "ipcalm CML cells. Thresholds are shares of each pin's own swing, inputs driven between VDD - 0.30 V and VDD - 0.03 V by a straight ramp.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  input_voltage (cml_input) {
    vil : 0.9;
    vih : 1.17;
    vimin : 0;
    vimax : 1.2;
  }
  output_voltage (cml_output) {
    vol : 0.95;
    voh : 1.15;
    vomin : 0;
    vomax : 1.2;
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
  }
  cell (ipcalm_buf_1) {
    area : 39.9168;
    cell_leakage_power : 1.1816e+05;
    leakage_power () {
      when : "!A&A_N";
      value : 1.1817e+05;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 1.1816e+05;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0047044;
      rise_capacitance : 0.0047072;
      fall_capacitance : 0.0047016;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0042737;
      rise_capacitance : 0.0042772;
      fall_capacitance : 0.0042703;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      output_voltage : cml_output;
      function : "A";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.019322, 0.027251, 0.040811, 0.068103, 0.12289, 0.17774", \
            "0.021397, 0.028952, 0.041483, 0.067866, 0.1221, 0.17673", \
            "0.022399, 0.03136, 0.04491, 0.069783, 0.12241, 0.17645", \
            "0.022672, 0.032805, 0.048437, 0.076288, 0.12638, 0.17825", \
            "0.021478, 0.032327, 0.049857, 0.082486, 0.13987, 0.19133", \
            "0.018622, 0.029661, 0.047911, 0.083564, 0.15005, 0.21039", \
            "0.013119, 0.0242, 0.042631, 0.079281, 0.15111, 0.21994" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.03227, 0.048257, 0.075532, 0.13022, 0.23968, 0.3491", \
            "0.042335, 0.054652, 0.078562, 0.13063, 0.23969, 0.34911", \
            "0.063431, 0.071093, 0.089936, 0.13665, 0.24068, 0.34914", \
            "0.11099, 0.11575, 0.12612, 0.16054, 0.25246, 0.35444", \
            "0.21786, 0.22038, 0.22676, 0.24547, 0.30724, 0.39232", \
            "0.42705, 0.42825, 0.43144, 0.44223, 0.47722, 0.5269", \
            "0.84746, 0.84805, 0.84956, 0.85472, 0.8741, 0.90391" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.017671, 0.025521, 0.039243, 0.06679, 0.12143, 0.17598", \
            "0.021019, 0.027358, 0.039289, 0.066209, 0.12069, 0.17516", \
            "0.023621, 0.031944, 0.044148, 0.067675, 0.12107, 0.17516", \
            "0.025476, 0.035444, 0.050572, 0.077027, 0.12521, 0.17751", \
            "0.027406, 0.038189, 0.055585, 0.087701, 0.14359, 0.19316", \
            "0.03043, 0.041426, 0.059601, 0.095043, 0.16084, 0.22028", \
            "0.035947, 0.047003, 0.065395, 0.10194, 0.17339, 0.24169" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.029873, 0.047428, 0.075638, 0.1308, 0.23973, 0.34835", \
            "0.032904, 0.047947, 0.074546, 0.12909, 0.23948, 0.34831", \
            "0.051971, 0.059984, 0.082001, 0.13175, 0.23819, 0.34786", \
            "0.099485, 0.10397, 0.11393, 0.1518, 0.24658, 0.34959", \
            "0.20669, 0.20906, 0.21515, 0.23267, 0.29722, 0.38372", \
            "0.4156, 0.41675, 0.41981, 0.43021, 0.46342, 0.5134", \
            "0.83407, 0.83465, 0.83616, 0.84127, 0.86012, 0.88878" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0029962, -0.0073062, -0.014493, -0.028866, -0.057611, -0.086357", \
            "-0.0030436, -0.0073527, -0.014538, -0.02891, -0.057656, -0.086401", \
            "-0.0031004, -0.0074118, -0.014599, -0.028973, -0.057721, -0.086467", \
            "-0.0032132, -0.0075261, -0.014715, -0.029094, -0.057847, -0.086595", \
            "-0.0034535, -0.0077668, -0.014959, -0.029345, -0.058108, -0.086862", \
            "-0.0039099, -0.0082238, -0.015419, -0.029813, -0.05859, -0.087355", \
            "-0.0048217, -0.0091383, -0.016337, -0.030738, -0.059527, -0.088304" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0027782, -0.0070872, -0.014272, -0.028645, -0.057389, -0.086135", \
            "-0.0028217, -0.0071312, -0.014316, -0.028689, -0.057434, -0.08618", \
            "-0.0028785, -0.0071901, -0.014377, -0.028752, -0.057499, -0.086245", \
            "-0.0029914, -0.0073044, -0.014494, -0.028872, -0.057625, -0.086373", \
            "-0.0032319, -0.0075452, -0.014737, -0.029123, -0.057887, -0.086641", \
            "-0.0036882, -0.0080022, -0.015197, -0.029591, -0.058369, -0.087133", \
            "-0.0046, -0.0089167, -0.016116, -0.030517, -0.059305, -0.088082" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.019322, 0.027251, 0.040811, 0.068103, 0.12289, 0.17774", \
            "0.021397, 0.028952, 0.041483, 0.067866, 0.1221, 0.17673", \
            "0.022399, 0.03136, 0.04491, 0.069783, 0.12241, 0.17645", \
            "0.022672, 0.032805, 0.048437, 0.076288, 0.12638, 0.17825", \
            "0.021478, 0.032327, 0.049857, 0.082486, 0.13987, 0.19133", \
            "0.018622, 0.029661, 0.047911, 0.083564, 0.15005, 0.21039", \
            "0.013119, 0.0242, 0.042631, 0.079281, 0.15111, 0.21994" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.03227, 0.048257, 0.075532, 0.13022, 0.23968, 0.3491", \
            "0.042335, 0.054652, 0.078562, 0.13063, 0.23969, 0.34911", \
            "0.063431, 0.071093, 0.089936, 0.13665, 0.24068, 0.34914", \
            "0.11099, 0.11575, 0.12612, 0.16054, 0.25246, 0.35444", \
            "0.21786, 0.22038, 0.22676, 0.24547, 0.30724, 0.39232", \
            "0.42705, 0.42825, 0.43144, 0.44223, 0.47722, 0.5269", \
            "0.84746, 0.84805, 0.84956, 0.85472, 0.8741, 0.90391" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.017671, 0.025521, 0.039243, 0.06679, 0.12143, 0.17598", \
            "0.021019, 0.027358, 0.039289, 0.066209, 0.12069, 0.17516", \
            "0.023621, 0.031944, 0.044148, 0.067675, 0.12107, 0.17516", \
            "0.025476, 0.035444, 0.050572, 0.077027, 0.12521, 0.17751", \
            "0.027406, 0.038189, 0.055585, 0.087701, 0.14359, 0.19316", \
            "0.03043, 0.041426, 0.059601, 0.095043, 0.16084, 0.22028", \
            "0.035947, 0.047003, 0.065395, 0.10194, 0.17339, 0.24169" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.029873, 0.047428, 0.075638, 0.1308, 0.23973, 0.34835", \
            "0.032904, 0.047947, 0.074546, 0.12909, 0.23948, 0.34831", \
            "0.051971, 0.059984, 0.082001, 0.13175, 0.23819, 0.34786", \
            "0.099485, 0.10397, 0.11393, 0.1518, 0.24658, 0.34959", \
            "0.20669, 0.20906, 0.21515, 0.23267, 0.29722, 0.38372", \
            "0.4156, 0.41675, 0.41981, 0.43021, 0.46342, 0.5134", \
            "0.83407, 0.83465, 0.83616, 0.84127, 0.86012, 0.88878" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0029962, -0.0073062, -0.014493, -0.028866, -0.057611, -0.086357", \
            "-0.0030436, -0.0073527, -0.014538, -0.02891, -0.057656, -0.086401", \
            "-0.0031004, -0.0074118, -0.014599, -0.028973, -0.057721, -0.086467", \
            "-0.0032132, -0.0075261, -0.014715, -0.029094, -0.057847, -0.086595", \
            "-0.0034535, -0.0077668, -0.014959, -0.029345, -0.058108, -0.086862", \
            "-0.0039099, -0.0082238, -0.015419, -0.029813, -0.05859, -0.087355", \
            "-0.0048217, -0.0091383, -0.016337, -0.030738, -0.059527, -0.088304" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0027782, -0.0070872, -0.014272, -0.028645, -0.057389, -0.086135", \
            "-0.0028217, -0.0071312, -0.014316, -0.028689, -0.057434, -0.08618", \
            "-0.0028785, -0.0071901, -0.014377, -0.028752, -0.057499, -0.086245", \
            "-0.0029914, -0.0073044, -0.014494, -0.028872, -0.057625, -0.086373", \
            "-0.0032319, -0.0075452, -0.014737, -0.029123, -0.057887, -0.086641", \
            "-0.0036882, -0.0080022, -0.015197, -0.029591, -0.058369, -0.087133", \
            "-0.0046, -0.0089167, -0.016116, -0.030517, -0.059305, -0.088082" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      output_voltage : cml_output;
      function : "!A";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.018886, 0.026867, 0.040433, 0.06775, 0.12256, 0.1774", \
            "0.021027, 0.028678, 0.041173, 0.06754, 0.12177, 0.1764", \
            "0.021793, 0.030904, 0.044621, 0.069504, 0.1221, 0.17613", \
            "0.021906, 0.032134, 0.047909, 0.075952, 0.12612, 0.17796", \
            "0.02064, 0.031521, 0.049122, 0.081901, 0.13949, 0.19108", \
            "0.017761, 0.028808, 0.04708, 0.082799, 0.14944, 0.20991", \
            "0.012246, 0.023329, 0.041766, 0.078435, 0.15032, 0.21924" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.030157, 0.046304, 0.073596, 0.12837, 0.23784, 0.34726", \
            "0.040846, 0.053064, 0.076821, 0.12877, 0.23783, 0.34728", \
            "0.062774, 0.069994, 0.088518, 0.135, 0.23887, 0.34731", \
            "0.11057, 0.11522, 0.12527, 0.15922, 0.25086, 0.35273", \
            "0.21764, 0.22005, 0.22628, 0.24485, 0.30601, 0.39086", \
            "0.42694, 0.42808, 0.43116, 0.44178, 0.4766, 0.52598", \
            "0.8474, 0.84796, 0.84942, 0.85448, 0.87367, 0.90336" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.01732, 0.025183, 0.038867, 0.066419, 0.1211, 0.17566", \
            "0.020654, 0.027109, 0.038958, 0.065876, 0.12036, 0.17484", \
            "0.023, 0.031485, 0.043857, 0.067395, 0.12076, 0.17484", \
            "0.024683, 0.034756, 0.050037, 0.076688, 0.12494, 0.17721", \
            "0.026551, 0.037364, 0.054836, 0.08711, 0.14321, 0.19291", \
            "0.02956, 0.040564, 0.05876, 0.094268, 0.16022, 0.21979", \
            "0.035069, 0.046127, 0.064525, 0.10109, 0.1726, 0.24099" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.027854, 0.045501, 0.073784, 0.12897, 0.23791, 0.34653", \
            "0.03129, 0.046215, 0.072768, 0.12731, 0.23767, 0.34648", \
            "0.051383, 0.05883, 0.080468, 0.13008, 0.23644, 0.34605", \
            "0.099079, 0.1034, 0.11305, 0.15043, 0.24497, 0.34791", \
            "0.20649, 0.20874, 0.21467, 0.23205, 0.29598, 0.38225", \
            "0.41549, 0.41658, 0.41954, 0.42975, 0.4628, 0.51243", \
            "0.834, 0.83456, 0.83601, 0.84101, 0.85968, 0.88822" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.018886, 0.026867, 0.040433, 0.06775, 0.12256, 0.1774", \
            "0.021027, 0.028678, 0.041173, 0.06754, 0.12177, 0.1764", \
            "0.021793, 0.030904, 0.044621, 0.069504, 0.1221, 0.17613", \
            "0.021906, 0.032134, 0.047909, 0.075952, 0.12612, 0.17796", \
            "0.02064, 0.031521, 0.049122, 0.081901, 0.13949, 0.19108", \
            "0.017761, 0.028808, 0.04708, 0.082799, 0.14944, 0.20991", \
            "0.012246, 0.023329, 0.041766, 0.078435, 0.15032, 0.21924" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.030157, 0.046304, 0.073596, 0.12837, 0.23784, 0.34726", \
            "0.040846, 0.053064, 0.076821, 0.12877, 0.23783, 0.34728", \
            "0.062774, 0.069994, 0.088518, 0.135, 0.23887, 0.34731", \
            "0.11057, 0.11522, 0.12527, 0.15922, 0.25086, 0.35273", \
            "0.21764, 0.22005, 0.22628, 0.24485, 0.30601, 0.39086", \
            "0.42694, 0.42808, 0.43116, 0.44178, 0.4766, 0.52598", \
            "0.8474, 0.84796, 0.84942, 0.85448, 0.87367, 0.90336" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.01732, 0.025183, 0.038867, 0.066419, 0.1211, 0.17566", \
            "0.020654, 0.027109, 0.038958, 0.065876, 0.12036, 0.17484", \
            "0.023, 0.031485, 0.043857, 0.067395, 0.12076, 0.17484", \
            "0.024683, 0.034756, 0.050037, 0.076688, 0.12494, 0.17721", \
            "0.026551, 0.037364, 0.054836, 0.08711, 0.14321, 0.19291", \
            "0.02956, 0.040564, 0.05876, 0.094268, 0.16022, 0.21979", \
            "0.035069, 0.046127, 0.064525, 0.10109, 0.1726, 0.24099" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.027854, 0.045501, 0.073784, 0.12897, 0.23791, 0.34653", \
            "0.03129, 0.046215, 0.072768, 0.12731, 0.23767, 0.34648", \
            "0.051383, 0.05883, 0.080468, 0.13008, 0.23644, 0.34605", \
            "0.099079, 0.1034, 0.11305, 0.15043, 0.24497, 0.34791", \
            "0.20649, 0.20874, 0.21467, 0.23205, 0.29598, 0.38225", \
            "0.41549, 0.41658, 0.41954, 0.42975, 0.4628, 0.51243", \
            "0.834, 0.83456, 0.83601, 0.84101, 0.85968, 0.88822" \
          );
        }
      }
    }
    pin (VBN) {
      direction : inout;
    }
  }
  cell (ipcalm_tap_1) {
    area : 29.0304;
    pin (VBN) {
      direction : inout;
    }
  }
  cell (ipcalm_rbias_1) {
    area : 159.6672;
    pin (VBN) {
      direction : inout;
    }
  }
  cell (ipcalm_fill_1) {
    area : 3.6288;
    pin (VBN) {
      direction : inout;
    }
  }
  cell (ipcalm_fill_2) {
    area : 7.2576;
    pin (VBN) {
      direction : inout;
    }
  }
  cell (ipcalm_fill_4) {
    area : 14.5152;
    pin (VBN) {
      direction : inout;
    }
  }
}
