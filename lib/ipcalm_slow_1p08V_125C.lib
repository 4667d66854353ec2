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
    area : 97.9776;
    cell_leakage_power : 83867;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 84030;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 84040;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 83691;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 83706;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.015835;
      rise_capacitance : 0.015834;
      fall_capacitance : 0.015836;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.01544;
      rise_capacitance : 0.015445;
      fall_capacitance : 0.015436;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.010993;
      rise_capacitance : 0.011006;
      fall_capacitance : 0.010979;
      max_transition : 1;
    }
    pin (B_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.010718;
      rise_capacitance : 0.010725;
      fall_capacitance : 0.010711;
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
            "0.078886, 0.088162, 0.10371, 0.1349, 0.19739, 0.25983", \
            "0.074368, 0.083447, 0.098766, 0.12977, 0.19213, 0.25455", \
            "0.071942, 0.080468, 0.09514, 0.12541, 0.18725, 0.24951", \
            "0.074059, 0.082649, 0.097012, 0.12472, 0.18413, 0.24541", \
            "0.079943, 0.08907, 0.10402, 0.13321, 0.19061, 0.24776", \
            "0.086373, 0.096632, 0.11337, 0.14569, 0.20692, 0.26539", \
            "0.091224, 0.10234, 0.12067, 0.15651, 0.22515, 0.29028" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.14, 0.15883, 0.19004, 0.2521, 0.37592, 0.49969", \
            "0.13955, 0.15843, 0.18976, 0.25212, 0.37624, 0.50013", \
            "0.14656, 0.16389, 0.19333, 0.25343, 0.37658, 0.50081", \
            "0.17031, 0.18476, 0.21054, 0.26571, 0.38279, 0.50371", \
            "0.24558, 0.25391, 0.27076, 0.31306, 0.41411, 0.52511", \
            "0.40206, 0.40842, 0.42016, 0.44777, 0.51703, 0.60566", \
            "0.73017, 0.73409, 0.74142, 0.75894, 0.8041, 0.86103" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.070177, 0.078973, 0.094023, 0.12487, 0.18736, 0.24996", \
            "0.064987, 0.073123, 0.087441, 0.11773, 0.18039, 0.24329", \
            "0.064772, 0.071372, 0.083521, 0.11137, 0.173, 0.23606", \
            "0.0756, 0.081959, 0.092266, 0.1127, 0.16634, 0.22799", \
            "0.085778, 0.094129, 0.10749, 0.13274, 0.18032, 0.22746", \
            "0.090054, 0.1002, 0.1166, 0.14774, 0.20517, 0.25872", \
            "0.089025, 0.10008, 0.11832, 0.15398, 0.22184, 0.28548" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.13559, 0.15512, 0.18735, 0.25127, 0.37794, 0.50397", \
            "0.1218, 0.14254, 0.17658, 0.24326, 0.37317, 0.50101", \
            "0.10666, 0.12709, 0.16148, 0.22955, 0.36369, 0.49479", \
            "0.10727, 0.12249, 0.1527, 0.21827, 0.34903, 0.47952", \
            "0.17673, 0.18379, 0.19632, 0.23406, 0.35156, 0.47465", \
            "0.33083, 0.33629, 0.3464, 0.36965, 0.4262, 0.52189", \
            "0.65847, 0.66168, 0.66789, 0.6833, 0.72396, 0.77496" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0017301, -0.0052245, -0.011048, -0.022692, -0.045983, -0.069275", \
            "-0.0017648, -0.0052574, -0.011079, -0.022722, -0.046011, -0.069302", \
            "-0.0018059, -0.005299, -0.011121, -0.022764, -0.046052, -0.069343", \
            "-0.0018869, -0.005381, -0.011204, -0.022847, -0.046135, -0.069425", \
            "-0.0020555, -0.0055512, -0.011376, -0.02302, -0.046308, -0.069599", \
            "-0.0023714, -0.0058681, -0.011693, -0.023339, -0.046629, -0.069922", \
            "-0.0029905, -0.0064859, -0.012309, -0.023955, -0.047249, -0.070546" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0028848, -0.0063747, -0.012193, -0.023834, -0.047121, -0.070409", \
            "-0.0029112, -0.0064018, -0.012221, -0.023862, -0.047148, -0.070435", \
            "-0.0029486, -0.0064404, -0.012261, -0.023903, -0.047189, -0.070476", \
            "-0.0030278, -0.0065209, -0.012343, -0.023986, -0.047272, -0.070559", \
            "-0.0031968, -0.0066917, -0.012516, -0.02416, -0.047447, -0.070734", \
            "-0.0035142, -0.0070105, -0.012836, -0.024481, -0.04777, -0.071059", \
            "-0.0041367, -0.007632, -0.013456, -0.0251, -0.048392, -0.071686" \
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
            "0.078886, 0.088162, 0.10371, 0.1349, 0.19739, 0.25983", \
            "0.074368, 0.083447, 0.098766, 0.12977, 0.19213, 0.25455", \
            "0.071942, 0.080468, 0.09514, 0.12541, 0.18725, 0.24951", \
            "0.074059, 0.082649, 0.097012, 0.12472, 0.18413, 0.24541", \
            "0.079943, 0.08907, 0.10402, 0.13321, 0.19061, 0.24776", \
            "0.086373, 0.096632, 0.11337, 0.14569, 0.20692, 0.26539", \
            "0.091224, 0.10234, 0.12067, 0.15651, 0.22515, 0.29028" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.14, 0.15883, 0.19004, 0.2521, 0.37592, 0.49969", \
            "0.13955, 0.15843, 0.18976, 0.25212, 0.37624, 0.50013", \
            "0.14656, 0.16389, 0.19333, 0.25343, 0.37658, 0.50081", \
            "0.17031, 0.18476, 0.21054, 0.26571, 0.38279, 0.50371", \
            "0.24558, 0.25391, 0.27076, 0.31306, 0.41411, 0.52511", \
            "0.40206, 0.40842, 0.42016, 0.44777, 0.51703, 0.60566", \
            "0.73017, 0.73409, 0.74142, 0.75894, 0.8041, 0.86103" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.070177, 0.078973, 0.094023, 0.12487, 0.18736, 0.24996", \
            "0.064987, 0.073123, 0.087441, 0.11773, 0.18039, 0.24329", \
            "0.064772, 0.071372, 0.083521, 0.11137, 0.173, 0.23606", \
            "0.0756, 0.081959, 0.092266, 0.1127, 0.16634, 0.22799", \
            "0.085778, 0.094129, 0.10749, 0.13274, 0.18032, 0.22746", \
            "0.090054, 0.1002, 0.1166, 0.14774, 0.20517, 0.25872", \
            "0.089025, 0.10008, 0.11832, 0.15398, 0.22184, 0.28548" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.13559, 0.15512, 0.18735, 0.25127, 0.37794, 0.50397", \
            "0.1218, 0.14254, 0.17658, 0.24326, 0.37317, 0.50101", \
            "0.10666, 0.12709, 0.16148, 0.22955, 0.36369, 0.49479", \
            "0.10727, 0.12249, 0.1527, 0.21827, 0.34903, 0.47952", \
            "0.17673, 0.18379, 0.19632, 0.23406, 0.35156, 0.47465", \
            "0.33083, 0.33629, 0.3464, 0.36965, 0.4262, 0.52189", \
            "0.65847, 0.66168, 0.66789, 0.6833, 0.72396, 0.77496" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0017301, -0.0052245, -0.011048, -0.022692, -0.045983, -0.069275", \
            "-0.0017648, -0.0052574, -0.011079, -0.022722, -0.046011, -0.069302", \
            "-0.0018059, -0.005299, -0.011121, -0.022764, -0.046052, -0.069343", \
            "-0.0018869, -0.005381, -0.011204, -0.022847, -0.046135, -0.069425", \
            "-0.0020555, -0.0055512, -0.011376, -0.02302, -0.046308, -0.069599", \
            "-0.0023714, -0.0058681, -0.011693, -0.023339, -0.046629, -0.069922", \
            "-0.0029905, -0.0064859, -0.012309, -0.023955, -0.047249, -0.070546" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0028848, -0.0063747, -0.012193, -0.023834, -0.047121, -0.070409", \
            "-0.0029112, -0.0064018, -0.012221, -0.023862, -0.047148, -0.070435", \
            "-0.0029486, -0.0064404, -0.012261, -0.023903, -0.047189, -0.070476", \
            "-0.0030278, -0.0065209, -0.012343, -0.023986, -0.047272, -0.070559", \
            "-0.0031968, -0.0066917, -0.012516, -0.02416, -0.047447, -0.070734", \
            "-0.0035142, -0.0070105, -0.012836, -0.024481, -0.04777, -0.071059", \
            "-0.0041367, -0.007632, -0.013456, -0.0251, -0.048392, -0.071686" \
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
            "0.11513, 0.12508, 0.14146, 0.17375, 0.23735, 0.30036", \
            "0.11317, 0.12302, 0.13927, 0.1714, 0.23485, 0.29779", \
            "0.11285, 0.12252, 0.13856, 0.17041, 0.23357, 0.29634", \
            "0.11573, 0.12516, 0.14077, 0.17195, 0.2343, 0.29657", \
            "0.11958, 0.13007, 0.14711, 0.1799, 0.24222, 0.30303", \
            "0.12162, 0.13349, 0.15275, 0.18957, 0.25803, 0.32212", \
            "0.11893, 0.13185, 0.15308, 0.1944, 0.27258, 0.34566" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.16095, 0.17877, 0.20853, 0.2684, 0.38903, 0.5105", \
            "0.16251, 0.18019, 0.20977, 0.26936, 0.38974, 0.51105", \
            "0.16782, 0.18458, 0.21322, 0.27182, 0.39135, 0.51228", \
            "0.18761, 0.20265, 0.22866, 0.28316, 0.39774, 0.51626", \
            "0.24933, 0.2605, 0.28083, 0.32624, 0.42833, 0.53849", \
            "0.39838, 0.40634, 0.42081, 0.45329, 0.52956, 0.62024", \
            "0.72642, 0.73119, 0.74013, 0.7613, 0.81398, 0.87694" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11233, 0.12183, 0.1376, 0.16912, 0.23212, 0.29508", \
            "0.10938, 0.11891, 0.13477, 0.16642, 0.2296, 0.29263", \
            "0.10781, 0.11725, 0.13306, 0.16478, 0.22808, 0.29119", \
            "0.1115, 0.12002, 0.13467, 0.16529, 0.2281, 0.29102", \
            "0.12214, 0.13208, 0.14802, 0.17834, 0.23615, 0.29647", \
            "0.12944, 0.14128, 0.16035, 0.19638, 0.26242, 0.32364", \
            "0.13535, 0.14819, 0.16929, 0.21031, 0.28766, 0.35957" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.14931, 0.16782, 0.19865, 0.26051, 0.38481, 0.50958", \
            "0.14744, 0.1662, 0.19741, 0.25972, 0.38441, 0.50931", \
            "0.14435, 0.16347, 0.19514, 0.25821, 0.38373, 0.50893", \
            "0.14747, 0.16558, 0.196, 0.25733, 0.38173, 0.50761", \
            "0.19339, 0.20582, 0.22971, 0.2825, 0.39552, 0.51379", \
            "0.34355, 0.35145, 0.36566, 0.39731, 0.47759, 0.57617", \
            "0.67512, 0.67954, 0.68795, 0.70818, 0.75902, 0.81981" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0039178, -0.0074071, -0.013223, -0.024857, -0.048126, -0.071391", \
            "-0.0039639, -0.0074537, -0.01327, -0.024905, -0.048173, -0.071439", \
            "-0.004028, -0.007518, -0.013335, -0.02497, -0.048237, -0.071502", \
            "-0.0041425, -0.0076328, -0.01345, -0.025084, -0.048349, -0.071613", \
            "-0.0043631, -0.007855, -0.013674, -0.025307, -0.048571, -0.071834", \
            "-0.0047537, -0.0082469, -0.014067, -0.025701, -0.048965, -0.072229", \
            "-0.0055124, -0.0090038, -0.014821, -0.026453, -0.04972, -0.072989" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.00071139, -0.0041781, -0.009971, -0.021592, -0.044892, -0.068212", \
            "-0.00074562, -0.0042138, -0.010009, -0.021632, -0.044932, -0.068251", \
            "-0.00079335, -0.0042629, -0.010059, -0.021683, -0.044983, -0.068302", \
            "-0.0008905, -0.0043624, -0.010162, -0.021788, -0.045089, -0.068407", \
            "-0.0010859, -0.0045617, -0.010365, -0.021996, -0.045298, -0.068617", \
            "-0.0014611, -0.0049392, -0.010746, -0.022381, -0.045687, -0.069008", \
            "-0.0022029, -0.0056808, -0.011487, -0.023123, -0.046434, -0.069759" \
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
            "0.11513, 0.12508, 0.14146, 0.17375, 0.23735, 0.30036", \
            "0.11317, 0.12302, 0.13927, 0.1714, 0.23485, 0.29779", \
            "0.11285, 0.12252, 0.13856, 0.17041, 0.23357, 0.29634", \
            "0.11573, 0.12516, 0.14077, 0.17195, 0.2343, 0.29657", \
            "0.11958, 0.13007, 0.14711, 0.1799, 0.24222, 0.30303", \
            "0.12162, 0.13349, 0.15275, 0.18957, 0.25803, 0.32212", \
            "0.11893, 0.13185, 0.15308, 0.1944, 0.27258, 0.34566" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.16095, 0.17877, 0.20853, 0.2684, 0.38903, 0.5105", \
            "0.16251, 0.18019, 0.20977, 0.26936, 0.38974, 0.51105", \
            "0.16782, 0.18458, 0.21322, 0.27182, 0.39135, 0.51228", \
            "0.18761, 0.20265, 0.22866, 0.28316, 0.39774, 0.51626", \
            "0.24933, 0.2605, 0.28083, 0.32624, 0.42833, 0.53849", \
            "0.39838, 0.40634, 0.42081, 0.45329, 0.52956, 0.62024", \
            "0.72642, 0.73119, 0.74013, 0.7613, 0.81398, 0.87694" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11233, 0.12183, 0.1376, 0.16912, 0.23212, 0.29508", \
            "0.10938, 0.11891, 0.13477, 0.16642, 0.2296, 0.29263", \
            "0.10781, 0.11725, 0.13306, 0.16478, 0.22808, 0.29119", \
            "0.1115, 0.12002, 0.13467, 0.16529, 0.2281, 0.29102", \
            "0.12214, 0.13208, 0.14802, 0.17834, 0.23615, 0.29647", \
            "0.12944, 0.14128, 0.16035, 0.19638, 0.26242, 0.32364", \
            "0.13535, 0.14819, 0.16929, 0.21031, 0.28766, 0.35957" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.14931, 0.16782, 0.19865, 0.26051, 0.38481, 0.50958", \
            "0.14744, 0.1662, 0.19741, 0.25972, 0.38441, 0.50931", \
            "0.14435, 0.16347, 0.19514, 0.25821, 0.38373, 0.50893", \
            "0.14747, 0.16558, 0.196, 0.25733, 0.38173, 0.50761", \
            "0.19339, 0.20582, 0.22971, 0.2825, 0.39552, 0.51379", \
            "0.34355, 0.35145, 0.36566, 0.39731, 0.47759, 0.57617", \
            "0.67512, 0.67954, 0.68795, 0.70818, 0.75902, 0.81981" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0039178, -0.0074071, -0.013223, -0.024857, -0.048126, -0.071391", \
            "-0.0039639, -0.0074537, -0.01327, -0.024905, -0.048173, -0.071439", \
            "-0.004028, -0.007518, -0.013335, -0.02497, -0.048237, -0.071502", \
            "-0.0041425, -0.0076328, -0.01345, -0.025084, -0.048349, -0.071613", \
            "-0.0043631, -0.007855, -0.013674, -0.025307, -0.048571, -0.071834", \
            "-0.0047537, -0.0082469, -0.014067, -0.025701, -0.048965, -0.072229", \
            "-0.0055124, -0.0090038, -0.014821, -0.026453, -0.04972, -0.072989" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.00071139, -0.0041781, -0.009971, -0.021592, -0.044892, -0.068212", \
            "-0.00074562, -0.0042138, -0.010009, -0.021632, -0.044932, -0.068251", \
            "-0.00079335, -0.0042629, -0.010059, -0.021683, -0.044983, -0.068302", \
            "-0.0008905, -0.0043624, -0.010162, -0.021788, -0.045089, -0.068407", \
            "-0.0010859, -0.0045617, -0.010365, -0.021996, -0.045298, -0.068617", \
            "-0.0014611, -0.0049392, -0.010746, -0.022381, -0.045687, -0.069008", \
            "-0.0022029, -0.0056808, -0.011487, -0.023123, -0.046434, -0.069759" \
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
            "0.051624, 0.061372, 0.077456, 0.1093, 0.17261, 0.23577", \
            "0.048713, 0.057855, 0.073306, 0.10451, 0.16735, 0.23031", \
            "0.049814, 0.057508, 0.071342, 0.10089, 0.16245, 0.2249", \
            "0.046432, 0.056304, 0.072143, 0.10262, 0.15964, 0.22026", \
            "0.047437, 0.057676, 0.074177, 0.10543, 0.16454, 0.22244", \
            "0.045664, 0.056614, 0.074481, 0.10881, 0.1727, 0.23244", \
            "0.037341, 0.04868, 0.067459, 0.10441, 0.17537, 0.24238" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.077668, 0.096761, 0.12851, 0.19171, 0.31776, 0.44365", \
            "0.07876, 0.09615, 0.12793, 0.19128, 0.31755, 0.44354", \
            "0.093991, 0.10909, 0.13637, 0.1946, 0.31703, 0.44328", \
            "0.13275, 0.14173, 0.16178, 0.21158, 0.32566, 0.44651", \
            "0.21832, 0.22462, 0.23824, 0.26927, 0.36086, 0.46956", \
            "0.37739, 0.38164, 0.39021, 0.41276, 0.47574, 0.55564", \
            "0.70848, 0.71092, 0.716, 0.72955, 0.76866, 0.82145" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.044453, 0.053833, 0.06977, 0.10218, 0.16648, 0.22979", \
            "0.043145, 0.050908, 0.064868, 0.095487, 0.15965, 0.22341", \
            "0.049152, 0.054623, 0.065034, 0.090806, 0.15268, 0.21672", \
            "0.055583, 0.063613, 0.07596, 0.098462, 0.14796, 0.20988", \
            "0.06067, 0.070764, 0.086577, 0.11537, 0.16689, 0.21514", \
            "0.066012, 0.077116, 0.0952, 0.12952, 0.19172, 0.24836", \
            "0.075237, 0.086546, 0.10533, 0.14243, 0.21359, 0.28022" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.079584, 0.10238, 0.13796, 0.2044, 0.33173, 0.4569", \
            "0.061264, 0.08534, 0.1242, 0.19528, 0.32693, 0.45424", \
            "0.05416, 0.071545, 0.10775, 0.18095, 0.31748, 0.44851", \
            "0.082649, 0.088607, 0.10732, 0.17181, 0.30576, 0.4354", \
            "0.16334, 0.16892, 0.17976, 0.20541, 0.31472, 0.43678", \
            "0.32767, 0.33103, 0.33831, 0.35786, 0.41021, 0.49431", \
            "0.66327, 0.665, 0.66887, 0.68028, 0.71553, 0.76321" \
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
            "0.051624, 0.061372, 0.077456, 0.1093, 0.17261, 0.23577", \
            "0.048713, 0.057855, 0.073306, 0.10451, 0.16735, 0.23031", \
            "0.049814, 0.057508, 0.071342, 0.10089, 0.16245, 0.2249", \
            "0.046432, 0.056304, 0.072143, 0.10262, 0.15964, 0.22026", \
            "0.047437, 0.057676, 0.074177, 0.10543, 0.16454, 0.22244", \
            "0.045664, 0.056614, 0.074481, 0.10881, 0.1727, 0.23244", \
            "0.037341, 0.04868, 0.067459, 0.10441, 0.17537, 0.24238" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.077668, 0.096761, 0.12851, 0.19171, 0.31776, 0.44365", \
            "0.07876, 0.09615, 0.12793, 0.19128, 0.31755, 0.44354", \
            "0.093991, 0.10909, 0.13637, 0.1946, 0.31703, 0.44328", \
            "0.13275, 0.14173, 0.16178, 0.21158, 0.32566, 0.44651", \
            "0.21832, 0.22462, 0.23824, 0.26927, 0.36086, 0.46956", \
            "0.37739, 0.38164, 0.39021, 0.41276, 0.47574, 0.55564", \
            "0.70848, 0.71092, 0.716, 0.72955, 0.76866, 0.82145" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.044453, 0.053833, 0.06977, 0.10218, 0.16648, 0.22979", \
            "0.043145, 0.050908, 0.064868, 0.095487, 0.15965, 0.22341", \
            "0.049152, 0.054623, 0.065034, 0.090806, 0.15268, 0.21672", \
            "0.055583, 0.063613, 0.07596, 0.098462, 0.14796, 0.20988", \
            "0.06067, 0.070764, 0.086577, 0.11537, 0.16689, 0.21514", \
            "0.066012, 0.077116, 0.0952, 0.12952, 0.19172, 0.24836", \
            "0.075237, 0.086546, 0.10533, 0.14243, 0.21359, 0.28022" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.079584, 0.10238, 0.13796, 0.2044, 0.33173, 0.4569", \
            "0.061264, 0.08534, 0.1242, 0.19528, 0.32693, 0.45424", \
            "0.05416, 0.071545, 0.10775, 0.18095, 0.31748, 0.44851", \
            "0.082649, 0.088607, 0.10732, 0.17181, 0.30576, 0.4354", \
            "0.16334, 0.16892, 0.17976, 0.20541, 0.31472, 0.43678", \
            "0.32767, 0.33103, 0.33831, 0.35786, 0.41021, 0.49431", \
            "0.66327, 0.665, 0.66887, 0.68028, 0.71553, 0.76321" \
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
            "0.088956, 0.10089, 0.11981, 0.15569, 0.22382, 0.2899", \
            "0.087379, 0.09916, 0.1179, 0.15356, 0.22149, 0.28748", \
            "0.087766, 0.09925, 0.11769, 0.15294, 0.22047, 0.28623", \
            "0.090883, 0.10248, 0.12061, 0.15512, 0.22157, 0.28669", \
            "0.096095, 0.10769, 0.12645, 0.16212, 0.22884, 0.29262", \
            "0.098405, 0.1108, 0.131, 0.16972, 0.24157, 0.30835", \
            "0.094542, 0.10768, 0.12929, 0.17145, 0.25156, 0.32657" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.13891, 0.15692, 0.18732, 0.2486, 0.37161, 0.49493", \
            "0.14243, 0.15993, 0.18972, 0.2503, 0.37268, 0.4957", \
            "0.152, 0.16796, 0.19586, 0.25441, 0.37512, 0.49744", \
            "0.17838, 0.1915, 0.21574, 0.26904, 0.38383, 0.50312", \
            "0.25142, 0.26002, 0.27714, 0.31887, 0.41846, 0.5284", \
            "0.40676, 0.41289, 0.42482, 0.45404, 0.52715, 0.61622", \
            "0.73888, 0.74272, 0.75016, 0.76866, 0.81779, 0.87935" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11042, 0.12047, 0.13668, 0.16807, 0.22976, 0.29144", \
            "0.1074, 0.11751, 0.13379, 0.16528, 0.22714, 0.28888", \
            "0.10563, 0.11568, 0.13191, 0.16347, 0.22546, 0.28728", \
            "0.10897, 0.11804, 0.13313, 0.16361, 0.22514, 0.28688", \
            "0.11633, 0.12697, 0.14378, 0.17512, 0.23345, 0.29265", \
            "0.11771, 0.13041, 0.15081, 0.18893, 0.25742, 0.31976", \
            "0.12083, 0.13403, 0.15586, 0.19857, 0.27902, 0.35316" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.12319, 0.13823, 0.1648, 0.22132, 0.34011, 0.46173", \
            "0.12098, 0.13638, 0.1634, 0.2204, 0.33958, 0.46135", \
            "0.11638, 0.13253, 0.16046, 0.21852, 0.33859, 0.46069", \
            "0.11404, 0.13, 0.1577, 0.21562, 0.33622, 0.45911", \
            "0.15872, 0.16879, 0.18839, 0.23708, 0.34727, 0.46383", \
            "0.30481, 0.31156, 0.32456, 0.35504, 0.42966, 0.52495", \
            "0.63949, 0.64267, 0.64934, 0.66711, 0.71541, 0.77458" \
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
            "0.088956, 0.10089, 0.11981, 0.15569, 0.22382, 0.2899", \
            "0.087379, 0.09916, 0.1179, 0.15356, 0.22149, 0.28748", \
            "0.087766, 0.09925, 0.11769, 0.15294, 0.22047, 0.28623", \
            "0.090883, 0.10248, 0.12061, 0.15512, 0.22157, 0.28669", \
            "0.096095, 0.10769, 0.12645, 0.16212, 0.22884, 0.29262", \
            "0.098405, 0.1108, 0.131, 0.16972, 0.24157, 0.30835", \
            "0.094542, 0.10768, 0.12929, 0.17145, 0.25156, 0.32657" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.13891, 0.15692, 0.18732, 0.2486, 0.37161, 0.49493", \
            "0.14243, 0.15993, 0.18972, 0.2503, 0.37268, 0.4957", \
            "0.152, 0.16796, 0.19586, 0.25441, 0.37512, 0.49744", \
            "0.17838, 0.1915, 0.21574, 0.26904, 0.38383, 0.50312", \
            "0.25142, 0.26002, 0.27714, 0.31887, 0.41846, 0.5284", \
            "0.40676, 0.41289, 0.42482, 0.45404, 0.52715, 0.61622", \
            "0.73888, 0.74272, 0.75016, 0.76866, 0.81779, 0.87935" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11042, 0.12047, 0.13668, 0.16807, 0.22976, 0.29144", \
            "0.1074, 0.11751, 0.13379, 0.16528, 0.22714, 0.28888", \
            "0.10563, 0.11568, 0.13191, 0.16347, 0.22546, 0.28728", \
            "0.10897, 0.11804, 0.13313, 0.16361, 0.22514, 0.28688", \
            "0.11633, 0.12697, 0.14378, 0.17512, 0.23345, 0.29265", \
            "0.11771, 0.13041, 0.15081, 0.18893, 0.25742, 0.31976", \
            "0.12083, 0.13403, 0.15586, 0.19857, 0.27902, 0.35316" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.12319, 0.13823, 0.1648, 0.22132, 0.34011, 0.46173", \
            "0.12098, 0.13638, 0.1634, 0.2204, 0.33958, 0.46135", \
            "0.11638, 0.13253, 0.16046, 0.21852, 0.33859, 0.46069", \
            "0.11404, 0.13, 0.1577, 0.21562, 0.33622, 0.45911", \
            "0.15872, 0.16879, 0.18839, 0.23708, 0.34727, 0.46383", \
            "0.30481, 0.31156, 0.32456, 0.35504, 0.42966, 0.52495", \
            "0.63949, 0.64267, 0.64934, 0.66711, 0.71541, 0.77458" \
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
