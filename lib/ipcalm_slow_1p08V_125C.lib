/* ipcalm_slow_1p08V_125C.lib, written by char/characterise.py from ngspice runs on the extracted netlists */
library (ipcalm_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  input_voltage (cml_input) {
    vil : 0.78;
    vih : 1.05;
    vimin : 0;
    vimax : 1.08;
  }
  output_voltage (cml_output) {
    vol : 0.83;
    voh : 1.03;
    vomin : 0;
    vomax : 1.08;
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
    cell_leakage_power : 81936;
    leakage_power () {
      when : "!A&A_N";
      value : 81938;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 81934;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0042919;
      rise_capacitance : 0.0042937;
      fall_capacitance : 0.0042902;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0038989;
      rise_capacitance : 0.0039012;
      fall_capacitance : 0.0038965;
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
            "0.022094, 0.031024, 0.046245, 0.076803, 0.13808, 0.19939", \
            "0.024066, 0.032231, 0.04642, 0.076167, 0.13691, 0.19805", \
            "0.024766, 0.034723, 0.04975, 0.077564, 0.13682, 0.19738", \
            "0.024654, 0.035937, 0.053239, 0.083925, 0.13989, 0.19844", \
            "0.022419, 0.034555, 0.054116, 0.090245, 0.15332, 0.20991", \
            "0.017532, 0.0299, 0.050347, 0.090196, 0.16388, 0.23024", \
            "0.0082852, 0.020695, 0.041344, 0.082411, 0.16273, 0.23925" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.036186, 0.054316, 0.08484, 0.14601, 0.26842, 0.39081", \
            "0.045901, 0.060267, 0.087517, 0.14627, 0.26848, 0.39084", \
            "0.066964, 0.07642, 0.098535, 0.15184, 0.26908, 0.3909", \
            "0.11577, 0.1213, 0.13363, 0.17461, 0.27982, 0.39513", \
            "0.22482, 0.22773, 0.23518, 0.25672, 0.33177, 0.4303", \
            "0.43857, 0.43991, 0.44358, 0.45627, 0.49708, 0.55867", \
            "0.86792, 0.86855, 0.87022, 0.87611, 0.89892, 0.93387" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.020414, 0.029248, 0.044436, 0.075038, 0.13593, 0.1967", \
            "0.023876, 0.030712, 0.044305, 0.074328, 0.13507, 0.19578", \
            "0.027324, 0.036215, 0.049158, 0.075715, 0.13544, 0.1958", \
            "0.030085, 0.040987, 0.057352, 0.085703, 0.13949, 0.19819", \
            "0.033289, 0.045288, 0.064488, 0.09954, 0.15986, 0.21308", \
            "0.038392, 0.050673, 0.07093, 0.1102, 0.1823, 0.24682", \
            "0.047709, 0.060069, 0.080603, 0.12134, 0.20069, 0.27599" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033733, 0.053157, 0.084509, 0.14602, 0.26759, 0.38884", \
            "0.035032, 0.052219, 0.082317, 0.14406, 0.26707, 0.38856", \
            "0.05233, 0.062775, 0.088433, 0.14512, 0.2652, 0.38787", \
            "0.10051, 0.1055, 0.11777, 0.16288, 0.27108, 0.38746", \
            "0.20921, 0.2119, 0.21879, 0.23845, 0.31712, 0.41684", \
            "0.42145, 0.42273, 0.42617, 0.43798, 0.475, 0.53807", \
            "0.8475, 0.84813, 0.84975, 0.85542, 0.87694, 0.90943" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0024283, -0.0059176, -0.011734, -0.023366, -0.046633, -0.069901", \
            "-0.0024802, -0.0059691, -0.011785, -0.023417, -0.046683, -0.06995", \
            "-0.0025478, -0.0060392, -0.011857, -0.023491, -0.046757, -0.070025", \
            "-0.0026792, -0.0061737, -0.011995, -0.023632, -0.046901, -0.070169", \
            "-0.0029612, -0.0064584, -0.012284, -0.023925, -0.0472, -0.070472", \
            "-0.0035025, -0.0070001, -0.012826, -0.02447, -0.047755, -0.071034", \
            "-0.0045782, -0.0080734, -0.013896, -0.02554, -0.048831, -0.072121" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0022445, -0.0057327, -0.011548, -0.02318, -0.046447, -0.069715", \
            "-0.0022936, -0.0057826, -0.011598, -0.023231, -0.046497, -0.069765", \
            "-0.0023608, -0.0058524, -0.011671, -0.023305, -0.046571, -0.069839", \
            "-0.0024923, -0.0059869, -0.011809, -0.023446, -0.046715, -0.069983", \
            "-0.0027743, -0.0062716, -0.012097, -0.023739, -0.047015, -0.070287", \
            "-0.0033157, -0.0068133, -0.012639, -0.024284, -0.047569, -0.070849", \
            "-0.0043916, -0.0078868, -0.01371, -0.025354, -0.048645, -0.071936" \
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
            "0.022094, 0.031024, 0.046245, 0.076803, 0.13808, 0.19939", \
            "0.024066, 0.032231, 0.04642, 0.076167, 0.13691, 0.19805", \
            "0.024766, 0.034723, 0.04975, 0.077564, 0.13682, 0.19738", \
            "0.024654, 0.035937, 0.053239, 0.083925, 0.13989, 0.19844", \
            "0.022419, 0.034555, 0.054116, 0.090245, 0.15332, 0.20991", \
            "0.017532, 0.0299, 0.050347, 0.090196, 0.16388, 0.23024", \
            "0.0082852, 0.020695, 0.041344, 0.082411, 0.16273, 0.23925" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.036186, 0.054316, 0.08484, 0.14601, 0.26842, 0.39081", \
            "0.045901, 0.060267, 0.087517, 0.14627, 0.26848, 0.39084", \
            "0.066964, 0.07642, 0.098535, 0.15184, 0.26908, 0.3909", \
            "0.11577, 0.1213, 0.13363, 0.17461, 0.27982, 0.39513", \
            "0.22482, 0.22773, 0.23518, 0.25672, 0.33177, 0.4303", \
            "0.43857, 0.43991, 0.44358, 0.45627, 0.49708, 0.55867", \
            "0.86792, 0.86855, 0.87022, 0.87611, 0.89892, 0.93387" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.020414, 0.029248, 0.044436, 0.075038, 0.13593, 0.1967", \
            "0.023876, 0.030712, 0.044305, 0.074328, 0.13507, 0.19578", \
            "0.027324, 0.036215, 0.049158, 0.075715, 0.13544, 0.1958", \
            "0.030085, 0.040987, 0.057352, 0.085703, 0.13949, 0.19819", \
            "0.033289, 0.045288, 0.064488, 0.09954, 0.15986, 0.21308", \
            "0.038392, 0.050673, 0.07093, 0.1102, 0.1823, 0.24682", \
            "0.047709, 0.060069, 0.080603, 0.12134, 0.20069, 0.27599" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033733, 0.053157, 0.084509, 0.14602, 0.26759, 0.38884", \
            "0.035032, 0.052219, 0.082317, 0.14406, 0.26707, 0.38856", \
            "0.05233, 0.062775, 0.088433, 0.14512, 0.2652, 0.38787", \
            "0.10051, 0.1055, 0.11777, 0.16288, 0.27108, 0.38746", \
            "0.20921, 0.2119, 0.21879, 0.23845, 0.31712, 0.41684", \
            "0.42145, 0.42273, 0.42617, 0.43798, 0.475, 0.53807", \
            "0.8475, 0.84813, 0.84975, 0.85542, 0.87694, 0.90943" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0024283, -0.0059176, -0.011734, -0.023366, -0.046633, -0.069901", \
            "-0.0024802, -0.0059691, -0.011785, -0.023417, -0.046683, -0.06995", \
            "-0.0025478, -0.0060392, -0.011857, -0.023491, -0.046757, -0.070025", \
            "-0.0026792, -0.0061737, -0.011995, -0.023632, -0.046901, -0.070169", \
            "-0.0029612, -0.0064584, -0.012284, -0.023925, -0.0472, -0.070472", \
            "-0.0035025, -0.0070001, -0.012826, -0.02447, -0.047755, -0.071034", \
            "-0.0045782, -0.0080734, -0.013896, -0.02554, -0.048831, -0.072121" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0022445, -0.0057327, -0.011548, -0.02318, -0.046447, -0.069715", \
            "-0.0022936, -0.0057826, -0.011598, -0.023231, -0.046497, -0.069765", \
            "-0.0023608, -0.0058524, -0.011671, -0.023305, -0.046571, -0.069839", \
            "-0.0024923, -0.0059869, -0.011809, -0.023446, -0.046715, -0.069983", \
            "-0.0027743, -0.0062716, -0.012097, -0.023739, -0.047015, -0.070287", \
            "-0.0033157, -0.0068133, -0.012639, -0.024284, -0.047569, -0.070849", \
            "-0.0043916, -0.0078868, -0.01371, -0.025354, -0.048645, -0.071936" \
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
            "0.021698, 0.030705, 0.045931, 0.076512, 0.1378, 0.19913", \
            "0.023846, 0.031989, 0.04617, 0.075905, 0.13665, 0.19779", \
            "0.024244, 0.034381, 0.049612, 0.077349, 0.13658, 0.19714", \
            "0.023933, 0.03533, 0.0528, 0.083711, 0.13971, 0.19822", \
            "0.0216, 0.033775, 0.053426, 0.089734, 0.15305, 0.20979", \
            "0.016684, 0.02906, 0.049533, 0.089465, 0.16333, 0.22984", \
            "0.0074205, 0.019833, 0.040488, 0.081578, 0.16198, 0.23859" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033938, 0.0522, 0.082766, 0.14395, 0.26636, 0.38876", \
            "0.044155, 0.05829, 0.085494, 0.14418, 0.26642, 0.3888", \
            "0.066064, 0.07509, 0.096882, 0.14996, 0.26703, 0.38885", \
            "0.11532, 0.12072, 0.13262, 0.17308, 0.27802, 0.39322", \
            "0.22458, 0.22736, 0.23465, 0.25598, 0.33034, 0.42865", \
            "0.43846, 0.43972, 0.44328, 0.45577, 0.49644, 0.55755", \
            "0.86787, 0.86847, 0.87008, 0.87585, 0.89845, 0.93327" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.020125, 0.028894, 0.044123, 0.074757, 0.13566, 0.19644", \
            "0.023618, 0.030475, 0.044035, 0.074061, 0.13482, 0.19553", \
            "0.026777, 0.035852, 0.048983, 0.075484, 0.13519, 0.19555", \
            "0.029325, 0.040356, 0.056901, 0.085477, 0.13929, 0.19796", \
            "0.032446, 0.044486, 0.063782, 0.099023, 0.15958, 0.21294", \
            "0.037527, 0.049821, 0.070105, 0.10947, 0.18176, 0.24642", \
            "0.046837, 0.0592, 0.079741, 0.1205, 0.19993, 0.27533" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.031521, 0.051076, 0.082509, 0.14399, 0.26556, 0.3868", \
            "0.03319, 0.050238, 0.080367, 0.14211, 0.26507, 0.38653", \
            "0.051602, 0.061328, 0.08665, 0.14323, 0.26321, 0.38585", \
            "0.10002, 0.10486, 0.1167, 0.16129, 0.26927, 0.38555", \
            "0.20896, 0.2115, 0.21823, 0.23762, 0.31565, 0.41515", \
            "0.42131, 0.42252, 0.42584, 0.43745, 0.47432, 0.53686", \
            "0.84741, 0.848, 0.84957, 0.85512, 0.87643, 0.9088" \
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
            "0.021698, 0.030705, 0.045931, 0.076512, 0.1378, 0.19913", \
            "0.023846, 0.031989, 0.04617, 0.075905, 0.13665, 0.19779", \
            "0.024244, 0.034381, 0.049612, 0.077349, 0.13658, 0.19714", \
            "0.023933, 0.03533, 0.0528, 0.083711, 0.13971, 0.19822", \
            "0.0216, 0.033775, 0.053426, 0.089734, 0.15305, 0.20979", \
            "0.016684, 0.02906, 0.049533, 0.089465, 0.16333, 0.22984", \
            "0.0074205, 0.019833, 0.040488, 0.081578, 0.16198, 0.23859" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033938, 0.0522, 0.082766, 0.14395, 0.26636, 0.38876", \
            "0.044155, 0.05829, 0.085494, 0.14418, 0.26642, 0.3888", \
            "0.066064, 0.07509, 0.096882, 0.14996, 0.26703, 0.38885", \
            "0.11532, 0.12072, 0.13262, 0.17308, 0.27802, 0.39322", \
            "0.22458, 0.22736, 0.23465, 0.25598, 0.33034, 0.42865", \
            "0.43846, 0.43972, 0.44328, 0.45577, 0.49644, 0.55755", \
            "0.86787, 0.86847, 0.87008, 0.87585, 0.89845, 0.93327" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.020125, 0.028894, 0.044123, 0.074757, 0.13566, 0.19644", \
            "0.023618, 0.030475, 0.044035, 0.074061, 0.13482, 0.19553", \
            "0.026777, 0.035852, 0.048983, 0.075484, 0.13519, 0.19555", \
            "0.029325, 0.040356, 0.056901, 0.085477, 0.13929, 0.19796", \
            "0.032446, 0.044486, 0.063782, 0.099023, 0.15958, 0.21294", \
            "0.037527, 0.049821, 0.070105, 0.10947, 0.18176, 0.24642", \
            "0.046837, 0.0592, 0.079741, 0.1205, 0.19993, 0.27533" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.031521, 0.051076, 0.082509, 0.14399, 0.26556, 0.3868", \
            "0.03319, 0.050238, 0.080367, 0.14211, 0.26507, 0.38653", \
            "0.051602, 0.061328, 0.08665, 0.14323, 0.26321, 0.38585", \
            "0.10002, 0.10486, 0.1167, 0.16129, 0.26927, 0.38555", \
            "0.20896, 0.2115, 0.21823, 0.23762, 0.31565, 0.41515", \
            "0.42131, 0.42252, 0.42584, 0.43745, 0.47432, 0.53686", \
            "0.84741, 0.848, 0.84957, 0.85512, 0.87643, 0.9088" \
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
    cell_leakage_power : 82594;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 82758;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 82777;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 82412;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 82428;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.01201;
      rise_capacitance : 0.012012;
      fall_capacitance : 0.012007;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.011508;
      rise_capacitance : 0.011513;
      fall_capacitance : 0.011504;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0073477;
      rise_capacitance : 0.0073478;
      fall_capacitance : 0.0073476;
      max_transition : 1;
    }
    pin (B_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0082093;
      rise_capacitance : 0.0082186;
      fall_capacitance : 0.0082;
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
            "0.062229, 0.071385, 0.086782, 0.11773, 0.17977, 0.24179", \
            "0.059412, 0.068256, 0.083294, 0.11397, 0.17584, 0.23783", \
            "0.059688, 0.067725, 0.081926, 0.11169, 0.17294, 0.2347", \
            "0.062132, 0.07103, 0.085705, 0.11392, 0.17243, 0.23307", \
            "0.066526, 0.076444, 0.092462, 0.12307, 0.18146, 0.23848", \
            "0.070242, 0.081274, 0.099226, 0.13366, 0.19783, 0.25787", \
            "0.07321, 0.084756, 0.10385, 0.14138, 0.21337, 0.28138" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.10382, 0.12259, 0.15355, 0.21514, 0.33834, 0.46179", \
            "0.1048, 0.12274, 0.15373, 0.21553, 0.33888, 0.46231", \
            "0.11506, 0.13143, 0.15969, 0.2183, 0.33965, 0.46315", \
            "0.1451, 0.1576, 0.1811, 0.23344, 0.34742, 0.46669", \
            "0.22896, 0.23707, 0.25119, 0.28796, 0.3831, 0.49078", \
            "0.39792, 0.40304, 0.41284, 0.43687, 0.49898, 0.5811", \
            "0.74871, 0.75147, 0.757, 0.77119, 0.81052, 0.86205" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.05636, 0.065141, 0.080156, 0.11089, 0.17311, 0.23546", \
            "0.052699, 0.060764, 0.074995, 0.1052, 0.16754, 0.2301", \
            "0.055134, 0.06138, 0.073236, 0.10091, 0.16228, 0.22487", \
            "0.063709, 0.071076, 0.082776, 0.10485, 0.15834, 0.21959", \
            "0.069212, 0.078714, 0.093729, 0.12157, 0.17269, 0.22199", \
            "0.070042, 0.081021, 0.098819, 0.13257, 0.19419, 0.25075", \
            "0.0683, 0.079755, 0.098721, 0.13603, 0.20742, 0.27438" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.098831, 0.11822, 0.15022, 0.21369, 0.33984, 0.46543", \
            "0.087156, 0.10769, 0.14145, 0.20756, 0.33657, 0.46355", \
            "0.079666, 0.098606, 0.13152, 0.19767, 0.32964, 0.45946", \
            "0.095863, 0.10719, 0.13312, 0.19451, 0.32109, 0.44911", \
            "0.1769, 0.18348, 0.19557, 0.22698, 0.33537, 0.45377", \
            "0.34519, 0.34954, 0.35814, 0.37927, 0.43328, 0.52029", \
            "0.69659, 0.69888, 0.70359, 0.71623, 0.75248, 0.80006" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0020904, -0.005585, -0.011409, -0.023056, -0.04635, -0.069646", \
            "-0.0021254, -0.0056182, -0.01144, -0.023085, -0.046378, -0.069673", \
            "-0.0021677, -0.0056611, -0.011484, -0.023129, -0.046421, -0.069716", \
            "-0.0022484, -0.0057432, -0.011567, -0.023213, -0.046505, -0.0698", \
            "-0.0024177, -0.0059144, -0.01174, -0.023388, -0.046682, -0.069977", \
            "-0.002738, -0.0062357, -0.012063, -0.023712, -0.047009, -0.070307", \
            "-0.0033693, -0.0068659, -0.012692, -0.024341, -0.047642, -0.070945" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0025426, -0.006033, -0.011852, -0.023493, -0.046778, -0.070064", \
            "-0.0025689, -0.0060597, -0.011879, -0.023521, -0.046806, -0.070092", \
            "-0.0026082, -0.0061005, -0.011921, -0.023563, -0.046849, -0.070134", \
            "-0.0026883, -0.0061821, -0.012005, -0.023648, -0.046933, -0.070219", \
            "-0.0028589, -0.0063546, -0.012179, -0.023824, -0.047111, -0.070398", \
            "-0.0031804, -0.0066773, -0.012503, -0.02415, -0.04744, -0.070729", \
            "-0.003814, -0.0073098, -0.013134, -0.02478, -0.048074, -0.071369" \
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
            "0.062229, 0.071385, 0.086782, 0.11773, 0.17977, 0.24179", \
            "0.059412, 0.068256, 0.083294, 0.11397, 0.17584, 0.23783", \
            "0.059688, 0.067725, 0.081926, 0.11169, 0.17294, 0.2347", \
            "0.062132, 0.07103, 0.085705, 0.11392, 0.17243, 0.23307", \
            "0.066526, 0.076444, 0.092462, 0.12307, 0.18146, 0.23848", \
            "0.070242, 0.081274, 0.099226, 0.13366, 0.19783, 0.25787", \
            "0.07321, 0.084756, 0.10385, 0.14138, 0.21337, 0.28138" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.10382, 0.12259, 0.15355, 0.21514, 0.33834, 0.46179", \
            "0.1048, 0.12274, 0.15373, 0.21553, 0.33888, 0.46231", \
            "0.11506, 0.13143, 0.15969, 0.2183, 0.33965, 0.46315", \
            "0.1451, 0.1576, 0.1811, 0.23344, 0.34742, 0.46669", \
            "0.22896, 0.23707, 0.25119, 0.28796, 0.3831, 0.49078", \
            "0.39792, 0.40304, 0.41284, 0.43687, 0.49898, 0.5811", \
            "0.74871, 0.75147, 0.757, 0.77119, 0.81052, 0.86205" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.05636, 0.065141, 0.080156, 0.11089, 0.17311, 0.23546", \
            "0.052699, 0.060764, 0.074995, 0.1052, 0.16754, 0.2301", \
            "0.055134, 0.06138, 0.073236, 0.10091, 0.16228, 0.22487", \
            "0.063709, 0.071076, 0.082776, 0.10485, 0.15834, 0.21959", \
            "0.069212, 0.078714, 0.093729, 0.12157, 0.17269, 0.22199", \
            "0.070042, 0.081021, 0.098819, 0.13257, 0.19419, 0.25075", \
            "0.0683, 0.079755, 0.098721, 0.13603, 0.20742, 0.27438" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.098831, 0.11822, 0.15022, 0.21369, 0.33984, 0.46543", \
            "0.087156, 0.10769, 0.14145, 0.20756, 0.33657, 0.46355", \
            "0.079666, 0.098606, 0.13152, 0.19767, 0.32964, 0.45946", \
            "0.095863, 0.10719, 0.13312, 0.19451, 0.32109, 0.44911", \
            "0.1769, 0.18348, 0.19557, 0.22698, 0.33537, 0.45377", \
            "0.34519, 0.34954, 0.35814, 0.37927, 0.43328, 0.52029", \
            "0.69659, 0.69888, 0.70359, 0.71623, 0.75248, 0.80006" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0020904, -0.005585, -0.011409, -0.023056, -0.04635, -0.069646", \
            "-0.0021254, -0.0056182, -0.01144, -0.023085, -0.046378, -0.069673", \
            "-0.0021677, -0.0056611, -0.011484, -0.023129, -0.046421, -0.069716", \
            "-0.0022484, -0.0057432, -0.011567, -0.023213, -0.046505, -0.0698", \
            "-0.0024177, -0.0059144, -0.01174, -0.023388, -0.046682, -0.069977", \
            "-0.002738, -0.0062357, -0.012063, -0.023712, -0.047009, -0.070307", \
            "-0.0033693, -0.0068659, -0.012692, -0.024341, -0.047642, -0.070945" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0025426, -0.006033, -0.011852, -0.023493, -0.046778, -0.070064", \
            "-0.0025689, -0.0060597, -0.011879, -0.023521, -0.046806, -0.070092", \
            "-0.0026082, -0.0061005, -0.011921, -0.023563, -0.046849, -0.070134", \
            "-0.0026883, -0.0061821, -0.012005, -0.023648, -0.046933, -0.070219", \
            "-0.0028589, -0.0063546, -0.012179, -0.023824, -0.047111, -0.070398", \
            "-0.0031804, -0.0066773, -0.012503, -0.02415, -0.04744, -0.070729", \
            "-0.003814, -0.0073098, -0.013134, -0.02478, -0.048074, -0.071369" \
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
            "0.087301, 0.097137, 0.1133, 0.14509, 0.2078, 0.27004", \
            "0.086512, 0.096198, 0.11217, 0.1438, 0.20633, 0.26848", \
            "0.087602, 0.097022, 0.11268, 0.14393, 0.20609, 0.26803", \
            "0.091259, 0.10117, 0.11677, 0.14724, 0.20829, 0.26955", \
            "0.093471, 0.10464, 0.12256, 0.15637, 0.21901, 0.2785", \
            "0.091795, 0.10437, 0.12477, 0.16355, 0.23471, 0.30003", \
            "0.085393, 0.098616, 0.12044, 0.16315, 0.24434, 0.32014" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11944, 0.13702, 0.16642, 0.22569, 0.34574, 0.46712", \
            "0.12156, 0.13885, 0.1679, 0.22679, 0.34645, 0.46764", \
            "0.12983, 0.14562, 0.1728, 0.2298, 0.34817, 0.46882", \
            "0.15535, 0.16869, 0.19255, 0.24421, 0.35589, 0.47305", \
            "0.23298, 0.24156, 0.25796, 0.29759, 0.3929, 0.4994", \
            "0.4036, 0.4096, 0.42099, 0.44792, 0.51339, 0.59605", \
            "0.76761, 0.77078, 0.77712, 0.79335, 0.83702, 0.89134" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.085184, 0.094678, 0.11047, 0.14197, 0.20483, 0.26763", \
            "0.083365, 0.092884, 0.10872, 0.14032, 0.20334, 0.26618", \
            "0.083621, 0.092866, 0.10846, 0.13997, 0.20296, 0.2658", \
            "0.090274, 0.099206, 0.11345, 0.14296, 0.20477, 0.26715", \
            "0.098435, 0.10939, 0.12672, 0.15882, 0.21756, 0.27622", \
            "0.10448, 0.117, 0.13724, 0.17546, 0.24478, 0.30788", \
            "0.112, 0.12511, 0.14674, 0.18904, 0.26932, 0.34403" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11195, 0.13046, 0.1613, 0.22308, 0.34716, 0.47168", \
            "0.11006, 0.1289, 0.16012, 0.2224, 0.34688, 0.47149", \
            "0.10868, 0.12732, 0.15863, 0.22133, 0.34642, 0.47125", \
            "0.12129, 0.13783, 0.16625, 0.22493, 0.34622, 0.47041", \
            "0.19223, 0.20119, 0.21885, 0.26432, 0.36973, 0.48363", \
            "0.3657, 0.37142, 0.38236, 0.4082, 0.47514, 0.56473", \
            "0.73061, 0.73361, 0.73962, 0.75519, 0.79743, 0.84991" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0033998, -0.0068888, -0.012704, -0.024336, -0.0476, -0.070864", \
            "-0.0034473, -0.0069368, -0.012753, -0.024385, -0.047649, -0.070913", \
            "-0.0035102, -0.0069998, -0.012816, -0.024448, -0.047711, -0.070974", \
            "-0.0036189, -0.0071092, -0.012926, -0.024557, -0.047819, -0.071082", \
            "-0.0038315, -0.0073235, -0.013142, -0.024774, -0.048036, -0.071298", \
            "-0.0042167, -0.0077098, -0.013529, -0.025163, -0.048427, -0.071692", \
            "-0.0049728, -0.0084643, -0.014281, -0.025914, -0.049182, -0.072451" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0011503, -0.0046467, -0.010476, -0.022137, -0.045463, -0.06879", \
            "-0.0011901, -0.004687, -0.010517, -0.022178, -0.045503, -0.06883", \
            "-0.001245, -0.004742, -0.010572, -0.022233, -0.045557, -0.068884", \
            "-0.0013456, -0.0048437, -0.010675, -0.022336, -0.045659, -0.068986", \
            "-0.0015495, -0.0050494, -0.010882, -0.022544, -0.045868, -0.069195", \
            "-0.0019333, -0.0054342, -0.011267, -0.02293, -0.046257, -0.069585", \
            "-0.0026831, -0.0061824, -0.012013, -0.023675, -0.047005, -0.070338" \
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
            "0.087301, 0.097137, 0.1133, 0.14509, 0.2078, 0.27004", \
            "0.086512, 0.096198, 0.11217, 0.1438, 0.20633, 0.26848", \
            "0.087602, 0.097022, 0.11268, 0.14393, 0.20609, 0.26803", \
            "0.091259, 0.10117, 0.11677, 0.14724, 0.20829, 0.26955", \
            "0.093471, 0.10464, 0.12256, 0.15637, 0.21901, 0.2785", \
            "0.091795, 0.10437, 0.12477, 0.16355, 0.23471, 0.30003", \
            "0.085393, 0.098616, 0.12044, 0.16315, 0.24434, 0.32014" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11944, 0.13702, 0.16642, 0.22569, 0.34574, 0.46712", \
            "0.12156, 0.13885, 0.1679, 0.22679, 0.34645, 0.46764", \
            "0.12983, 0.14562, 0.1728, 0.2298, 0.34817, 0.46882", \
            "0.15535, 0.16869, 0.19255, 0.24421, 0.35589, 0.47305", \
            "0.23298, 0.24156, 0.25796, 0.29759, 0.3929, 0.4994", \
            "0.4036, 0.4096, 0.42099, 0.44792, 0.51339, 0.59605", \
            "0.76761, 0.77078, 0.77712, 0.79335, 0.83702, 0.89134" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.085184, 0.094678, 0.11047, 0.14197, 0.20483, 0.26763", \
            "0.083365, 0.092884, 0.10872, 0.14032, 0.20334, 0.26618", \
            "0.083621, 0.092866, 0.10846, 0.13997, 0.20296, 0.2658", \
            "0.090274, 0.099206, 0.11345, 0.14296, 0.20477, 0.26715", \
            "0.098435, 0.10939, 0.12672, 0.15882, 0.21756, 0.27622", \
            "0.10448, 0.117, 0.13724, 0.17546, 0.24478, 0.30788", \
            "0.112, 0.12511, 0.14674, 0.18904, 0.26932, 0.34403" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11195, 0.13046, 0.1613, 0.22308, 0.34716, 0.47168", \
            "0.11006, 0.1289, 0.16012, 0.2224, 0.34688, 0.47149", \
            "0.10868, 0.12732, 0.15863, 0.22133, 0.34642, 0.47125", \
            "0.12129, 0.13783, 0.16625, 0.22493, 0.34622, 0.47041", \
            "0.19223, 0.20119, 0.21885, 0.26432, 0.36973, 0.48363", \
            "0.3657, 0.37142, 0.38236, 0.4082, 0.47514, 0.56473", \
            "0.73061, 0.73361, 0.73962, 0.75519, 0.79743, 0.84991" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0033998, -0.0068888, -0.012704, -0.024336, -0.0476, -0.070864", \
            "-0.0034473, -0.0069368, -0.012753, -0.024385, -0.047649, -0.070913", \
            "-0.0035102, -0.0069998, -0.012816, -0.024448, -0.047711, -0.070974", \
            "-0.0036189, -0.0071092, -0.012926, -0.024557, -0.047819, -0.071082", \
            "-0.0038315, -0.0073235, -0.013142, -0.024774, -0.048036, -0.071298", \
            "-0.0042167, -0.0077098, -0.013529, -0.025163, -0.048427, -0.071692", \
            "-0.0049728, -0.0084643, -0.014281, -0.025914, -0.049182, -0.072451" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0011503, -0.0046467, -0.010476, -0.022137, -0.045463, -0.06879", \
            "-0.0011901, -0.004687, -0.010517, -0.022178, -0.045503, -0.06883", \
            "-0.001245, -0.004742, -0.010572, -0.022233, -0.045557, -0.068884", \
            "-0.0013456, -0.0048437, -0.010675, -0.022336, -0.045659, -0.068986", \
            "-0.0015495, -0.0050494, -0.010882, -0.022544, -0.045868, -0.069195", \
            "-0.0019333, -0.0054342, -0.011267, -0.02293, -0.046257, -0.069585", \
            "-0.0026831, -0.0061824, -0.012013, -0.023675, -0.047005, -0.070338" \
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
            "0.041716, 0.051434, 0.067393, 0.099079, 0.16217, 0.22512", \
            "0.039965, 0.048904, 0.064157, 0.095165, 0.15777, 0.22054", \
            "0.040355, 0.050287, 0.063745, 0.092945, 0.15423, 0.21649", \
            "0.040088, 0.049997, 0.065715, 0.095894, 0.15306, 0.21346", \
            "0.040882, 0.051434, 0.068419, 0.10035, 0.15958, 0.21717", \
            "0.037369, 0.048686, 0.067189, 0.10275, 0.16858, 0.22939", \
            "0.027359, 0.038962, 0.058211, 0.096209, 0.16943, 0.23856" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.065272, 0.084285, 0.11589, 0.17888, 0.30458, 0.43015", \
            "0.069493, 0.086424, 0.11562, 0.17861, 0.30447, 0.43009", \
            "0.085162, 0.099018, 0.12524, 0.18266, 0.30413, 0.42994", \
            "0.12692, 0.13393, 0.15204, 0.19998, 0.31271, 0.43313", \
            "0.21362, 0.21907, 0.23106, 0.26118, 0.35004, 0.45733", \
            "0.38354, 0.38722, 0.3948, 0.41515, 0.47387, 0.55059", \
            "0.73583, 0.73775, 0.74192, 0.75361, 0.7889, 0.83769" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.036062, 0.04544, 0.061373, 0.093614, 0.15727, 0.21996", \
            "0.036336, 0.04381, 0.05764, 0.088401, 0.15218, 0.21524", \
            "0.042634, 0.049363, 0.059546, 0.085545, 0.1477, 0.21099", \
            "0.048138, 0.056913, 0.070263, 0.094325, 0.14564, 0.20747", \
            "0.053108, 0.063744, 0.080461, 0.11082, 0.16462, 0.21466", \
            "0.059191, 0.070564, 0.089189, 0.12476, 0.18935, 0.24785", \
            "0.069775, 0.081328, 0.10052, 0.13849, 0.21166, 0.28034" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.065994, 0.088467, 0.12313, 0.18818, 0.31398, 0.43811", \
            "0.051159, 0.0742, 0.11195, 0.18111, 0.31062, 0.43644", \
            "0.051154, 0.067405, 0.10227, 0.17164, 0.30355, 0.4326", \
            "0.086066, 0.092186, 0.10962, 0.17088, 0.29764, 0.42365", \
            "0.17334, 0.17823, 0.18837, 0.21352, 0.31678, 0.43264", \
            "0.3479, 0.35068, 0.35702, 0.37495, 0.42498, 0.50602", \
            "0.70197, 0.70341, 0.70673, 0.71679, 0.74915, 0.794" \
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
            "0.041716, 0.051434, 0.067393, 0.099079, 0.16217, 0.22512", \
            "0.039965, 0.048904, 0.064157, 0.095165, 0.15777, 0.22054", \
            "0.040355, 0.050287, 0.063745, 0.092945, 0.15423, 0.21649", \
            "0.040088, 0.049997, 0.065715, 0.095894, 0.15306, 0.21346", \
            "0.040882, 0.051434, 0.068419, 0.10035, 0.15958, 0.21717", \
            "0.037369, 0.048686, 0.067189, 0.10275, 0.16858, 0.22939", \
            "0.027359, 0.038962, 0.058211, 0.096209, 0.16943, 0.23856" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.065272, 0.084285, 0.11589, 0.17888, 0.30458, 0.43015", \
            "0.069493, 0.086424, 0.11562, 0.17861, 0.30447, 0.43009", \
            "0.085162, 0.099018, 0.12524, 0.18266, 0.30413, 0.42994", \
            "0.12692, 0.13393, 0.15204, 0.19998, 0.31271, 0.43313", \
            "0.21362, 0.21907, 0.23106, 0.26118, 0.35004, 0.45733", \
            "0.38354, 0.38722, 0.3948, 0.41515, 0.47387, 0.55059", \
            "0.73583, 0.73775, 0.74192, 0.75361, 0.7889, 0.83769" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.036062, 0.04544, 0.061373, 0.093614, 0.15727, 0.21996", \
            "0.036336, 0.04381, 0.05764, 0.088401, 0.15218, 0.21524", \
            "0.042634, 0.049363, 0.059546, 0.085545, 0.1477, 0.21099", \
            "0.048138, 0.056913, 0.070263, 0.094325, 0.14564, 0.20747", \
            "0.053108, 0.063744, 0.080461, 0.11082, 0.16462, 0.21466", \
            "0.059191, 0.070564, 0.089189, 0.12476, 0.18935, 0.24785", \
            "0.069775, 0.081328, 0.10052, 0.13849, 0.21166, 0.28034" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.065994, 0.088467, 0.12313, 0.18818, 0.31398, 0.43811", \
            "0.051159, 0.0742, 0.11195, 0.18111, 0.31062, 0.43644", \
            "0.051154, 0.067405, 0.10227, 0.17164, 0.30355, 0.4326", \
            "0.086066, 0.092186, 0.10962, 0.17088, 0.29764, 0.42365", \
            "0.17334, 0.17823, 0.18837, 0.21352, 0.31678, 0.43264", \
            "0.3479, 0.35068, 0.35702, 0.37495, 0.42498, 0.50602", \
            "0.70197, 0.70341, 0.70673, 0.71679, 0.74915, 0.794" \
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
            "0.072363, 0.083949, 0.10232, 0.1371, 0.20356, 0.26835", \
            "0.071869, 0.083247, 0.10134, 0.13589, 0.20214, 0.26683", \
            "0.073502, 0.084526, 0.10222, 0.13627, 0.20202, 0.26646", \
            "0.077517, 0.088673, 0.10644, 0.13983, 0.20435, 0.26801", \
            "0.081961, 0.093676, 0.11262, 0.14836, 0.21416, 0.2764", \
            "0.082279, 0.095027, 0.1158, 0.15558, 0.22886, 0.2961", \
            "0.078731, 0.091956, 0.11382, 0.15672, 0.23868, 0.31549" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.1146, 0.13186, 0.1614, 0.22148, 0.34294, 0.46533", \
            "0.11881, 0.1353, 0.16404, 0.22322, 0.34396, 0.46604", \
            "0.12992, 0.14459, 0.1711, 0.22767, 0.34643, 0.4677", \
            "0.16011, 0.17152, 0.19359, 0.24405, 0.35574, 0.47345", \
            "0.24252, 0.24972, 0.2643, 0.30166, 0.39555, 0.50198", \
            "0.41637, 0.42134, 0.43118, 0.45591, 0.52048, 0.60281", \
            "0.78187, 0.7846, 0.79022, 0.80511, 0.8469, 0.90077" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.084147, 0.094076, 0.11004, 0.14105, 0.20243, 0.26392", \
            "0.082242, 0.092218, 0.10827, 0.13941, 0.2009, 0.26244", \
            "0.082368, 0.092062, 0.10785, 0.13888, 0.2004, 0.26196", \
            "0.08833, 0.097667, 0.11231, 0.14157, 0.20199, 0.26317", \
            "0.09349, 0.10496, 0.12294, 0.15579, 0.21484, 0.27243", \
            "0.095088, 0.10806, 0.12909, 0.16865, 0.23956, 0.30328", \
            "0.098899, 0.11218, 0.13416, 0.17735, 0.2594, 0.33544" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.098813, 0.11414, 0.14128, 0.19869, 0.3184, 0.44035", \
            "0.096046, 0.11193, 0.13964, 0.19771, 0.31792, 0.44", \
            "0.092415, 0.10875, 0.1372, 0.19612, 0.31711, 0.43948", \
            "0.10058, 0.11513, 0.14142, 0.1976, 0.31623, 0.43839", \
            "0.16933, 0.17766, 0.19316, 0.23472, 0.33764, 0.4501", \
            "0.34071, 0.34563, 0.35567, 0.38064, 0.44385, 0.5303", \
            "0.7074, 0.70959, 0.71441, 0.72817, 0.76841, 0.81962" \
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
            "0.072363, 0.083949, 0.10232, 0.1371, 0.20356, 0.26835", \
            "0.071869, 0.083247, 0.10134, 0.13589, 0.20214, 0.26683", \
            "0.073502, 0.084526, 0.10222, 0.13627, 0.20202, 0.26646", \
            "0.077517, 0.088673, 0.10644, 0.13983, 0.20435, 0.26801", \
            "0.081961, 0.093676, 0.11262, 0.14836, 0.21416, 0.2764", \
            "0.082279, 0.095027, 0.1158, 0.15558, 0.22886, 0.2961", \
            "0.078731, 0.091956, 0.11382, 0.15672, 0.23868, 0.31549" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.1146, 0.13186, 0.1614, 0.22148, 0.34294, 0.46533", \
            "0.11881, 0.1353, 0.16404, 0.22322, 0.34396, 0.46604", \
            "0.12992, 0.14459, 0.1711, 0.22767, 0.34643, 0.4677", \
            "0.16011, 0.17152, 0.19359, 0.24405, 0.35574, 0.47345", \
            "0.24252, 0.24972, 0.2643, 0.30166, 0.39555, 0.50198", \
            "0.41637, 0.42134, 0.43118, 0.45591, 0.52048, 0.60281", \
            "0.78187, 0.7846, 0.79022, 0.80511, 0.8469, 0.90077" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.084147, 0.094076, 0.11004, 0.14105, 0.20243, 0.26392", \
            "0.082242, 0.092218, 0.10827, 0.13941, 0.2009, 0.26244", \
            "0.082368, 0.092062, 0.10785, 0.13888, 0.2004, 0.26196", \
            "0.08833, 0.097667, 0.11231, 0.14157, 0.20199, 0.26317", \
            "0.09349, 0.10496, 0.12294, 0.15579, 0.21484, 0.27243", \
            "0.095088, 0.10806, 0.12909, 0.16865, 0.23956, 0.30328", \
            "0.098899, 0.11218, 0.13416, 0.17735, 0.2594, 0.33544" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.098813, 0.11414, 0.14128, 0.19869, 0.3184, 0.44035", \
            "0.096046, 0.11193, 0.13964, 0.19771, 0.31792, 0.44", \
            "0.092415, 0.10875, 0.1372, 0.19612, 0.31711, 0.43948", \
            "0.10058, 0.11513, 0.14142, 0.1976, 0.31623, 0.43839", \
            "0.16933, 0.17766, 0.19316, 0.23472, 0.33764, 0.4501", \
            "0.34071, 0.34563, 0.35567, 0.38064, 0.44385, 0.5303", \
            "0.7074, 0.70959, 0.71441, 0.72817, 0.76841, 0.81962" \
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
