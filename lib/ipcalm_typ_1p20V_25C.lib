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
      capacitance : 0.0042738;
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
            "0.019303, 0.027251, 0.040811, 0.068103, 0.12289, 0.17774", \
            "0.021397, 0.028952, 0.041483, 0.067866, 0.1221, 0.17673", \
            "0.022399, 0.03136, 0.044911, 0.069784, 0.12241, 0.17645", \
            "0.022672, 0.032805, 0.048437, 0.076288, 0.12638, 0.17825", \
            "0.021478, 0.032327, 0.049858, 0.082486, 0.13987, 0.19133", \
            "0.018622, 0.029661, 0.047911, 0.083564, 0.15005, 0.21039", \
            "0.013119, 0.0242, 0.042631, 0.079281, 0.15111, 0.21995" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.032249, 0.048257, 0.075532, 0.13022, 0.23968, 0.3491", \
            "0.042335, 0.054652, 0.078562, 0.13063, 0.23969, 0.34911", \
            "0.063431, 0.071093, 0.089936, 0.13666, 0.24068, 0.34914", \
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
            "0.017671, 0.025522, 0.039244, 0.06679, 0.12143, 0.17598", \
            "0.021019, 0.027358, 0.039289, 0.066209, 0.12069, 0.17516", \
            "0.023621, 0.031944, 0.044148, 0.067675, 0.12107, 0.17516", \
            "0.025476, 0.035444, 0.050572, 0.077027, 0.12521, 0.17751", \
            "0.027408, 0.038189, 0.055585, 0.087701, 0.14359, 0.19316", \
            "0.03043, 0.041426, 0.059601, 0.095043, 0.16084, 0.22028", \
            "0.035947, 0.047003, 0.065395, 0.10194, 0.17339, 0.2417" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.029873, 0.047429, 0.075638, 0.1308, 0.23973, 0.34835", \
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
            "-0.002996, -0.0073062, -0.014493, -0.028866, -0.057611, -0.086357", \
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
            "0.019303, 0.027251, 0.040811, 0.068103, 0.12289, 0.17774", \
            "0.021397, 0.028952, 0.041483, 0.067866, 0.1221, 0.17673", \
            "0.022399, 0.03136, 0.044911, 0.069784, 0.12241, 0.17645", \
            "0.022672, 0.032805, 0.048437, 0.076288, 0.12638, 0.17825", \
            "0.021478, 0.032327, 0.049858, 0.082486, 0.13987, 0.19133", \
            "0.018622, 0.029661, 0.047911, 0.083564, 0.15005, 0.21039", \
            "0.013119, 0.0242, 0.042631, 0.079281, 0.15111, 0.21995" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.032249, 0.048257, 0.075532, 0.13022, 0.23968, 0.3491", \
            "0.042335, 0.054652, 0.078562, 0.13063, 0.23969, 0.34911", \
            "0.063431, 0.071093, 0.089936, 0.13666, 0.24068, 0.34914", \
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
            "0.017671, 0.025522, 0.039244, 0.06679, 0.12143, 0.17598", \
            "0.021019, 0.027358, 0.039289, 0.066209, 0.12069, 0.17516", \
            "0.023621, 0.031944, 0.044148, 0.067675, 0.12107, 0.17516", \
            "0.025476, 0.035444, 0.050572, 0.077027, 0.12521, 0.17751", \
            "0.027408, 0.038189, 0.055585, 0.087701, 0.14359, 0.19316", \
            "0.03043, 0.041426, 0.059601, 0.095043, 0.16084, 0.22028", \
            "0.035947, 0.047003, 0.065395, 0.10194, 0.17339, 0.2417" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.029873, 0.047429, 0.075638, 0.1308, 0.23973, 0.34835", \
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
            "-0.002996, -0.0073062, -0.014493, -0.028866, -0.057611, -0.086357", \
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
            "0.020638, 0.031521, 0.049122, 0.081902, 0.13949, 0.19108", \
            "0.017762, 0.028808, 0.04708, 0.0828, 0.14944, 0.20991", \
            "0.012246, 0.023329, 0.041766, 0.078435, 0.15032, 0.21924" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.030157, 0.046304, 0.073596, 0.12837, 0.23784, 0.34726", \
            "0.040846, 0.053064, 0.076821, 0.12877, 0.23784, 0.34728", \
            "0.062774, 0.069994, 0.088518, 0.135, 0.23887, 0.34731", \
            "0.11057, 0.11522, 0.12527, 0.15922, 0.25086, 0.35273", \
            "0.21764, 0.22005, 0.22628, 0.24485, 0.30601, 0.39087", \
            "0.42694, 0.42808, 0.43116, 0.44178, 0.4766, 0.52598", \
            "0.8474, 0.84796, 0.84942, 0.85448, 0.87367, 0.90336" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.017336, 0.025183, 0.038867, 0.06642, 0.1211, 0.17566", \
            "0.020654, 0.027109, 0.038958, 0.065876, 0.12036, 0.17484", \
            "0.023001, 0.031485, 0.043857, 0.067396, 0.12076, 0.17484", \
            "0.024683, 0.034756, 0.050037, 0.076688, 0.12494, 0.17721", \
            "0.026551, 0.037364, 0.054836, 0.087111, 0.14321, 0.19291", \
            "0.02956, 0.040564, 0.05876, 0.094268, 0.16023, 0.21979", \
            "0.035069, 0.046127, 0.064525, 0.10109, 0.1726, 0.24099" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.027868, 0.045501, 0.073784, 0.12897, 0.23791, 0.34654", \
            "0.03129, 0.046215, 0.072768, 0.12731, 0.23767, 0.34648", \
            "0.051383, 0.05883, 0.080469, 0.13008, 0.23644, 0.34605", \
            "0.099079, 0.1034, 0.11305, 0.15043, 0.24497, 0.34791", \
            "0.20649, 0.20874, 0.21467, 0.23205, 0.29598, 0.38225", \
            "0.41549, 0.41658, 0.41954, 0.42975, 0.4628, 0.51243", \
            "0.834, 0.83456, 0.83601, 0.84101, 0.85968, 0.88823" \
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
            "0.020638, 0.031521, 0.049122, 0.081902, 0.13949, 0.19108", \
            "0.017762, 0.028808, 0.04708, 0.0828, 0.14944, 0.20991", \
            "0.012246, 0.023329, 0.041766, 0.078435, 0.15032, 0.21924" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.030157, 0.046304, 0.073596, 0.12837, 0.23784, 0.34726", \
            "0.040846, 0.053064, 0.076821, 0.12877, 0.23784, 0.34728", \
            "0.062774, 0.069994, 0.088518, 0.135, 0.23887, 0.34731", \
            "0.11057, 0.11522, 0.12527, 0.15922, 0.25086, 0.35273", \
            "0.21764, 0.22005, 0.22628, 0.24485, 0.30601, 0.39087", \
            "0.42694, 0.42808, 0.43116, 0.44178, 0.4766, 0.52598", \
            "0.8474, 0.84796, 0.84942, 0.85448, 0.87367, 0.90336" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.017336, 0.025183, 0.038867, 0.06642, 0.1211, 0.17566", \
            "0.020654, 0.027109, 0.038958, 0.065876, 0.12036, 0.17484", \
            "0.023001, 0.031485, 0.043857, 0.067396, 0.12076, 0.17484", \
            "0.024683, 0.034756, 0.050037, 0.076688, 0.12494, 0.17721", \
            "0.026551, 0.037364, 0.054836, 0.087111, 0.14321, 0.19291", \
            "0.02956, 0.040564, 0.05876, 0.094268, 0.16023, 0.21979", \
            "0.035069, 0.046127, 0.064525, 0.10109, 0.1726, 0.24099" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.027868, 0.045501, 0.073784, 0.12897, 0.23791, 0.34654", \
            "0.03129, 0.046215, 0.072768, 0.12731, 0.23767, 0.34648", \
            "0.051383, 0.05883, 0.080469, 0.13008, 0.23644, 0.34605", \
            "0.099079, 0.1034, 0.11305, 0.15043, 0.24497, 0.34791", \
            "0.20649, 0.20874, 0.21467, 0.23205, 0.29598, 0.38225", \
            "0.41549, 0.41658, 0.41954, 0.42975, 0.4628, 0.51243", \
            "0.834, 0.83456, 0.83601, 0.84101, 0.85968, 0.88823" \
          );
        }
      }
    }
    pin (VBN) {
      direction : inout;
    }
  }
  cell (ipcalm_and2_1) {
    area : 79.8336;
    cell_leakage_power : 1.1869e+05;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 1.1896e+05;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 1.1893e+05;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 1.1833e+05;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 1.1856e+05;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.013156;
      rise_capacitance : 0.013162;
      fall_capacitance : 0.013149;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.012605;
      rise_capacitance : 0.012608;
      fall_capacitance : 0.012602;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0077313;
      rise_capacitance : 0.0077385;
      fall_capacitance : 0.007724;
      max_transition : 1;
    }
    pin (B_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0086066;
      rise_capacitance : 0.0086091;
      fall_capacitance : 0.008604;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      output_voltage : cml_output;
      function : "A&B";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.054365, 0.062606, 0.076406, 0.10418, 0.15984, 0.21553", \
            "0.051962, 0.059853, 0.073284, 0.10077, 0.15628, 0.21193", \
            "0.05312, 0.060209, 0.072745, 0.099225, 0.15405, 0.20941", \
            "0.055909, 0.063854, 0.076899, 0.10266, 0.15446, 0.20857", \
            "0.06062, 0.069631, 0.084158, 0.1118, 0.16403, 0.21527", \
            "0.064534, 0.074481, 0.090713, 0.12194, 0.18019, 0.23446", \
            "0.06889, 0.07917, 0.096213, 0.12985, 0.19484, 0.25659" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.092457, 0.1093, 0.13703, 0.19231, 0.30292, 0.41382", \
            "0.094448, 0.11035, 0.13727, 0.19274, 0.3035, 0.41437", \
            "0.10472, 0.11909, 0.14408, 0.19625, 0.30425, 0.41517", \
            "0.13543, 0.14602, 0.16619, 0.2119, 0.3128, 0.41921", \
            "0.21828, 0.22506, 0.2381, 0.26844, 0.35033, 0.44484", \
            "0.38808, 0.39215, 0.40004, 0.41969, 0.47207, 0.54068", \
            "0.74062, 0.74265, 0.74679, 0.75774, 0.789, 0.83101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.048908, 0.056827, 0.07033, 0.098049, 0.15408, 0.21021", \
            "0.045516, 0.052571, 0.065297, 0.092534, 0.14875, 0.20508", \
            "0.04927, 0.054444, 0.064399, 0.08875, 0.14398, 0.20033", \
            "0.05582, 0.06271, 0.073642, 0.094454, 0.14067, 0.19553", \
            "0.059315, 0.068083, 0.08199, 0.10782, 0.15511, 0.20043", \
            "0.058567, 0.068456, 0.084591, 0.11545, 0.17219, 0.22428", \
            "0.055013, 0.065215, 0.082151, 0.11563, 0.18027, 0.24142" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.087238, 0.10477, 0.13366, 0.19093, 0.30452, 0.41747", \
            "0.076376, 0.094614, 0.12526, 0.18512, 0.30169, 0.41602", \
            "0.071735, 0.088512, 0.118, 0.17708, 0.29487, 0.4123", \
            "0.093754, 0.10201, 0.12347, 0.17745, 0.2899, 0.40409", \
            "0.17644, 0.18207, 0.19262, 0.21785, 0.30981, 0.41403", \
            "0.3476, 0.35104, 0.35794, 0.37545, 0.42195, 0.49046", \
            "0.70142, 0.70314, 0.70673, 0.71656, 0.74559, 0.78483" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0026037, -0.0069203, -0.014114, -0.0285, -0.05727, -0.086039", \
            "-0.0026444, -0.0069569, -0.014147, -0.028531, -0.057299, -0.086067", \
            "-0.0026852, -0.0069977, -0.014188, -0.028572, -0.057341, -0.086109", \
            "-0.002761, -0.0070742, -0.014265, -0.02865, -0.057421, -0.086191", \
            "-0.0029195, -0.007233, -0.014425, -0.028814, -0.05759, -0.086362", \
            "-0.0032157, -0.00753, -0.014725, -0.02912, -0.057904, -0.086681", \
            "-0.0038026, -0.0081193, -0.015318, -0.029719, -0.058511, -0.087296" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0031307, -0.0074429, -0.01463, -0.029008, -0.057765, -0.086524", \
            "-0.0031575, -0.0074693, -0.014657, -0.029035, -0.057792, -0.086551", \
            "-0.003194, -0.0075065, -0.014695, -0.029074, -0.057834, -0.086593", \
            "-0.0032697, -0.0075826, -0.014772, -0.029153, -0.057915, -0.086676", \
            "-0.0034297, -0.0077425, -0.014933, -0.029317, -0.058085, -0.086848", \
            "-0.0037266, -0.0080398, -0.015232, -0.029623, -0.058399, -0.087168", \
            "-0.0043138, -0.0086292, -0.015826, -0.030222, -0.059007, -0.087785" \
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
            "0.054365, 0.062606, 0.076406, 0.10418, 0.15984, 0.21553", \
            "0.051962, 0.059853, 0.073284, 0.10077, 0.15628, 0.21193", \
            "0.05312, 0.060209, 0.072745, 0.099225, 0.15405, 0.20941", \
            "0.055909, 0.063854, 0.076899, 0.10266, 0.15446, 0.20857", \
            "0.06062, 0.069631, 0.084158, 0.1118, 0.16403, 0.21527", \
            "0.064534, 0.074481, 0.090713, 0.12194, 0.18019, 0.23446", \
            "0.06889, 0.07917, 0.096213, 0.12985, 0.19484, 0.25659" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.092457, 0.1093, 0.13703, 0.19231, 0.30292, 0.41382", \
            "0.094448, 0.11035, 0.13727, 0.19274, 0.3035, 0.41437", \
            "0.10472, 0.11909, 0.14408, 0.19625, 0.30425, 0.41517", \
            "0.13543, 0.14602, 0.16619, 0.2119, 0.3128, 0.41921", \
            "0.21828, 0.22506, 0.2381, 0.26844, 0.35033, 0.44484", \
            "0.38808, 0.39215, 0.40004, 0.41969, 0.47207, 0.54068", \
            "0.74062, 0.74265, 0.74679, 0.75774, 0.789, 0.83101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.048908, 0.056827, 0.07033, 0.098049, 0.15408, 0.21021", \
            "0.045516, 0.052571, 0.065297, 0.092534, 0.14875, 0.20508", \
            "0.04927, 0.054444, 0.064399, 0.08875, 0.14398, 0.20033", \
            "0.05582, 0.06271, 0.073642, 0.094454, 0.14067, 0.19553", \
            "0.059315, 0.068083, 0.08199, 0.10782, 0.15511, 0.20043", \
            "0.058567, 0.068456, 0.084591, 0.11545, 0.17219, 0.22428", \
            "0.055013, 0.065215, 0.082151, 0.11563, 0.18027, 0.24142" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.087238, 0.10477, 0.13366, 0.19093, 0.30452, 0.41747", \
            "0.076376, 0.094614, 0.12526, 0.18512, 0.30169, 0.41602", \
            "0.071735, 0.088512, 0.118, 0.17708, 0.29487, 0.4123", \
            "0.093754, 0.10201, 0.12347, 0.17745, 0.2899, 0.40409", \
            "0.17644, 0.18207, 0.19262, 0.21785, 0.30981, 0.41403", \
            "0.3476, 0.35104, 0.35794, 0.37545, 0.42195, 0.49046", \
            "0.70142, 0.70314, 0.70673, 0.71656, 0.74559, 0.78483" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0026037, -0.0069203, -0.014114, -0.0285, -0.05727, -0.086039", \
            "-0.0026444, -0.0069569, -0.014147, -0.028531, -0.057299, -0.086067", \
            "-0.0026852, -0.0069977, -0.014188, -0.028572, -0.057341, -0.086109", \
            "-0.002761, -0.0070742, -0.014265, -0.02865, -0.057421, -0.086191", \
            "-0.0029195, -0.007233, -0.014425, -0.028814, -0.05759, -0.086362", \
            "-0.0032157, -0.00753, -0.014725, -0.02912, -0.057904, -0.086681", \
            "-0.0038026, -0.0081193, -0.015318, -0.029719, -0.058511, -0.087296" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0031307, -0.0074429, -0.01463, -0.029008, -0.057765, -0.086524", \
            "-0.0031575, -0.0074693, -0.014657, -0.029035, -0.057792, -0.086551", \
            "-0.003194, -0.0075065, -0.014695, -0.029074, -0.057834, -0.086593", \
            "-0.0032697, -0.0075826, -0.014772, -0.029153, -0.057915, -0.086676", \
            "-0.0034297, -0.0077425, -0.014933, -0.029317, -0.058085, -0.086848", \
            "-0.0037266, -0.0080398, -0.015232, -0.029623, -0.058399, -0.087168", \
            "-0.0043138, -0.0086292, -0.015826, -0.030222, -0.059007, -0.087785" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.074555, 0.083249, 0.097586, 0.12593, 0.18204, 0.23787", \
            "0.074239, 0.082773, 0.096974, 0.12515, 0.18109, 0.23681", \
            "0.075829, 0.084164, 0.098048, 0.12583, 0.18137, 0.23687", \
            "0.079391, 0.088315, 0.10271, 0.13, 0.18439, 0.23915", \
            "0.081995, 0.092198, 0.10854, 0.13928, 0.19603, 0.24954", \
            "0.081318, 0.092736, 0.11128, 0.14662, 0.21154, 0.27108", \
            "0.077606, 0.089511, 0.10918, 0.14777, 0.22147, 0.29058" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.10396, 0.1198, 0.14628, 0.19977, 0.30803, 0.41743", \
            "0.1062, 0.12169, 0.14781, 0.20086, 0.30872, 0.41792", \
            "0.1148, 0.12889, 0.15325, 0.204, 0.31038, 0.41901", \
            "0.14056, 0.15221, 0.17316, 0.21892, 0.3186, 0.4236", \
            "0.21823, 0.2262, 0.24023, 0.274, 0.35705, 0.4512", \
            "0.38741, 0.3925, 0.4022, 0.42526, 0.48147, 0.55178", \
            "0.74524, 0.74785, 0.7531, 0.76672, 0.80384, 0.85053" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.072067, 0.080602, 0.094756, 0.12301, 0.17949, 0.23588", \
            "0.07061, 0.079129, 0.093335, 0.12173, 0.17832, 0.23475", \
            "0.071503, 0.079637, 0.093518, 0.12177, 0.17827, 0.23466", \
            "0.077702, 0.086009, 0.099333, 0.12533, 0.18041, 0.23626", \
            "0.083878, 0.093977, 0.10998, 0.13967, 0.19388, 0.24596", \
            "0.088052, 0.099387, 0.11779, 0.15275, 0.21651, 0.27464", \
            "0.092767, 0.10457, 0.12409, 0.16236, 0.23538, 0.30373" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.098042, 0.11481, 0.14266, 0.19837, 0.31001, 0.42191", \
            "0.096615, 0.11366, 0.14189, 0.19804, 0.31, 0.42194", \
            "0.097114, 0.11367, 0.1414, 0.19739, 0.30988, 0.422", \
            "0.11365, 0.12776, 0.15247, 0.20395, 0.31142, 0.42192", \
            "0.18913, 0.19706, 0.21139, 0.2488, 0.33989, 0.43993", \
            "0.36147, 0.36624, 0.37551, 0.39783, 0.45371, 0.52911", \
            "0.71973, 0.72227, 0.72738, 0.74062, 0.7769, 0.82263" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0042154, -0.0085274, -0.015713, -0.030081, -0.058816, -0.087552", \
            "-0.0042584, -0.0085702, -0.015756, -0.030125, -0.058861, -0.087597", \
            "-0.0043177, -0.0086282, -0.015812, -0.030181, -0.058917, -0.087654", \
            "-0.0044139, -0.0087235, -0.015907, -0.030275, -0.059013, -0.087749", \
            "-0.0045987, -0.0089079, -0.016092, -0.030464, -0.059206, -0.087945", \
            "-0.0049303, -0.0092398, -0.016426, -0.030804, -0.059555, -0.088299", \
            "-0.0055844, -0.0098965, -0.017087, -0.031471, -0.060231, -0.088983" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0014555, -0.005774, -0.012973, -0.027373, -0.056173, -0.084973", \
            "-0.0014887, -0.0058059, -0.013005, -0.027405, -0.056205, -0.085005", \
            "-0.0015343, -0.0058517, -0.01305, -0.02745, -0.05625, -0.08505", \
            "-0.0016255, -0.0059426, -0.013141, -0.027542, -0.056344, -0.085144", \
            "-0.0018038, -0.0061208, -0.01332, -0.027724, -0.056531, -0.085333", \
            "-0.0021354, -0.0064535, -0.013655, -0.028065, -0.056879, -0.085687", \
            "-0.0027868, -0.007107, -0.014312, -0.028728, -0.057551, -0.086366" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.074555, 0.083249, 0.097586, 0.12593, 0.18204, 0.23787", \
            "0.074239, 0.082773, 0.096974, 0.12515, 0.18109, 0.23681", \
            "0.075829, 0.084164, 0.098048, 0.12583, 0.18137, 0.23687", \
            "0.079391, 0.088315, 0.10271, 0.13, 0.18439, 0.23915", \
            "0.081995, 0.092198, 0.10854, 0.13928, 0.19603, 0.24954", \
            "0.081318, 0.092736, 0.11128, 0.14662, 0.21154, 0.27108", \
            "0.077606, 0.089511, 0.10918, 0.14777, 0.22147, 0.29058" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.10396, 0.1198, 0.14628, 0.19977, 0.30803, 0.41743", \
            "0.1062, 0.12169, 0.14781, 0.20086, 0.30872, 0.41792", \
            "0.1148, 0.12889, 0.15325, 0.204, 0.31038, 0.41901", \
            "0.14056, 0.15221, 0.17316, 0.21892, 0.3186, 0.4236", \
            "0.21823, 0.2262, 0.24023, 0.274, 0.35705, 0.4512", \
            "0.38741, 0.3925, 0.4022, 0.42526, 0.48147, 0.55178", \
            "0.74524, 0.74785, 0.7531, 0.76672, 0.80384, 0.85053" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.072067, 0.080602, 0.094756, 0.12301, 0.17949, 0.23588", \
            "0.07061, 0.079129, 0.093335, 0.12173, 0.17832, 0.23475", \
            "0.071503, 0.079637, 0.093518, 0.12177, 0.17827, 0.23466", \
            "0.077702, 0.086009, 0.099333, 0.12533, 0.18041, 0.23626", \
            "0.083878, 0.093977, 0.10998, 0.13967, 0.19388, 0.24596", \
            "0.088052, 0.099387, 0.11779, 0.15275, 0.21651, 0.27464", \
            "0.092767, 0.10457, 0.12409, 0.16236, 0.23538, 0.30373" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.098042, 0.11481, 0.14266, 0.19837, 0.31001, 0.42191", \
            "0.096615, 0.11366, 0.14189, 0.19804, 0.31, 0.42194", \
            "0.097114, 0.11367, 0.1414, 0.19739, 0.30988, 0.422", \
            "0.11365, 0.12776, 0.15247, 0.20395, 0.31142, 0.42192", \
            "0.18913, 0.19706, 0.21139, 0.2488, 0.33989, 0.43993", \
            "0.36147, 0.36624, 0.37551, 0.39783, 0.45371, 0.52911", \
            "0.71973, 0.72227, 0.72738, 0.74062, 0.7769, 0.82263" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0042154, -0.0085274, -0.015713, -0.030081, -0.058816, -0.087552", \
            "-0.0042584, -0.0085702, -0.015756, -0.030125, -0.058861, -0.087597", \
            "-0.0043177, -0.0086282, -0.015812, -0.030181, -0.058917, -0.087654", \
            "-0.0044139, -0.0087235, -0.015907, -0.030275, -0.059013, -0.087749", \
            "-0.0045987, -0.0089079, -0.016092, -0.030464, -0.059206, -0.087945", \
            "-0.0049303, -0.0092398, -0.016426, -0.030804, -0.059555, -0.088299", \
            "-0.0055844, -0.0098965, -0.017087, -0.031471, -0.060231, -0.088983" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0014555, -0.005774, -0.012973, -0.027373, -0.056173, -0.084973", \
            "-0.0014887, -0.0058059, -0.013005, -0.027405, -0.056205, -0.085005", \
            "-0.0015343, -0.0058517, -0.01305, -0.02745, -0.05625, -0.08505", \
            "-0.0016255, -0.0059426, -0.013141, -0.027542, -0.056344, -0.085144", \
            "-0.0018038, -0.0061208, -0.01332, -0.027724, -0.056531, -0.085333", \
            "-0.0021354, -0.0064535, -0.013655, -0.028065, -0.056879, -0.085687", \
            "-0.0027868, -0.007107, -0.014312, -0.028728, -0.057551, -0.086366" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      output_voltage : cml_output;
      function : "!(A&B)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.035925, 0.044587, 0.058873, 0.08728, 0.14394, 0.2005", \
            "0.034622, 0.042455, 0.055987, 0.083692, 0.13983, 0.1962", \
            "0.034819, 0.043454, 0.056452, 0.082214, 0.13692, 0.19271", \
            "0.035774, 0.044587, 0.058551, 0.08511, 0.13653, 0.19035", \
            "0.036236, 0.045782, 0.061159, 0.090064, 0.14317, 0.19462", \
            "0.032465, 0.042622, 0.059295, 0.091506, 0.15138, 0.20656", \
            "0.023085, 0.033405, 0.050554, 0.084544, 0.15056, 0.21334" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.058155, 0.075226, 0.10362, 0.16027, 0.27324, 0.38609", \
            "0.063508, 0.078472, 0.10471, 0.16001, 0.27312, 0.38604", \
            "0.079226, 0.09097, 0.11377, 0.16472, 0.27351, 0.38586", \
            "0.12001, 0.12614, 0.14104, 0.18247, 0.28217, 0.38969", \
            "0.20473, 0.20935, 0.21932, 0.24589, 0.32161, 0.41568", \
            "0.37619, 0.3791, 0.38518, 0.40167, 0.45009, 0.51502", \
            "0.73054, 0.73193, 0.73502, 0.74397, 0.77181, 0.81114" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.03102, 0.039334, 0.053849, 0.083045, 0.14035, 0.19671", \
            "0.031744, 0.038091, 0.050254, 0.077996, 0.13561, 0.19232", \
            "0.037448, 0.043816, 0.053293, 0.07574, 0.13171, 0.18864", \
            "0.041969, 0.050132, 0.062615, 0.085176, 0.13048, 0.18574", \
            "0.046249, 0.055889, 0.071188, 0.099219, 0.149, 0.19537", \
            "0.05171, 0.061857, 0.078563, 0.11079, 0.16999, 0.22379", \
            "0.061398, 0.071674, 0.088764, 0.12269, 0.18861, 0.25113" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.059044, 0.079476, 0.1106, 0.16901, 0.28198, 0.39343", \
            "0.045458, 0.066566, 0.10013, 0.16239, 0.27907, 0.39222", \
            "0.048832, 0.062261, 0.093581, 0.15532, 0.27242, 0.38864", \
            "0.086206, 0.092133, 0.1053, 0.15812, 0.27, 0.38203", \
            "0.17468, 0.1787, 0.18728, 0.20951, 0.29441, 0.39595", \
            "0.35056, 0.35268, 0.35765, 0.37225, 0.41502, 0.47886", \
            "0.70607, 0.70713, 0.7096, 0.71728, 0.74291, 0.77978" \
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
            "0.035925, 0.044587, 0.058873, 0.08728, 0.14394, 0.2005", \
            "0.034622, 0.042455, 0.055987, 0.083692, 0.13983, 0.1962", \
            "0.034819, 0.043454, 0.056452, 0.082214, 0.13692, 0.19271", \
            "0.035774, 0.044587, 0.058551, 0.08511, 0.13653, 0.19035", \
            "0.036236, 0.045782, 0.061159, 0.090064, 0.14317, 0.19462", \
            "0.032465, 0.042622, 0.059295, 0.091506, 0.15138, 0.20656", \
            "0.023085, 0.033405, 0.050554, 0.084544, 0.15056, 0.21334" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.058155, 0.075226, 0.10362, 0.16027, 0.27324, 0.38609", \
            "0.063508, 0.078472, 0.10471, 0.16001, 0.27312, 0.38604", \
            "0.079226, 0.09097, 0.11377, 0.16472, 0.27351, 0.38586", \
            "0.12001, 0.12614, 0.14104, 0.18247, 0.28217, 0.38969", \
            "0.20473, 0.20935, 0.21932, 0.24589, 0.32161, 0.41568", \
            "0.37619, 0.3791, 0.38518, 0.40167, 0.45009, 0.51502", \
            "0.73054, 0.73193, 0.73502, 0.74397, 0.77181, 0.81114" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.03102, 0.039334, 0.053849, 0.083045, 0.14035, 0.19671", \
            "0.031744, 0.038091, 0.050254, 0.077996, 0.13561, 0.19232", \
            "0.037448, 0.043816, 0.053293, 0.07574, 0.13171, 0.18864", \
            "0.041969, 0.050132, 0.062615, 0.085176, 0.13048, 0.18574", \
            "0.046249, 0.055889, 0.071188, 0.099219, 0.149, 0.19537", \
            "0.05171, 0.061857, 0.078563, 0.11079, 0.16999, 0.22379", \
            "0.061398, 0.071674, 0.088764, 0.12269, 0.18861, 0.25113" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.059044, 0.079476, 0.1106, 0.16901, 0.28198, 0.39343", \
            "0.045458, 0.066566, 0.10013, 0.16239, 0.27907, 0.39222", \
            "0.048832, 0.062261, 0.093581, 0.15532, 0.27242, 0.38864", \
            "0.086206, 0.092133, 0.1053, 0.15812, 0.27, 0.38203", \
            "0.17468, 0.1787, 0.18728, 0.20951, 0.29441, 0.39595", \
            "0.35056, 0.35268, 0.35765, 0.37225, 0.41502, 0.47886", \
            "0.70607, 0.70713, 0.7096, 0.71728, 0.74291, 0.77978" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.061029, 0.071207, 0.087348, 0.11812, 0.17717, 0.23496", \
            "0.061137, 0.071052, 0.086978, 0.11746, 0.17626, 0.23393", \
            "0.063406, 0.073033, 0.088511, 0.11847, 0.17674, 0.23411", \
            "0.067379, 0.07724, 0.093043, 0.12276, 0.17978, 0.23632", \
            "0.071105, 0.081744, 0.098889, 0.13117, 0.19031, 0.24593", \
            "0.071401, 0.082942, 0.10178, 0.13788, 0.20445, 0.26544", \
            "0.069181, 0.081083, 0.10077, 0.13948, 0.21371, 0.28352" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.097189, 0.11279, 0.13937, 0.19339, 0.30268, 0.41286", \
            "0.10161, 0.11628, 0.14198, 0.19508, 0.30363, 0.4135", \
            "0.11301, 0.12587, 0.14933, 0.19968, 0.306, 0.41502", \
            "0.14352, 0.15325, 0.17231, 0.2165, 0.31567, 0.42094", \
            "0.22515, 0.23169, 0.24429, 0.27592, 0.35714, 0.45085", \
            "0.39725, 0.40143, 0.40976, 0.43081, 0.4858, 0.55561", \
            "0.7563, 0.75851, 0.76312, 0.77551, 0.81076, 0.85666" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.070061, 0.07888, 0.093103, 0.1209, 0.17617, 0.23158", \
            "0.06845, 0.077306, 0.09162, 0.11955, 0.17497, 0.23044", \
            "0.069181, 0.077612, 0.091548, 0.11933, 0.17474, 0.23022", \
            "0.074441, 0.083144, 0.096812, 0.12284, 0.17682, 0.23179", \
            "0.077627, 0.088276, 0.10503, 0.13567, 0.19052, 0.24213", \
            "0.078862, 0.090553, 0.10962, 0.14581, 0.21124, 0.27019", \
            "0.081582, 0.093529, 0.11333, 0.1523, 0.22685, 0.29647" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.083929, 0.098192, 0.12321, 0.17572, 0.28423, 0.39428", \
            "0.081515, 0.096303, 0.12196, 0.17506, 0.28401, 0.39418", \
            "0.079513, 0.094429, 0.12025, 0.17396, 0.28358, 0.39399", \
            "0.093334, 0.10576, 0.12881, 0.17871, 0.2845, 0.39366", \
            "0.16868, 0.17585, 0.1894, 0.22305, 0.31176, 0.41066", \
            "0.34138, 0.34532, 0.35359, 0.37475, 0.42821, 0.50007", \
            "0.70175, 0.70358, 0.70759, 0.71904, 0.75317, 0.79758" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.061029, 0.071207, 0.087348, 0.11812, 0.17717, 0.23496", \
            "0.061137, 0.071052, 0.086978, 0.11746, 0.17626, 0.23393", \
            "0.063406, 0.073033, 0.088511, 0.11847, 0.17674, 0.23411", \
            "0.067379, 0.07724, 0.093043, 0.12276, 0.17978, 0.23632", \
            "0.071105, 0.081744, 0.098889, 0.13117, 0.19031, 0.24593", \
            "0.071401, 0.082942, 0.10178, 0.13788, 0.20445, 0.26544", \
            "0.069181, 0.081083, 0.10077, 0.13948, 0.21371, 0.28352" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.097189, 0.11279, 0.13937, 0.19339, 0.30268, 0.41286", \
            "0.10161, 0.11628, 0.14198, 0.19508, 0.30363, 0.4135", \
            "0.11301, 0.12587, 0.14933, 0.19968, 0.306, 0.41502", \
            "0.14352, 0.15325, 0.17231, 0.2165, 0.31567, 0.42094", \
            "0.22515, 0.23169, 0.24429, 0.27592, 0.35714, 0.45085", \
            "0.39725, 0.40143, 0.40976, 0.43081, 0.4858, 0.55561", \
            "0.7563, 0.75851, 0.76312, 0.77551, 0.81076, 0.85666" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.070061, 0.07888, 0.093103, 0.1209, 0.17617, 0.23158", \
            "0.06845, 0.077306, 0.09162, 0.11955, 0.17497, 0.23044", \
            "0.069181, 0.077612, 0.091548, 0.11933, 0.17474, 0.23022", \
            "0.074441, 0.083144, 0.096812, 0.12284, 0.17682, 0.23179", \
            "0.077627, 0.088276, 0.10503, 0.13567, 0.19052, 0.24213", \
            "0.078862, 0.090553, 0.10962, 0.14581, 0.21124, 0.27019", \
            "0.081582, 0.093529, 0.11333, 0.1523, 0.22685, 0.29647" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.083929, 0.098192, 0.12321, 0.17572, 0.28423, 0.39428", \
            "0.081515, 0.096303, 0.12196, 0.17506, 0.28401, 0.39418", \
            "0.079513, 0.094429, 0.12025, 0.17396, 0.28358, 0.39399", \
            "0.093334, 0.10576, 0.12881, 0.17871, 0.2845, 0.39366", \
            "0.16868, 0.17585, 0.1894, 0.22305, 0.31176, 0.41066", \
            "0.34138, 0.34532, 0.35359, 0.37475, 0.42821, 0.50007", \
            "0.70175, 0.70358, 0.70759, 0.71904, 0.75317, 0.79758" \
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
