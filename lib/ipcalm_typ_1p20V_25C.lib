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
    cell_leakage_power : 1.1756e+05;
    leakage_power () {
      when : "!A&A_N";
      value : 1.1756e+05;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 1.1756e+05;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0047054;
      rise_capacitance : 0.0047082;
      fall_capacitance : 0.0047026;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0042746;
      rise_capacitance : 0.004278;
      fall_capacitance : 0.0042712;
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
            "0.019285, 0.027245, 0.040814, 0.068115, 0.12291, 0.17775", \
            "0.021342, 0.028907, 0.041445, 0.067843, 0.12208, 0.17672", \
            "0.02225, 0.031227, 0.044795, 0.069692, 0.12234, 0.17639", \
            "0.022401, 0.032551, 0.04821, 0.076101, 0.12623, 0.17812", \
            "0.021122, 0.031972, 0.049522, 0.08219, 0.13964, 0.19115", \
            "0.018462, 0.029498, 0.047746, 0.083406, 0.14994, 0.21032", \
            "0.01359, 0.024668, 0.043093, 0.079724, 0.1515, 0.22029" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.032241, 0.04827, 0.075552, 0.13024, 0.23968, 0.34908", \
            "0.042292, 0.054645, 0.078584, 0.13067, 0.23972, 0.34912", \
            "0.063421, 0.07112, 0.089985, 0.13673, 0.24076, 0.34919", \
            "0.11117, 0.11594, 0.12631, 0.16074, 0.25265, 0.35461", \
            "0.21853, 0.22103, 0.22736, 0.24603, 0.30776, 0.39279", \
            "0.42849, 0.42967, 0.43281, 0.44351, 0.47833, 0.52791", \
            "0.84892, 0.8495, 0.85101, 0.85613, 0.87537, 0.90504" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.017713, 0.025581, 0.039283, 0.066751, 0.12131, 0.17583", \
            "0.02111, 0.027462, 0.039432, 0.066247, 0.12059, 0.175", \
            "0.023788, 0.032113, 0.044316, 0.067818, 0.121, 0.17497", \
            "0.025737, 0.0357, 0.050816, 0.077235, 0.12524, 0.17732", \
            "0.027739, 0.03852, 0.055893, 0.087962, 0.14372, 0.19312", \
            "0.030551, 0.041544, 0.059707, 0.095107, 0.16079, 0.2201", \
            "0.035466, 0.04652, 0.064907, 0.10144, 0.17288, 0.24117" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.029923, 0.047371, 0.075499, 0.1306, 0.23958, 0.34835", \
            "0.033114, 0.047991, 0.074399, 0.12881, 0.23911, 0.34805", \
            "0.052083, 0.060083, 0.081842, 0.13134, 0.23758, 0.34725", \
            "0.099511, 0.10396, 0.11383, 0.15122, 0.24555, 0.34844", \
            "0.20634, 0.20869, 0.21471, 0.23202, 0.29565, 0.38173", \
            "0.41427, 0.41542, 0.41845, 0.42878, 0.46175, 0.5111", \
            "0.8327, 0.83327, 0.83477, 0.83987, 0.85875, 0.88745" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0029963, -0.0073066, -0.014493, -0.028865, -0.057611, -0.086356", \
            "-0.0030436, -0.007353, -0.014538, -0.02891, -0.057655, -0.086401", \
            "-0.0031006, -0.0074126, -0.014599, -0.028974, -0.057721, -0.086467", \
            "-0.0032139, -0.0075279, -0.014717, -0.029096, -0.057846, -0.086595", \
            "-0.0034565, -0.0077711, -0.014963, -0.029348, -0.058108, -0.086862", \
            "-0.0039181, -0.0082331, -0.015428, -0.029818, -0.058591, -0.087355", \
            "-0.0048385, -0.0091546, -0.016351, -0.030744, -0.059528, -0.088305" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0027779, -0.007087, -0.014272, -0.028644, -0.057389, -0.086135", \
            "-0.0028212, -0.007131, -0.014316, -0.028688, -0.057433, -0.086179", \
            "-0.0028782, -0.0071904, -0.014377, -0.028752, -0.057499, -0.086245", \
            "-0.0029916, -0.0073057, -0.014495, -0.028874, -0.057624, -0.086373", \
            "-0.0032343, -0.007549, -0.014741, -0.029126, -0.057886, -0.08664", \
            "-0.0036959, -0.008011, -0.015206, -0.029596, -0.058369, -0.087133", \
            "-0.0046164, -0.0089325, -0.016129, -0.030522, -0.059306, -0.088083" \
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
            "0.019285, 0.027245, 0.040814, 0.068115, 0.12291, 0.17775", \
            "0.021342, 0.028907, 0.041445, 0.067843, 0.12208, 0.17672", \
            "0.02225, 0.031227, 0.044795, 0.069692, 0.12234, 0.17639", \
            "0.022401, 0.032551, 0.04821, 0.076101, 0.12623, 0.17812", \
            "0.021122, 0.031972, 0.049522, 0.08219, 0.13964, 0.19115", \
            "0.018462, 0.029498, 0.047746, 0.083406, 0.14994, 0.21032", \
            "0.01359, 0.024668, 0.043093, 0.079724, 0.1515, 0.22029" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.032241, 0.04827, 0.075552, 0.13024, 0.23968, 0.34908", \
            "0.042292, 0.054645, 0.078584, 0.13067, 0.23972, 0.34912", \
            "0.063421, 0.07112, 0.089985, 0.13673, 0.24076, 0.34919", \
            "0.11117, 0.11594, 0.12631, 0.16074, 0.25265, 0.35461", \
            "0.21853, 0.22103, 0.22736, 0.24603, 0.30776, 0.39279", \
            "0.42849, 0.42967, 0.43281, 0.44351, 0.47833, 0.52791", \
            "0.84892, 0.8495, 0.85101, 0.85613, 0.87537, 0.90504" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.017713, 0.025581, 0.039283, 0.066751, 0.12131, 0.17583", \
            "0.02111, 0.027462, 0.039432, 0.066247, 0.12059, 0.175", \
            "0.023788, 0.032113, 0.044316, 0.067818, 0.121, 0.17497", \
            "0.025737, 0.0357, 0.050816, 0.077235, 0.12524, 0.17732", \
            "0.027739, 0.03852, 0.055893, 0.087962, 0.14372, 0.19312", \
            "0.030551, 0.041544, 0.059707, 0.095107, 0.16079, 0.2201", \
            "0.035466, 0.04652, 0.064907, 0.10144, 0.17288, 0.24117" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.029923, 0.047371, 0.075499, 0.1306, 0.23958, 0.34835", \
            "0.033114, 0.047991, 0.074399, 0.12881, 0.23911, 0.34805", \
            "0.052083, 0.060083, 0.081842, 0.13134, 0.23758, 0.34725", \
            "0.099511, 0.10396, 0.11383, 0.15122, 0.24555, 0.34844", \
            "0.20634, 0.20869, 0.21471, 0.23202, 0.29565, 0.38173", \
            "0.41427, 0.41542, 0.41845, 0.42878, 0.46175, 0.5111", \
            "0.8327, 0.83327, 0.83477, 0.83987, 0.85875, 0.88745" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0029963, -0.0073066, -0.014493, -0.028865, -0.057611, -0.086356", \
            "-0.0030436, -0.007353, -0.014538, -0.02891, -0.057655, -0.086401", \
            "-0.0031006, -0.0074126, -0.014599, -0.028974, -0.057721, -0.086467", \
            "-0.0032139, -0.0075279, -0.014717, -0.029096, -0.057846, -0.086595", \
            "-0.0034565, -0.0077711, -0.014963, -0.029348, -0.058108, -0.086862", \
            "-0.0039181, -0.0082331, -0.015428, -0.029818, -0.058591, -0.087355", \
            "-0.0048385, -0.0091546, -0.016351, -0.030744, -0.059528, -0.088305" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0027779, -0.007087, -0.014272, -0.028644, -0.057389, -0.086135", \
            "-0.0028212, -0.007131, -0.014316, -0.028688, -0.057433, -0.086179", \
            "-0.0028782, -0.0071904, -0.014377, -0.028752, -0.057499, -0.086245", \
            "-0.0029916, -0.0073057, -0.014495, -0.028874, -0.057624, -0.086373", \
            "-0.0032343, -0.007549, -0.014741, -0.029126, -0.057886, -0.08664", \
            "-0.0036959, -0.008011, -0.015206, -0.029596, -0.058369, -0.087133", \
            "-0.0046164, -0.0089325, -0.016129, -0.030522, -0.059306, -0.088083" \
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
            "0.018879, 0.026865, 0.040436, 0.067758, 0.12256, 0.17742", \
            "0.020971, 0.028633, 0.041134, 0.067517, 0.12175, 0.17639", \
            "0.021642, 0.030769, 0.044505, 0.069411, 0.12203, 0.17607", \
            "0.021634, 0.031878, 0.04768, 0.075764, 0.12597, 0.17782", \
            "0.02028, 0.031162, 0.048784, 0.081603, 0.13926, 0.1909", \
            "0.017597, 0.028641, 0.046912, 0.082638, 0.14932, 0.20983", \
            "0.012715, 0.023795, 0.042226, 0.078876, 0.15071, 0.21959" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.030154, 0.046321, 0.073622, 0.1284, 0.23785, 0.34723", \
            "0.040804, 0.053055, 0.076841, 0.12881, 0.23787, 0.34729", \
            "0.062778, 0.069986, 0.088566, 0.13507, 0.23895, 0.34736", \
            "0.11077, 0.11541, 0.12547, 0.15942, 0.25105, 0.3529", \
            "0.21831, 0.22069, 0.22688, 0.24541, 0.30653, 0.39134", \
            "0.42838, 0.4295, 0.43254, 0.44306, 0.47772, 0.52699", \
            "0.84886, 0.84942, 0.85087, 0.85589, 0.87494, 0.90449" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.017377, 0.025245, 0.038896, 0.066377, 0.12098, 0.1755", \
            "0.020744, 0.027211, 0.039101, 0.065913, 0.12026, 0.17467", \
            "0.023167, 0.031654, 0.044025, 0.067529, 0.12068, 0.17465", \
            "0.024944, 0.035011, 0.05028, 0.076895, 0.12497, 0.17702", \
            "0.026881, 0.037694, 0.055142, 0.08737, 0.14334, 0.19286", \
            "0.029675, 0.040676, 0.058862, 0.094329, 0.16017, 0.21961", \
            "0.034585, 0.045641, 0.064033, 0.10058, 0.17208, 0.24046" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.027926, 0.045446, 0.07364, 0.12876, 0.23774, 0.34652", \
            "0.031514, 0.046257, 0.072613, 0.12702, 0.23729, 0.34621", \
            "0.051497, 0.058931, 0.080315, 0.12967, 0.23581, 0.34543", \
            "0.099104, 0.10339, 0.11294, 0.14986, 0.24394, 0.34675", \
            "0.20613, 0.20836, 0.21422, 0.2314, 0.2944, 0.38027", \
            "0.41415, 0.41524, 0.41817, 0.42831, 0.46112, 0.51013", \
            "0.83263, 0.83318, 0.83463, 0.83962, 0.85831, 0.88689" \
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
            "0.018879, 0.026865, 0.040436, 0.067758, 0.12256, 0.17742", \
            "0.020971, 0.028633, 0.041134, 0.067517, 0.12175, 0.17639", \
            "0.021642, 0.030769, 0.044505, 0.069411, 0.12203, 0.17607", \
            "0.021634, 0.031878, 0.04768, 0.075764, 0.12597, 0.17782", \
            "0.02028, 0.031162, 0.048784, 0.081603, 0.13926, 0.1909", \
            "0.017597, 0.028641, 0.046912, 0.082638, 0.14932, 0.20983", \
            "0.012715, 0.023795, 0.042226, 0.078876, 0.15071, 0.21959" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.030154, 0.046321, 0.073622, 0.1284, 0.23785, 0.34723", \
            "0.040804, 0.053055, 0.076841, 0.12881, 0.23787, 0.34729", \
            "0.062778, 0.069986, 0.088566, 0.13507, 0.23895, 0.34736", \
            "0.11077, 0.11541, 0.12547, 0.15942, 0.25105, 0.3529", \
            "0.21831, 0.22069, 0.22688, 0.24541, 0.30653, 0.39134", \
            "0.42838, 0.4295, 0.43254, 0.44306, 0.47772, 0.52699", \
            "0.84886, 0.84942, 0.85087, 0.85589, 0.87494, 0.90449" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.017377, 0.025245, 0.038896, 0.066377, 0.12098, 0.1755", \
            "0.020744, 0.027211, 0.039101, 0.065913, 0.12026, 0.17467", \
            "0.023167, 0.031654, 0.044025, 0.067529, 0.12068, 0.17465", \
            "0.024944, 0.035011, 0.05028, 0.076895, 0.12497, 0.17702", \
            "0.026881, 0.037694, 0.055142, 0.08737, 0.14334, 0.19286", \
            "0.029675, 0.040676, 0.058862, 0.094329, 0.16017, 0.21961", \
            "0.034585, 0.045641, 0.064033, 0.10058, 0.17208, 0.24046" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.027926, 0.045446, 0.07364, 0.12876, 0.23774, 0.34652", \
            "0.031514, 0.046257, 0.072613, 0.12702, 0.23729, 0.34621", \
            "0.051497, 0.058931, 0.080315, 0.12967, 0.23581, 0.34543", \
            "0.099104, 0.10339, 0.11294, 0.14986, 0.24394, 0.34675", \
            "0.20613, 0.20836, 0.21422, 0.2314, 0.2944, 0.38027", \
            "0.41415, 0.41524, 0.41817, 0.42831, 0.46112, 0.51013", \
            "0.83263, 0.83318, 0.83463, 0.83962, 0.85831, 0.88689" \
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
    cell_leakage_power : 1.1816e+05;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 1.1836e+05;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 1.1834e+05;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 1.1796e+05;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 1.1798e+05;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.013159;
      rise_capacitance : 0.013165;
      fall_capacitance : 0.013152;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.012608;
      rise_capacitance : 0.012611;
      fall_capacitance : 0.012605;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0077316;
      rise_capacitance : 0.0077388;
      fall_capacitance : 0.0077243;
      max_transition : 1;
    }
    pin (B_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0086071;
      rise_capacitance : 0.0086096;
      fall_capacitance : 0.0086047;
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
            "0.054361, 0.062603, 0.076405, 0.10418, 0.15984, 0.21553", \
            "0.051949, 0.059842, 0.073277, 0.10076, 0.15628, 0.21193", \
            "0.05308, 0.06017, 0.07271, 0.099197, 0.15403, 0.20939", \
            "0.055781, 0.063733, 0.076784, 0.10256, 0.15437, 0.20849", \
            "0.060374, 0.069394, 0.083935, 0.1116, 0.16385, 0.21512", \
            "0.064372, 0.074318, 0.090552, 0.12179, 0.18007, 0.23436", \
            "0.069186, 0.079461, 0.096495, 0.13011, 0.19507, 0.25679" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.092468, 0.10931, 0.13704, 0.19233, 0.30293, 0.41381", \
            "0.094458, 0.11037, 0.13728, 0.19276, 0.30351, 0.41437", \
            "0.10472, 0.1191, 0.14409, 0.19627, 0.30429, 0.41519", \
            "0.13543, 0.14603, 0.16622, 0.21195, 0.31287, 0.41929", \
            "0.21855, 0.22533, 0.23835, 0.2687, 0.35058, 0.44508", \
            "0.38899, 0.39304, 0.4009, 0.42048, 0.47276, 0.54131", \
            "0.74165, 0.74368, 0.74781, 0.75873, 0.78991, 0.83183" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.048908, 0.056795, 0.070321, 0.098014, 0.15399, 0.2101", \
            "0.045544, 0.052627, 0.065359, 0.092579, 0.14871, 0.20499", \
            "0.049341, 0.054527, 0.064503, 0.08888, 0.14402, 0.20027", \
            "0.055964, 0.062859, 0.073796, 0.094612, 0.14081, 0.19551", \
            "0.059547, 0.068313, 0.082214, 0.10803, 0.15527, 0.20051", \
            "0.058736, 0.068621, 0.084744, 0.11557, 0.17224, 0.22425", \
            "0.054767, 0.064971, 0.081903, 0.11537, 0.17999, 0.24112" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.087189, 0.10471, 0.13357, 0.19084, 0.30448, 0.41755", \
            "0.076441, 0.094627, 0.1252, 0.18499, 0.30153, 0.41593", \
            "0.071923, 0.08864, 0.118, 0.1769, 0.29454, 0.41198", \
            "0.093862, 0.10215, 0.12357, 0.17719, 0.28924, 0.40334", \
            "0.17644, 0.18204, 0.19255, 0.21761, 0.30872, 0.41258", \
            "0.34706, 0.35049, 0.35736, 0.37477, 0.42097, 0.48874", \
            "0.70063, 0.70234, 0.70593, 0.71574, 0.74475, 0.78395" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0026055, -0.0069217, -0.014115, -0.0285, -0.057269, -0.086038", \
            "-0.0026457, -0.0069584, -0.014148, -0.028531, -0.057299, -0.086067", \
            "-0.0026861, -0.0069993, -0.014189, -0.028573, -0.057341, -0.086109", \
            "-0.0027619, -0.0070763, -0.014267, -0.028652, -0.057421, -0.086191", \
            "-0.0029217, -0.0072366, -0.014429, -0.028817, -0.05759, -0.086362", \
            "-0.0032217, -0.0075373, -0.014732, -0.029124, -0.057904, -0.086681", \
            "-0.003815, -0.0081318, -0.015328, -0.029724, -0.058512, -0.087297" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0031302, -0.007442, -0.014629, -0.029006, -0.057764, -0.086523", \
            "-0.0031566, -0.0074683, -0.014656, -0.029034, -0.057792, -0.086551", \
            "-0.0031926, -0.0075056, -0.014695, -0.029074, -0.057833, -0.086593", \
            "-0.0032682, -0.0075822, -0.014772, -0.029153, -0.057915, -0.086675", \
            "-0.0034293, -0.0077437, -0.014935, -0.029319, -0.058084, -0.086848", \
            "-0.0037301, -0.0080449, -0.015238, -0.029626, -0.058399, -0.087168", \
            "-0.0043243, -0.0086401, -0.015835, -0.030227, -0.059008, -0.087785" \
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
            "0.054361, 0.062603, 0.076405, 0.10418, 0.15984, 0.21553", \
            "0.051949, 0.059842, 0.073277, 0.10076, 0.15628, 0.21193", \
            "0.05308, 0.06017, 0.07271, 0.099197, 0.15403, 0.20939", \
            "0.055781, 0.063733, 0.076784, 0.10256, 0.15437, 0.20849", \
            "0.060374, 0.069394, 0.083935, 0.1116, 0.16385, 0.21512", \
            "0.064372, 0.074318, 0.090552, 0.12179, 0.18007, 0.23436", \
            "0.069186, 0.079461, 0.096495, 0.13011, 0.19507, 0.25679" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.092468, 0.10931, 0.13704, 0.19233, 0.30293, 0.41381", \
            "0.094458, 0.11037, 0.13728, 0.19276, 0.30351, 0.41437", \
            "0.10472, 0.1191, 0.14409, 0.19627, 0.30429, 0.41519", \
            "0.13543, 0.14603, 0.16622, 0.21195, 0.31287, 0.41929", \
            "0.21855, 0.22533, 0.23835, 0.2687, 0.35058, 0.44508", \
            "0.38899, 0.39304, 0.4009, 0.42048, 0.47276, 0.54131", \
            "0.74165, 0.74368, 0.74781, 0.75873, 0.78991, 0.83183" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.048908, 0.056795, 0.070321, 0.098014, 0.15399, 0.2101", \
            "0.045544, 0.052627, 0.065359, 0.092579, 0.14871, 0.20499", \
            "0.049341, 0.054527, 0.064503, 0.08888, 0.14402, 0.20027", \
            "0.055964, 0.062859, 0.073796, 0.094612, 0.14081, 0.19551", \
            "0.059547, 0.068313, 0.082214, 0.10803, 0.15527, 0.20051", \
            "0.058736, 0.068621, 0.084744, 0.11557, 0.17224, 0.22425", \
            "0.054767, 0.064971, 0.081903, 0.11537, 0.17999, 0.24112" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.087189, 0.10471, 0.13357, 0.19084, 0.30448, 0.41755", \
            "0.076441, 0.094627, 0.1252, 0.18499, 0.30153, 0.41593", \
            "0.071923, 0.08864, 0.118, 0.1769, 0.29454, 0.41198", \
            "0.093862, 0.10215, 0.12357, 0.17719, 0.28924, 0.40334", \
            "0.17644, 0.18204, 0.19255, 0.21761, 0.30872, 0.41258", \
            "0.34706, 0.35049, 0.35736, 0.37477, 0.42097, 0.48874", \
            "0.70063, 0.70234, 0.70593, 0.71574, 0.74475, 0.78395" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0026055, -0.0069217, -0.014115, -0.0285, -0.057269, -0.086038", \
            "-0.0026457, -0.0069584, -0.014148, -0.028531, -0.057299, -0.086067", \
            "-0.0026861, -0.0069993, -0.014189, -0.028573, -0.057341, -0.086109", \
            "-0.0027619, -0.0070763, -0.014267, -0.028652, -0.057421, -0.086191", \
            "-0.0029217, -0.0072366, -0.014429, -0.028817, -0.05759, -0.086362", \
            "-0.0032217, -0.0075373, -0.014732, -0.029124, -0.057904, -0.086681", \
            "-0.003815, -0.0081318, -0.015328, -0.029724, -0.058512, -0.087297" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0031302, -0.007442, -0.014629, -0.029006, -0.057764, -0.086523", \
            "-0.0031566, -0.0074683, -0.014656, -0.029034, -0.057792, -0.086551", \
            "-0.0031926, -0.0075056, -0.014695, -0.029074, -0.057833, -0.086593", \
            "-0.0032682, -0.0075822, -0.014772, -0.029153, -0.057915, -0.086675", \
            "-0.0034293, -0.0077437, -0.014935, -0.029319, -0.058084, -0.086848", \
            "-0.0037301, -0.0080449, -0.015238, -0.029626, -0.058399, -0.087168", \
            "-0.0043243, -0.0086401, -0.015835, -0.030227, -0.059008, -0.087785" \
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
            "0.074562, 0.083253, 0.097585, 0.12593, 0.18203, 0.23785", \
            "0.07423, 0.082764, 0.096962, 0.12513, 0.18107, 0.23679", \
            "0.075773, 0.08411, 0.097995, 0.12577, 0.18132, 0.23682", \
            "0.079243, 0.088172, 0.10257, 0.12988, 0.18428, 0.23904", \
            "0.08176, 0.091968, 0.10832, 0.13908, 0.19586, 0.24938", \
            "0.081173, 0.092592, 0.11114, 0.14649, 0.21145, 0.27101", \
            "0.077898, 0.089799, 0.10947, 0.14804, 0.22171, 0.2908" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.10394, 0.11977, 0.14626, 0.19974, 0.30798, 0.41737", \
            "0.10622, 0.1217, 0.14781, 0.20085, 0.3087, 0.41789", \
            "0.11486, 0.12894, 0.15329, 0.20403, 0.31039, 0.41901", \
            "0.14075, 0.15237, 0.17331, 0.21905, 0.31871, 0.42369", \
            "0.2187, 0.22665, 0.24066, 0.27439, 0.35739, 0.45149", \
            "0.38843, 0.3935, 0.40317, 0.42616, 0.48225, 0.55247", \
            "0.74634, 0.74894, 0.75418, 0.76775, 0.80478, 0.85135" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.071997, 0.080524, 0.094663, 0.1229, 0.17935, 0.23572", \
            "0.070634, 0.079125, 0.093292, 0.12166, 0.17819, 0.23458", \
            "0.071603, 0.079725, 0.093568, 0.12174, 0.17814, 0.23445", \
            "0.07786, 0.08616, 0.099467, 0.1254, 0.18029, 0.23599", \
            "0.084076, 0.094167, 0.11015, 0.1398, 0.19387, 0.24574", \
            "0.088132, 0.099459, 0.11784, 0.15276, 0.21642, 0.27443", \
            "0.092481, 0.10429, 0.12379, 0.16205, 0.23504, 0.30335" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.097891, 0.11466, 0.14251, 0.19824, 0.30997, 0.42201", \
            "0.096395, 0.11341, 0.14161, 0.19774, 0.30973, 0.42181", \
            "0.096844, 0.11335, 0.14101, 0.1969, 0.30933, 0.42159", \
            "0.11339, 0.12738, 0.15192, 0.20318, 0.31046, 0.42103", \
            "0.18878, 0.19664, 0.21082, 0.24775, 0.33834, 0.43834", \
            "0.36054, 0.36529, 0.3745, 0.39665, 0.45203, 0.52709", \
            "0.71871, 0.72126, 0.72637, 0.73959, 0.77585, 0.82155" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0042147, -0.0085252, -0.01571, -0.030079, -0.058815, -0.087551", \
            "-0.0042572, -0.0085681, -0.015753, -0.030122, -0.058859, -0.087596", \
            "-0.0043159, -0.0086263, -0.015811, -0.030179, -0.058916, -0.087652", \
            "-0.004412, -0.0087223, -0.015906, -0.030275, -0.059012, -0.087748", \
            "-0.0045981, -0.0089086, -0.016093, -0.030465, -0.059205, -0.087944", \
            "-0.0049336, -0.0092445, -0.016431, -0.030807, -0.059554, -0.088298", \
            "-0.0055948, -0.009907, -0.017096, -0.031475, -0.06023, -0.088982" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0014569, -0.0057757, -0.012975, -0.027374, -0.056174, -0.084974", \
            "-0.0014899, -0.0058087, -0.013007, -0.027406, -0.056206, -0.085005", \
            "-0.0015354, -0.0058539, -0.013052, -0.027451, -0.056251, -0.085051", \
            "-0.0016268, -0.0059455, -0.013144, -0.027544, -0.056345, -0.085145", \
            "-0.0018066, -0.0061256, -0.013325, -0.027728, -0.056532, -0.085334", \
            "-0.0021423, -0.006462, -0.013664, -0.02807, -0.05688, -0.085687", \
            "-0.0028004, -0.0071209, -0.014324, -0.028734, -0.057552, -0.086367" \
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
            "0.074562, 0.083253, 0.097585, 0.12593, 0.18203, 0.23785", \
            "0.07423, 0.082764, 0.096962, 0.12513, 0.18107, 0.23679", \
            "0.075773, 0.08411, 0.097995, 0.12577, 0.18132, 0.23682", \
            "0.079243, 0.088172, 0.10257, 0.12988, 0.18428, 0.23904", \
            "0.08176, 0.091968, 0.10832, 0.13908, 0.19586, 0.24938", \
            "0.081173, 0.092592, 0.11114, 0.14649, 0.21145, 0.27101", \
            "0.077898, 0.089799, 0.10947, 0.14804, 0.22171, 0.2908" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.10394, 0.11977, 0.14626, 0.19974, 0.30798, 0.41737", \
            "0.10622, 0.1217, 0.14781, 0.20085, 0.3087, 0.41789", \
            "0.11486, 0.12894, 0.15329, 0.20403, 0.31039, 0.41901", \
            "0.14075, 0.15237, 0.17331, 0.21905, 0.31871, 0.42369", \
            "0.2187, 0.22665, 0.24066, 0.27439, 0.35739, 0.45149", \
            "0.38843, 0.3935, 0.40317, 0.42616, 0.48225, 0.55247", \
            "0.74634, 0.74894, 0.75418, 0.76775, 0.80478, 0.85135" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.071997, 0.080524, 0.094663, 0.1229, 0.17935, 0.23572", \
            "0.070634, 0.079125, 0.093292, 0.12166, 0.17819, 0.23458", \
            "0.071603, 0.079725, 0.093568, 0.12174, 0.17814, 0.23445", \
            "0.07786, 0.08616, 0.099467, 0.1254, 0.18029, 0.23599", \
            "0.084076, 0.094167, 0.11015, 0.1398, 0.19387, 0.24574", \
            "0.088132, 0.099459, 0.11784, 0.15276, 0.21642, 0.27443", \
            "0.092481, 0.10429, 0.12379, 0.16205, 0.23504, 0.30335" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.097891, 0.11466, 0.14251, 0.19824, 0.30997, 0.42201", \
            "0.096395, 0.11341, 0.14161, 0.19774, 0.30973, 0.42181", \
            "0.096844, 0.11335, 0.14101, 0.1969, 0.30933, 0.42159", \
            "0.11339, 0.12738, 0.15192, 0.20318, 0.31046, 0.42103", \
            "0.18878, 0.19664, 0.21082, 0.24775, 0.33834, 0.43834", \
            "0.36054, 0.36529, 0.3745, 0.39665, 0.45203, 0.52709", \
            "0.71871, 0.72126, 0.72637, 0.73959, 0.77585, 0.82155" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0042147, -0.0085252, -0.01571, -0.030079, -0.058815, -0.087551", \
            "-0.0042572, -0.0085681, -0.015753, -0.030122, -0.058859, -0.087596", \
            "-0.0043159, -0.0086263, -0.015811, -0.030179, -0.058916, -0.087652", \
            "-0.004412, -0.0087223, -0.015906, -0.030275, -0.059012, -0.087748", \
            "-0.0045981, -0.0089086, -0.016093, -0.030465, -0.059205, -0.087944", \
            "-0.0049336, -0.0092445, -0.016431, -0.030807, -0.059554, -0.088298", \
            "-0.0055948, -0.009907, -0.017096, -0.031475, -0.06023, -0.088982" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0014569, -0.0057757, -0.012975, -0.027374, -0.056174, -0.084974", \
            "-0.0014899, -0.0058087, -0.013007, -0.027406, -0.056206, -0.085005", \
            "-0.0015354, -0.0058539, -0.013052, -0.027451, -0.056251, -0.085051", \
            "-0.0016268, -0.0059455, -0.013144, -0.027544, -0.056345, -0.085145", \
            "-0.0018066, -0.0061256, -0.013325, -0.027728, -0.056532, -0.085334", \
            "-0.0021423, -0.006462, -0.013664, -0.02807, -0.05688, -0.085687", \
            "-0.0028004, -0.0071209, -0.014324, -0.028734, -0.057552, -0.086367" \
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
            "0.035921, 0.044629, 0.058871, 0.087278, 0.14393, 0.20049", \
            "0.034621, 0.042446, 0.055979, 0.083689, 0.13983, 0.19619", \
            "0.034787, 0.043423, 0.056427, 0.082193, 0.1369, 0.1927", \
            "0.035662, 0.044482, 0.058456, 0.085024, 0.13647, 0.19029", \
            "0.036018, 0.045571, 0.060962, 0.08989, 0.14303, 0.19449", \
            "0.032302, 0.042459, 0.059132, 0.091351, 0.15125, 0.20645", \
            "0.023277, 0.033594, 0.050736, 0.084709, 0.15069, 0.21346" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.058158, 0.075257, 0.10362, 0.16027, 0.27323, 0.38607", \
            "0.063507, 0.078474, 0.10472, 0.16001, 0.27312, 0.38603", \
            "0.079205, 0.09096, 0.11378, 0.16473, 0.27351, 0.38586", \
            "0.11999, 0.12615, 0.14106, 0.1825, 0.28219, 0.38971", \
            "0.20497, 0.20958, 0.21954, 0.24608, 0.32176, 0.41579", \
            "0.37694, 0.37983, 0.38588, 0.4023, 0.45062, 0.51545", \
            "0.73143, 0.73282, 0.7359, 0.74482, 0.77258, 0.81183" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.031029, 0.03935, 0.053864, 0.083024, 0.14026, 0.19657", \
            "0.031767, 0.038128, 0.050315, 0.078056, 0.13557, 0.1922", \
            "0.037503, 0.043879, 0.053368, 0.075866, 0.13174, 0.18855", \
            "0.042094, 0.05026, 0.062746, 0.08531, 0.1306, 0.1857", \
            "0.046438, 0.056074, 0.071365, 0.099379, 0.14911, 0.19539", \
            "0.051802, 0.061947, 0.078646, 0.11085, 0.16999, 0.22371", \
            "0.061148, 0.071424, 0.08851, 0.12242, 0.18834, 0.25083" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.059042, 0.079396, 0.11045, 0.1688, 0.28179, 0.39335", \
            "0.045621, 0.066653, 0.10005, 0.16216, 0.27877, 0.39198", \
            "0.048968, 0.062487, 0.093641, 0.15506, 0.27197, 0.3882", \
            "0.086319, 0.092236, 0.10541, 0.15786, 0.26927, 0.38121", \
            "0.17465, 0.17865, 0.1872, 0.20928, 0.29335, 0.39452", \
            "0.35003, 0.35215, 0.35709, 0.37161, 0.41413, 0.47731", \
            "0.70548, 0.70653, 0.70899, 0.71665, 0.74224, 0.77908" \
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
            "0.035921, 0.044629, 0.058871, 0.087278, 0.14393, 0.20049", \
            "0.034621, 0.042446, 0.055979, 0.083689, 0.13983, 0.19619", \
            "0.034787, 0.043423, 0.056427, 0.082193, 0.1369, 0.1927", \
            "0.035662, 0.044482, 0.058456, 0.085024, 0.13647, 0.19029", \
            "0.036018, 0.045571, 0.060962, 0.08989, 0.14303, 0.19449", \
            "0.032302, 0.042459, 0.059132, 0.091351, 0.15125, 0.20645", \
            "0.023277, 0.033594, 0.050736, 0.084709, 0.15069, 0.21346" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.058158, 0.075257, 0.10362, 0.16027, 0.27323, 0.38607", \
            "0.063507, 0.078474, 0.10472, 0.16001, 0.27312, 0.38603", \
            "0.079205, 0.09096, 0.11378, 0.16473, 0.27351, 0.38586", \
            "0.11999, 0.12615, 0.14106, 0.1825, 0.28219, 0.38971", \
            "0.20497, 0.20958, 0.21954, 0.24608, 0.32176, 0.41579", \
            "0.37694, 0.37983, 0.38588, 0.4023, 0.45062, 0.51545", \
            "0.73143, 0.73282, 0.7359, 0.74482, 0.77258, 0.81183" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.031029, 0.03935, 0.053864, 0.083024, 0.14026, 0.19657", \
            "0.031767, 0.038128, 0.050315, 0.078056, 0.13557, 0.1922", \
            "0.037503, 0.043879, 0.053368, 0.075866, 0.13174, 0.18855", \
            "0.042094, 0.05026, 0.062746, 0.08531, 0.1306, 0.1857", \
            "0.046438, 0.056074, 0.071365, 0.099379, 0.14911, 0.19539", \
            "0.051802, 0.061947, 0.078646, 0.11085, 0.16999, 0.22371", \
            "0.061148, 0.071424, 0.08851, 0.12242, 0.18834, 0.25083" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.059042, 0.079396, 0.11045, 0.1688, 0.28179, 0.39335", \
            "0.045621, 0.066653, 0.10005, 0.16216, 0.27877, 0.39198", \
            "0.048968, 0.062487, 0.093641, 0.15506, 0.27197, 0.3882", \
            "0.086319, 0.092236, 0.10541, 0.15786, 0.26927, 0.38121", \
            "0.17465, 0.17865, 0.1872, 0.20928, 0.29335, 0.39452", \
            "0.35003, 0.35215, 0.35709, 0.37161, 0.41413, 0.47731", \
            "0.70548, 0.70653, 0.70899, 0.71665, 0.74224, 0.77908" \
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
            "0.061029, 0.071211, 0.08735, 0.11812, 0.17716, 0.23496", \
            "0.061104, 0.071052, 0.086949, 0.11745, 0.17625, 0.23392", \
            "0.063306, 0.072944, 0.088433, 0.1184, 0.17669, 0.23406", \
            "0.067192, 0.077064, 0.092881, 0.12262, 0.17967, 0.23621", \
            "0.070873, 0.081515, 0.098669, 0.13097, 0.19014, 0.24578", \
            "0.071301, 0.08284, 0.10167, 0.13778, 0.20437, 0.26538", \
            "0.069471, 0.08137, 0.10106, 0.13976, 0.21395, 0.28375" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.097206, 0.1128, 0.13937, 0.19338, 0.30267, 0.41283", \
            "0.10164, 0.11635, 0.142, 0.1951, 0.30364, 0.41349", \
            "0.11308, 0.12594, 0.14939, 0.19974, 0.30604, 0.41505", \
            "0.14373, 0.15345, 0.17249, 0.21665, 0.3158, 0.42104", \
            "0.22569, 0.23219, 0.24477, 0.27634, 0.35749, 0.45114", \
            "0.39826, 0.40242, 0.41072, 0.4317, 0.48656, 0.55628", \
            "0.75728, 0.75949, 0.76409, 0.77645, 0.81163, 0.85744" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.069941, 0.078746, 0.092957, 0.12076, 0.17606, 0.23149", \
            "0.06844, 0.077275, 0.091563, 0.11947, 0.17488, 0.23034", \
            "0.069267, 0.077683, 0.091586, 0.11931, 0.17466, 0.23009", \
            "0.074592, 0.083292, 0.096948, 0.12293, 0.17675, 0.23161", \
            "0.077826, 0.08847, 0.10521, 0.13581, 0.19055, 0.24197", \
            "0.078922, 0.090609, 0.10966, 0.14582, 0.21114, 0.26998", \
            "0.081222, 0.093168, 0.11296, 0.15192, 0.22645, 0.29604" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.083741, 0.098062, 0.12314, 0.17576, 0.28441, 0.39456", \
            "0.081282, 0.096086, 0.12178, 0.17493, 0.28397, 0.39422", \
            "0.079285, 0.094172, 0.11997, 0.17364, 0.28324, 0.39372", \
            "0.093195, 0.10552, 0.12842, 0.17814, 0.28373, 0.39289", \
            "0.16838, 0.1755, 0.18895, 0.22224, 0.3104, 0.40916", \
            "0.34044, 0.34437, 0.35259, 0.37363, 0.42674, 0.49816", \
            "0.70075, 0.70258, 0.70658, 0.71802, 0.75215, 0.79657" \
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
            "0.061029, 0.071211, 0.08735, 0.11812, 0.17716, 0.23496", \
            "0.061104, 0.071052, 0.086949, 0.11745, 0.17625, 0.23392", \
            "0.063306, 0.072944, 0.088433, 0.1184, 0.17669, 0.23406", \
            "0.067192, 0.077064, 0.092881, 0.12262, 0.17967, 0.23621", \
            "0.070873, 0.081515, 0.098669, 0.13097, 0.19014, 0.24578", \
            "0.071301, 0.08284, 0.10167, 0.13778, 0.20437, 0.26538", \
            "0.069471, 0.08137, 0.10106, 0.13976, 0.21395, 0.28375" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.097206, 0.1128, 0.13937, 0.19338, 0.30267, 0.41283", \
            "0.10164, 0.11635, 0.142, 0.1951, 0.30364, 0.41349", \
            "0.11308, 0.12594, 0.14939, 0.19974, 0.30604, 0.41505", \
            "0.14373, 0.15345, 0.17249, 0.21665, 0.3158, 0.42104", \
            "0.22569, 0.23219, 0.24477, 0.27634, 0.35749, 0.45114", \
            "0.39826, 0.40242, 0.41072, 0.4317, 0.48656, 0.55628", \
            "0.75728, 0.75949, 0.76409, 0.77645, 0.81163, 0.85744" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.069941, 0.078746, 0.092957, 0.12076, 0.17606, 0.23149", \
            "0.06844, 0.077275, 0.091563, 0.11947, 0.17488, 0.23034", \
            "0.069267, 0.077683, 0.091586, 0.11931, 0.17466, 0.23009", \
            "0.074592, 0.083292, 0.096948, 0.12293, 0.17675, 0.23161", \
            "0.077826, 0.08847, 0.10521, 0.13581, 0.19055, 0.24197", \
            "0.078922, 0.090609, 0.10966, 0.14582, 0.21114, 0.26998", \
            "0.081222, 0.093168, 0.11296, 0.15192, 0.22645, 0.29604" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.083741, 0.098062, 0.12314, 0.17576, 0.28441, 0.39456", \
            "0.081282, 0.096086, 0.12178, 0.17493, 0.28397, 0.39422", \
            "0.079285, 0.094172, 0.11997, 0.17364, 0.28324, 0.39372", \
            "0.093195, 0.10552, 0.12842, 0.17814, 0.28373, 0.39289", \
            "0.16838, 0.1755, 0.18895, 0.22224, 0.3104, 0.40916", \
            "0.34044, 0.34437, 0.35259, 0.37363, 0.42674, 0.49816", \
            "0.70075, 0.70258, 0.70658, 0.71802, 0.75215, 0.79657" \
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
