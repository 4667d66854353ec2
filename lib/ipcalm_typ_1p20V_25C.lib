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
    area : 97.9776;
    cell_leakage_power : 1.1948e+05;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 1.1967e+05;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 1.1967e+05;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 1.1928e+05;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 1.1928e+05;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.017192;
      rise_capacitance : 0.017195;
      fall_capacitance : 0.01719;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.016911;
      rise_capacitance : 0.016914;
      fall_capacitance : 0.016909;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.011566;
      rise_capacitance : 0.01158;
      fall_capacitance : 0.011552;
      max_transition : 1;
    }
    pin (B_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.011251;
      rise_capacitance : 0.011259;
      fall_capacitance : 0.011244;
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
            "0.069359, 0.077708, 0.091676, 0.11973, 0.17588, 0.23202", \
            "0.065117, 0.07327, 0.087014, 0.11483, 0.17088, 0.22699", \
            "0.063632, 0.07116, 0.084155, 0.11121, 0.16667, 0.22258", \
            "0.066408, 0.073973, 0.086658, 0.11181, 0.16457, 0.2194", \
            "0.072626, 0.080858, 0.0943, 0.12043, 0.17151, 0.22275", \
            "0.078475, 0.087785, 0.10297, 0.13227, 0.18759, 0.24006", \
            "0.083679, 0.093612, 0.11003, 0.14227, 0.20431, 0.26331" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.12497, 0.14188, 0.16993, 0.22573, 0.33704, 0.44832", \
            "0.12512, 0.14149, 0.16961, 0.22569, 0.33734, 0.44878", \
            "0.13221, 0.14761, 0.17385, 0.22766, 0.33764, 0.44944", \
            "0.15644, 0.16895, 0.19146, 0.24019, 0.34449, 0.45279", \
            "0.23006, 0.23824, 0.2525, 0.28856, 0.37689, 0.47505", \
            "0.38657, 0.39187, 0.40169, 0.42488, 0.48389, 0.55942", \
            "0.71583, 0.71883, 0.72452, 0.73837, 0.7749, 0.82199" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.061581, 0.069492, 0.083107, 0.11092, 0.16713, 0.22339", \
            "0.056422, 0.0637, 0.076559, 0.10397, 0.16046, 0.217", \
            "0.057491, 0.063041, 0.073538, 0.098275, 0.15381, 0.21048", \
            "0.067421, 0.073398, 0.083096, 0.10193, 0.14825, 0.20338", \
            "0.075342, 0.083091, 0.095493, 0.11892, 0.16296, 0.20603", \
            "0.077322, 0.086561, 0.10156, 0.13016, 0.18304, 0.23219", \
            "0.074476, 0.084343, 0.10068, 0.13281, 0.19447, 0.25265" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.12011, 0.13775, 0.16674, 0.22427, 0.33824, 0.45163", \
            "0.10686, 0.1257, 0.15653, 0.21666, 0.33387, 0.44904", \
            "0.095131, 0.11342, 0.14417, 0.20471, 0.32455, 0.44309", \
            "0.10132, 0.11379, 0.13991, 0.19763, 0.31343, 0.42977", \
            "0.17471, 0.18094, 0.19219, 0.22095, 0.32143, 0.42984", \
            "0.33062, 0.33507, 0.34341, 0.36306, 0.41233, 0.48644", \
            "0.66106, 0.66348, 0.66824, 0.68033, 0.71328, 0.75583" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0021346, -0.0064492, -0.01364, -0.028022, -0.056784, -0.085547", \
            "-0.0021782, -0.0064896, -0.013677, -0.028056, -0.056816, -0.085578", \
            "-0.0022225, -0.0065345, -0.013722, -0.028101, -0.056862, -0.085624", \
            "-0.002308, -0.0066208, -0.013809, -0.028189, -0.056951, -0.085714", \
            "-0.0024863, -0.0067995, -0.013989, -0.028373, -0.057138, -0.085903", \
            "-0.0028181, -0.0071319, -0.014324, -0.028712, -0.057485, -0.086255", \
            "-0.0034711, -0.0077865, -0.014981, -0.029373, -0.058156, -0.086935" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0035825, -0.0078927, -0.015079, -0.029454, -0.058208, -0.086963", \
            "-0.0036118, -0.0079227, -0.015109, -0.029485, -0.058239, -0.086994", \
            "-0.0036505, -0.0079628, -0.015151, -0.029528, -0.058283, -0.087039", \
            "-0.0037343, -0.0080476, -0.015236, -0.029615, -0.058373, -0.087129", \
            "-0.0039139, -0.0082275, -0.015417, -0.029799, -0.05856, -0.087319", \
            "-0.0042477, -0.0085614, -0.015753, -0.030139, -0.058907, -0.087672", \
            "-0.0049025, -0.0092174, -0.016411, -0.030801, -0.059579, -0.088353" \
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
            "0.069359, 0.077708, 0.091676, 0.11973, 0.17588, 0.23202", \
            "0.065117, 0.07327, 0.087014, 0.11483, 0.17088, 0.22699", \
            "0.063632, 0.07116, 0.084155, 0.11121, 0.16667, 0.22258", \
            "0.066408, 0.073973, 0.086658, 0.11181, 0.16457, 0.2194", \
            "0.072626, 0.080858, 0.0943, 0.12043, 0.17151, 0.22275", \
            "0.078475, 0.087785, 0.10297, 0.13227, 0.18759, 0.24006", \
            "0.083679, 0.093612, 0.11003, 0.14227, 0.20431, 0.26331" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.12497, 0.14188, 0.16993, 0.22573, 0.33704, 0.44832", \
            "0.12512, 0.14149, 0.16961, 0.22569, 0.33734, 0.44878", \
            "0.13221, 0.14761, 0.17385, 0.22766, 0.33764, 0.44944", \
            "0.15644, 0.16895, 0.19146, 0.24019, 0.34449, 0.45279", \
            "0.23006, 0.23824, 0.2525, 0.28856, 0.37689, 0.47505", \
            "0.38657, 0.39187, 0.40169, 0.42488, 0.48389, 0.55942", \
            "0.71583, 0.71883, 0.72452, 0.73837, 0.7749, 0.82199" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.061581, 0.069492, 0.083107, 0.11092, 0.16713, 0.22339", \
            "0.056422, 0.0637, 0.076559, 0.10397, 0.16046, 0.217", \
            "0.057491, 0.063041, 0.073538, 0.098275, 0.15381, 0.21048", \
            "0.067421, 0.073398, 0.083096, 0.10193, 0.14825, 0.20338", \
            "0.075342, 0.083091, 0.095493, 0.11892, 0.16296, 0.20603", \
            "0.077322, 0.086561, 0.10156, 0.13016, 0.18304, 0.23219", \
            "0.074476, 0.084343, 0.10068, 0.13281, 0.19447, 0.25265" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.12011, 0.13775, 0.16674, 0.22427, 0.33824, 0.45163", \
            "0.10686, 0.1257, 0.15653, 0.21666, 0.33387, 0.44904", \
            "0.095131, 0.11342, 0.14417, 0.20471, 0.32455, 0.44309", \
            "0.10132, 0.11379, 0.13991, 0.19763, 0.31343, 0.42977", \
            "0.17471, 0.18094, 0.19219, 0.22095, 0.32143, 0.42984", \
            "0.33062, 0.33507, 0.34341, 0.36306, 0.41233, 0.48644", \
            "0.66106, 0.66348, 0.66824, 0.68033, 0.71328, 0.75583" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0021346, -0.0064492, -0.01364, -0.028022, -0.056784, -0.085547", \
            "-0.0021782, -0.0064896, -0.013677, -0.028056, -0.056816, -0.085578", \
            "-0.0022225, -0.0065345, -0.013722, -0.028101, -0.056862, -0.085624", \
            "-0.002308, -0.0066208, -0.013809, -0.028189, -0.056951, -0.085714", \
            "-0.0024863, -0.0067995, -0.013989, -0.028373, -0.057138, -0.085903", \
            "-0.0028181, -0.0071319, -0.014324, -0.028712, -0.057485, -0.086255", \
            "-0.0034711, -0.0077865, -0.014981, -0.029373, -0.058156, -0.086935" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0035825, -0.0078927, -0.015079, -0.029454, -0.058208, -0.086963", \
            "-0.0036118, -0.0079227, -0.015109, -0.029485, -0.058239, -0.086994", \
            "-0.0036505, -0.0079628, -0.015151, -0.029528, -0.058283, -0.087039", \
            "-0.0037343, -0.0080476, -0.015236, -0.029615, -0.058373, -0.087129", \
            "-0.0039139, -0.0082275, -0.015417, -0.029799, -0.05856, -0.087319", \
            "-0.0042477, -0.0085614, -0.015753, -0.030139, -0.058907, -0.087672", \
            "-0.0049025, -0.0092174, -0.016411, -0.030801, -0.059579, -0.088353" \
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
            "0.098462, 0.10729, 0.12185, 0.15063, 0.20758, 0.26412", \
            "0.096988, 0.10572, 0.12017, 0.14883, 0.20562, 0.26208", \
            "0.097263, 0.10582, 0.12005, 0.14843, 0.20493, 0.26123", \
            "0.10042, 0.10902, 0.123, 0.15076, 0.20643, 0.2622", \
            "0.10459, 0.1141, 0.12952, 0.15909, 0.21541, 0.26982", \
            "0.10708, 0.1179, 0.13546, 0.16899, 0.23125, 0.28931", \
            "0.10655, 0.11821, 0.1374, 0.17483, 0.24588, 0.31243" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.14029, 0.15639, 0.1833, 0.23743, 0.34643, 0.4561", \
            "0.14187, 0.15779, 0.18452, 0.23837, 0.3471, 0.45662", \
            "0.14776, 0.16276, 0.18822, 0.24084, 0.34866, 0.45777", \
            "0.16702, 0.18038, 0.20354, 0.25237, 0.35537, 0.46188", \
            "0.22928, 0.23891, 0.25648, 0.29617, 0.38648, 0.48467", \
            "0.376, 0.38288, 0.39537, 0.42367, 0.48989, 0.56863", \
            "0.69709, 0.70108, 0.70861, 0.72659, 0.77171, 0.82609" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.09506, 0.10358, 0.11772, 0.14599, 0.20258, 0.25914", \
            "0.092589, 0.10115, 0.11538, 0.14379, 0.20051, 0.25711", \
            "0.091761, 0.10019, 0.11433, 0.14274, 0.19952, 0.25613", \
            "0.096527, 0.10427, 0.11709, 0.14403, 0.20003, 0.25633", \
            "0.105, 0.11417, 0.12888, 0.15676, 0.20949, 0.26239", \
            "0.1103, 0.12105, 0.13844, 0.17139, 0.23189, 0.28788", \
            "0.11379, 0.12535, 0.14439, 0.18151, 0.25186, 0.31752" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.13072, 0.14749, 0.1754, 0.23128, 0.34339, 0.4558", \
            "0.1291, 0.1461, 0.17434, 0.2306, 0.34302, 0.45553", \
            "0.12678, 0.1439, 0.1724, 0.22922, 0.34237, 0.45517", \
            "0.13369, 0.14954, 0.17621, 0.23041, 0.34113, 0.4537", \
            "0.18669, 0.19652, 0.21553, 0.26021, 0.3587, 0.46333", \
            "0.33559, 0.34216, 0.35418, 0.38141, 0.44772, 0.53198", \
            "0.65924, 0.66292, 0.66997, 0.68708, 0.73072, 0.78366" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0047489, -0.009059, -0.016243, -0.030607, -0.059335, -0.088064", \
            "-0.0048001, -0.0091106, -0.016294, -0.03066, -0.05939, -0.088119", \
            "-0.0048644, -0.0091745, -0.016358, -0.030723, -0.059453, -0.088182", \
            "-0.0049794, -0.0092888, -0.016471, -0.030836, -0.059565, -0.088294", \
            "-0.0051957, -0.0095049, -0.016687, -0.031055, -0.059787, -0.088517", \
            "-0.0055775, -0.0098869, -0.017072, -0.031444, -0.060184, -0.08892", \
            "-0.0063234, -0.010634, -0.017821, -0.032197, -0.060947, -0.089693" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.00096699, -0.0052597, -0.012429, -0.0268, -0.055583, -0.084379", \
            "-0.0010016, -0.0052956, -0.012466, -0.026838, -0.055622, -0.084418", \
            "-0.0010471, -0.0053417, -0.012513, -0.026886, -0.05567, -0.084466", \
            "-0.0011456, -0.0054418, -0.012615, -0.02699, -0.055777, -0.084573", \
            "-0.0013421, -0.0056405, -0.012817, -0.027197, -0.055988, -0.084787", \
            "-0.0017152, -0.0060155, -0.013196, -0.027584, -0.056383, -0.085187", \
            "-0.0024514, -0.0067539, -0.013938, -0.028331, -0.057141, -0.085954" \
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
            "0.098462, 0.10729, 0.12185, 0.15063, 0.20758, 0.26412", \
            "0.096988, 0.10572, 0.12017, 0.14883, 0.20562, 0.26208", \
            "0.097263, 0.10582, 0.12005, 0.14843, 0.20493, 0.26123", \
            "0.10042, 0.10902, 0.123, 0.15076, 0.20643, 0.2622", \
            "0.10459, 0.1141, 0.12952, 0.15909, 0.21541, 0.26982", \
            "0.10708, 0.1179, 0.13546, 0.16899, 0.23125, 0.28931", \
            "0.10655, 0.11821, 0.1374, 0.17483, 0.24588, 0.31243" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.14029, 0.15639, 0.1833, 0.23743, 0.34643, 0.4561", \
            "0.14187, 0.15779, 0.18452, 0.23837, 0.3471, 0.45662", \
            "0.14776, 0.16276, 0.18822, 0.24084, 0.34866, 0.45777", \
            "0.16702, 0.18038, 0.20354, 0.25237, 0.35537, 0.46188", \
            "0.22928, 0.23891, 0.25648, 0.29617, 0.38648, 0.48467", \
            "0.376, 0.38288, 0.39537, 0.42367, 0.48989, 0.56863", \
            "0.69709, 0.70108, 0.70861, 0.72659, 0.77171, 0.82609" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.09506, 0.10358, 0.11772, 0.14599, 0.20258, 0.25914", \
            "0.092589, 0.10115, 0.11538, 0.14379, 0.20051, 0.25711", \
            "0.091761, 0.10019, 0.11433, 0.14274, 0.19952, 0.25613", \
            "0.096527, 0.10427, 0.11709, 0.14403, 0.20003, 0.25633", \
            "0.105, 0.11417, 0.12888, 0.15676, 0.20949, 0.26239", \
            "0.1103, 0.12105, 0.13844, 0.17139, 0.23189, 0.28788", \
            "0.11379, 0.12535, 0.14439, 0.18151, 0.25186, 0.31752" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.13072, 0.14749, 0.1754, 0.23128, 0.34339, 0.4558", \
            "0.1291, 0.1461, 0.17434, 0.2306, 0.34302, 0.45553", \
            "0.12678, 0.1439, 0.1724, 0.22922, 0.34237, 0.45517", \
            "0.13369, 0.14954, 0.17621, 0.23041, 0.34113, 0.4537", \
            "0.18669, 0.19652, 0.21553, 0.26021, 0.3587, 0.46333", \
            "0.33559, 0.34216, 0.35418, 0.38141, 0.44772, 0.53198", \
            "0.65924, 0.66292, 0.66997, 0.68708, 0.73072, 0.78366" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0047489, -0.009059, -0.016243, -0.030607, -0.059335, -0.088064", \
            "-0.0048001, -0.0091106, -0.016294, -0.03066, -0.05939, -0.088119", \
            "-0.0048644, -0.0091745, -0.016358, -0.030723, -0.059453, -0.088182", \
            "-0.0049794, -0.0092888, -0.016471, -0.030836, -0.059565, -0.088294", \
            "-0.0051957, -0.0095049, -0.016687, -0.031055, -0.059787, -0.088517", \
            "-0.0055775, -0.0098869, -0.017072, -0.031444, -0.060184, -0.08892", \
            "-0.0063234, -0.010634, -0.017821, -0.032197, -0.060947, -0.089693" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.00096699, -0.0052597, -0.012429, -0.0268, -0.055583, -0.084379", \
            "-0.0010016, -0.0052956, -0.012466, -0.026838, -0.055622, -0.084418", \
            "-0.0010471, -0.0053417, -0.012513, -0.026886, -0.05567, -0.084466", \
            "-0.0011456, -0.0054418, -0.012615, -0.02699, -0.055777, -0.084573", \
            "-0.0013421, -0.0056405, -0.012817, -0.027197, -0.055988, -0.084787", \
            "-0.0017152, -0.0060155, -0.013196, -0.027584, -0.056383, -0.085187", \
            "-0.0024514, -0.0067539, -0.013938, -0.028331, -0.057141, -0.085954" \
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
            "0.044518, 0.053217, 0.067578, 0.096116, 0.15298, 0.20972", \
            "0.041899, 0.049952, 0.063647, 0.091531, 0.14791, 0.20446", \
            "0.041738, 0.050541, 0.062504, 0.088631, 0.14367, 0.19967", \
            "0.040919, 0.049583, 0.06344, 0.090384, 0.14184, 0.19591", \
            "0.041998, 0.051208, 0.066049, 0.09409, 0.14659, 0.19856", \
            "0.039565, 0.049416, 0.065547, 0.096638, 0.15453, 0.20835", \
            "0.031817, 0.041886, 0.058606, 0.091681, 0.15569, 0.21646" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.069486, 0.086684, 0.1152, 0.17205, 0.28539, 0.39856", \
            "0.072686, 0.088113, 0.1146, 0.17161, 0.28519, 0.39847", \
            "0.086873, 0.099906, 0.12392, 0.17591, 0.28506, 0.3982", \
            "0.12551, 0.13252, 0.1493, 0.19266, 0.29393, 0.40211", \
            "0.206, 0.21133, 0.22274, 0.25125, 0.33019, 0.42599", \
            "0.36579, 0.36929, 0.37633, 0.39485, 0.44807, 0.51656", \
            "0.6989, 0.7007, 0.70451, 0.71497, 0.746, 0.78881" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.038165, 0.046591, 0.06105, 0.090392, 0.14833, 0.20523", \
            "0.03742, 0.043958, 0.056226, 0.083771, 0.14182, 0.19918", \
            "0.043191, 0.048951, 0.057638, 0.079879, 0.13559, 0.19325", \
            "0.048411, 0.055923, 0.067512, 0.088717, 0.13219, 0.18747", \
            "0.052787, 0.062001, 0.076541, 0.10317, 0.15086, 0.19576", \
            "0.057527, 0.067429, 0.083671, 0.11481, 0.17177, 0.22369", \
            "0.065667, 0.075688, 0.092364, 0.12546, 0.1896, 0.25021" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.071311, 0.092028, 0.12386, 0.18347, 0.29796, 0.41059", \
            "0.053592, 0.075299, 0.11074, 0.17486, 0.29358, 0.4083", \
            "0.050435, 0.065115, 0.0978, 0.16312, 0.28417, 0.4027", \
            "0.082661, 0.088641, 0.10261, 0.1584, 0.27654, 0.39185", \
            "0.16463, 0.16926, 0.17861, 0.20164, 0.29071, 0.3977", \
            "0.3296, 0.33216, 0.33788, 0.35387, 0.3989, 0.46414", \
            "0.66573, 0.66697, 0.66983, 0.6785, 0.70653, 0.74599" \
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
            "0.044518, 0.053217, 0.067578, 0.096116, 0.15298, 0.20972", \
            "0.041899, 0.049952, 0.063647, 0.091531, 0.14791, 0.20446", \
            "0.041738, 0.050541, 0.062504, 0.088631, 0.14367, 0.19967", \
            "0.040919, 0.049583, 0.06344, 0.090384, 0.14184, 0.19591", \
            "0.041998, 0.051208, 0.066049, 0.09409, 0.14659, 0.19856", \
            "0.039565, 0.049416, 0.065547, 0.096638, 0.15453, 0.20835", \
            "0.031817, 0.041886, 0.058606, 0.091681, 0.15569, 0.21646" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.069486, 0.086684, 0.1152, 0.17205, 0.28539, 0.39856", \
            "0.072686, 0.088113, 0.1146, 0.17161, 0.28519, 0.39847", \
            "0.086873, 0.099906, 0.12392, 0.17591, 0.28506, 0.3982", \
            "0.12551, 0.13252, 0.1493, 0.19266, 0.29393, 0.40211", \
            "0.206, 0.21133, 0.22274, 0.25125, 0.33019, 0.42599", \
            "0.36579, 0.36929, 0.37633, 0.39485, 0.44807, 0.51656", \
            "0.6989, 0.7007, 0.70451, 0.71497, 0.746, 0.78881" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.038165, 0.046591, 0.06105, 0.090392, 0.14833, 0.20523", \
            "0.03742, 0.043958, 0.056226, 0.083771, 0.14182, 0.19918", \
            "0.043191, 0.048951, 0.057638, 0.079879, 0.13559, 0.19325", \
            "0.048411, 0.055923, 0.067512, 0.088717, 0.13219, 0.18747", \
            "0.052787, 0.062001, 0.076541, 0.10317, 0.15086, 0.19576", \
            "0.057527, 0.067429, 0.083671, 0.11481, 0.17177, 0.22369", \
            "0.065667, 0.075688, 0.092364, 0.12546, 0.1896, 0.25021" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.071311, 0.092028, 0.12386, 0.18347, 0.29796, 0.41059", \
            "0.053592, 0.075299, 0.11074, 0.17486, 0.29358, 0.4083", \
            "0.050435, 0.065115, 0.0978, 0.16312, 0.28417, 0.4027", \
            "0.082661, 0.088641, 0.10261, 0.1584, 0.27654, 0.39185", \
            "0.16463, 0.16926, 0.17861, 0.20164, 0.29071, 0.3977", \
            "0.3296, 0.33216, 0.33788, 0.35387, 0.3989, 0.46414", \
            "0.66573, 0.66697, 0.66983, 0.6785, 0.70653, 0.74599" \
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
            "0.074939, 0.085398, 0.10204, 0.13367, 0.19407, 0.25289", \
            "0.073974, 0.084267, 0.10071, 0.13211, 0.1923, 0.25102", \
            "0.07505, 0.085092, 0.10121, 0.13219, 0.19193, 0.25041", \
            "0.078203, 0.088347, 0.10456, 0.13503, 0.19371, 0.25149", \
            "0.082994, 0.093365, 0.11014, 0.14198, 0.20145, 0.25824", \
            "0.084445, 0.095684, 0.11398, 0.14904, 0.21395, 0.27408", \
            "0.081526, 0.093324, 0.11277, 0.15081, 0.22329, 0.29129" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11759, 0.13381, 0.16114, 0.21617, 0.3268, 0.43783", \
            "0.12136, 0.13697, 0.1636, 0.21788, 0.32783, 0.43855", \
            "0.13119, 0.14529, 0.17009, 0.22207, 0.33021, 0.44019", \
            "0.15757, 0.16885, 0.18989, 0.23677, 0.339, 0.4459", \
            "0.22926, 0.23686, 0.25154, 0.2873, 0.37432, 0.47166", \
            "0.38153, 0.38681, 0.39701, 0.4219, 0.48501, 0.56173", \
            "0.70619, 0.70929, 0.71539, 0.73083, 0.77233, 0.82484" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.091529, 0.10046, 0.11487, 0.14299, 0.19858, 0.25424", \
            "0.088958, 0.097934, 0.11244, 0.14065, 0.19639, 0.2521", \
            "0.087881, 0.096708, 0.1111, 0.13931, 0.19516, 0.25093", \
            "0.092118, 0.1004, 0.11364, 0.1404, 0.19549, 0.25103", \
            "0.096914, 0.10687, 0.12258, 0.15175, 0.20555, 0.25799", \
            "0.09778, 0.10931, 0.12795, 0.16301, 0.22619, 0.28357", \
            "0.10108, 0.11292, 0.13251, 0.17098, 0.24403, 0.31184" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.1044, 0.11851, 0.14325, 0.19526, 0.30342, 0.41351", \
            "0.10218, 0.11666, 0.14187, 0.19437, 0.30288, 0.4131", \
            "0.097845, 0.11303, 0.13908, 0.19256, 0.3019, 0.41243", \
            "0.10039, 0.11472, 0.13968, 0.19187, 0.30015, 0.41088", \
            "0.15442, 0.16346, 0.17981, 0.22019, 0.31624, 0.41945", \
            "0.30355, 0.30901, 0.31978, 0.34566, 0.40831, 0.48857", \
            "0.63265, 0.63513, 0.64041, 0.65485, 0.69549, 0.74659" \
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
            "0.074939, 0.085398, 0.10204, 0.13367, 0.19407, 0.25289", \
            "0.073974, 0.084267, 0.10071, 0.13211, 0.1923, 0.25102", \
            "0.07505, 0.085092, 0.10121, 0.13219, 0.19193, 0.25041", \
            "0.078203, 0.088347, 0.10456, 0.13503, 0.19371, 0.25149", \
            "0.082994, 0.093365, 0.11014, 0.14198, 0.20145, 0.25824", \
            "0.084445, 0.095684, 0.11398, 0.14904, 0.21395, 0.27408", \
            "0.081526, 0.093324, 0.11277, 0.15081, 0.22329, 0.29129" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11759, 0.13381, 0.16114, 0.21617, 0.3268, 0.43783", \
            "0.12136, 0.13697, 0.1636, 0.21788, 0.32783, 0.43855", \
            "0.13119, 0.14529, 0.17009, 0.22207, 0.33021, 0.44019", \
            "0.15757, 0.16885, 0.18989, 0.23677, 0.339, 0.4459", \
            "0.22926, 0.23686, 0.25154, 0.2873, 0.37432, 0.47166", \
            "0.38153, 0.38681, 0.39701, 0.4219, 0.48501, 0.56173", \
            "0.70619, 0.70929, 0.71539, 0.73083, 0.77233, 0.82484" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.091529, 0.10046, 0.11487, 0.14299, 0.19858, 0.25424", \
            "0.088958, 0.097934, 0.11244, 0.14065, 0.19639, 0.2521", \
            "0.087881, 0.096708, 0.1111, 0.13931, 0.19516, 0.25093", \
            "0.092118, 0.1004, 0.11364, 0.1404, 0.19549, 0.25103", \
            "0.096914, 0.10687, 0.12258, 0.15175, 0.20555, 0.25799", \
            "0.09778, 0.10931, 0.12795, 0.16301, 0.22619, 0.28357", \
            "0.10108, 0.11292, 0.13251, 0.17098, 0.24403, 0.31184" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.1044, 0.11851, 0.14325, 0.19526, 0.30342, 0.41351", \
            "0.10218, 0.11666, 0.14187, 0.19437, 0.30288, 0.4131", \
            "0.097845, 0.11303, 0.13908, 0.19256, 0.3019, 0.41243", \
            "0.10039, 0.11472, 0.13968, 0.19187, 0.30015, 0.41088", \
            "0.15442, 0.16346, 0.17981, 0.22019, 0.31624, 0.41945", \
            "0.30355, 0.30901, 0.31978, 0.34566, 0.40831, 0.48857", \
            "0.63265, 0.63513, 0.64041, 0.65485, 0.69549, 0.74659" \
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
