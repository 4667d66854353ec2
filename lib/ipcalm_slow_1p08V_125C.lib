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
    cell_leakage_power : 81269;
    leakage_power () {
      when : "!A&A_N";
      value : 81168;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 81371;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0042858;
      rise_capacitance : 0.0042876;
      fall_capacitance : 0.0042841;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0038935;
      rise_capacitance : 0.0038958;
      fall_capacitance : 0.0038912;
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
            "0.022106, 0.031065, 0.046258, 0.076821, 0.13811, 0.19944", \
            "0.024115, 0.032277, 0.046465, 0.076205, 0.13695, 0.1981", \
            "0.024909, 0.034857, 0.049875, 0.077675, 0.13692, 0.19749", \
            "0.024978, 0.036239, 0.053512, 0.084159, 0.1401, 0.19865", \
            "0.022962, 0.035089, 0.054627, 0.090702, 0.15369, 0.21023", \
            "0.018198, 0.030566, 0.051012, 0.090834, 0.16443, 0.23071", \
            "0.0086188, 0.021037, 0.041698, 0.082783, 0.16311, 0.2396" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.036201, 0.054337, 0.084831, 0.14602, 0.26849, 0.39093", \
            "0.045989, 0.060319, 0.087537, 0.14628, 0.26852, 0.39092", \
            "0.06708, 0.076498, 0.098569, 0.15184, 0.26909, 0.39096", \
            "0.11575, 0.12125, 0.13356, 0.17451, 0.27974, 0.39509", \
            "0.22427, 0.2272, 0.23469, 0.25626, 0.33137, 0.42995", \
            "0.43705, 0.43842, 0.44214, 0.45492, 0.49589, 0.55758", \
            "0.86503, 0.86569, 0.86739, 0.87338, 0.89641, 0.93157" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.020399, 0.029204, 0.044417, 0.075106, 0.13611, 0.19696", \
            "0.023809, 0.030606, 0.044143, 0.074256, 0.13518, 0.19599", \
            "0.027166, 0.036042, 0.048965, 0.075511, 0.13548, 0.19599", \
            "0.029786, 0.040688, 0.057054, 0.085423, 0.13937, 0.19832", \
            "0.032813, 0.044815, 0.064025, 0.099108, 0.15953, 0.21293", \
            "0.037852, 0.050127, 0.070388, 0.1097, 0.18191, 0.24656", \
            "0.047588, 0.059927, 0.080443, 0.12118, 0.20059, 0.27598" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033655, 0.053192, 0.084678, 0.14628, 0.26795, 0.38916", \
            "0.034716, 0.052042, 0.082389, 0.14434, 0.26759, 0.38911", \
            "0.052078, 0.062464, 0.088423, 0.14547, 0.26585, 0.38868", \
            "0.10025, 0.10528, 0.11764, 0.16326, 0.27199, 0.38866", \
            "0.20911, 0.21183, 0.2188, 0.23871, 0.31839, 0.41868", \
            "0.42205, 0.42332, 0.4268, 0.43874, 0.47623, 0.54037", \
            "0.84917, 0.84977, 0.85137, 0.85704, 0.87866, 0.91134" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0024288, -0.0059177, -0.011734, -0.023366, -0.046634, -0.069903", \
            "-0.0024827, -0.0059708, -0.011786, -0.023418, -0.046684, -0.069953", \
            "-0.002553, -0.006043, -0.011859, -0.023492, -0.046758, -0.070027", \
            "-0.0026889, -0.0061808, -0.011999, -0.023633, -0.046901, -0.07017", \
            "-0.0029773, -0.0064698, -0.012289, -0.023926, -0.047198, -0.070471", \
            "-0.003523, -0.0070137, -0.012832, -0.024469, -0.047747, -0.071027", \
            "-0.0045941, -0.008081, -0.013894, -0.025528, -0.04881, -0.072101" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0022442, -0.0057322, -0.011547, -0.02318, -0.046449, -0.069718", \
            "-0.0022955, -0.0057838, -0.011599, -0.023231, -0.046499, -0.069767", \
            "-0.0023653, -0.0058557, -0.011672, -0.023305, -0.046572, -0.069841", \
            "-0.0025014, -0.0059935, -0.011812, -0.023447, -0.046715, -0.069984", \
            "-0.0027899, -0.0062826, -0.012103, -0.02374, -0.047013, -0.070285", \
            "-0.0033358, -0.0068266, -0.012645, -0.024282, -0.047561, -0.070841", \
            "-0.0044073, -0.0078943, -0.013708, -0.025341, -0.048624, -0.071915" \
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
            "0.022106, 0.031065, 0.046258, 0.076821, 0.13811, 0.19944", \
            "0.024115, 0.032277, 0.046465, 0.076205, 0.13695, 0.1981", \
            "0.024909, 0.034857, 0.049875, 0.077675, 0.13692, 0.19749", \
            "0.024978, 0.036239, 0.053512, 0.084159, 0.1401, 0.19865", \
            "0.022962, 0.035089, 0.054627, 0.090702, 0.15369, 0.21023", \
            "0.018198, 0.030566, 0.051012, 0.090834, 0.16443, 0.23071", \
            "0.0086188, 0.021037, 0.041698, 0.082783, 0.16311, 0.2396" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.036201, 0.054337, 0.084831, 0.14602, 0.26849, 0.39093", \
            "0.045989, 0.060319, 0.087537, 0.14628, 0.26852, 0.39092", \
            "0.06708, 0.076498, 0.098569, 0.15184, 0.26909, 0.39096", \
            "0.11575, 0.12125, 0.13356, 0.17451, 0.27974, 0.39509", \
            "0.22427, 0.2272, 0.23469, 0.25626, 0.33137, 0.42995", \
            "0.43705, 0.43842, 0.44214, 0.45492, 0.49589, 0.55758", \
            "0.86503, 0.86569, 0.86739, 0.87338, 0.89641, 0.93157" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.020399, 0.029204, 0.044417, 0.075106, 0.13611, 0.19696", \
            "0.023809, 0.030606, 0.044143, 0.074256, 0.13518, 0.19599", \
            "0.027166, 0.036042, 0.048965, 0.075511, 0.13548, 0.19599", \
            "0.029786, 0.040688, 0.057054, 0.085423, 0.13937, 0.19832", \
            "0.032813, 0.044815, 0.064025, 0.099108, 0.15953, 0.21293", \
            "0.037852, 0.050127, 0.070388, 0.1097, 0.18191, 0.24656", \
            "0.047588, 0.059927, 0.080443, 0.12118, 0.20059, 0.27598" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033655, 0.053192, 0.084678, 0.14628, 0.26795, 0.38916", \
            "0.034716, 0.052042, 0.082389, 0.14434, 0.26759, 0.38911", \
            "0.052078, 0.062464, 0.088423, 0.14547, 0.26585, 0.38868", \
            "0.10025, 0.10528, 0.11764, 0.16326, 0.27199, 0.38866", \
            "0.20911, 0.21183, 0.2188, 0.23871, 0.31839, 0.41868", \
            "0.42205, 0.42332, 0.4268, 0.43874, 0.47623, 0.54037", \
            "0.84917, 0.84977, 0.85137, 0.85704, 0.87866, 0.91134" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0024288, -0.0059177, -0.011734, -0.023366, -0.046634, -0.069903", \
            "-0.0024827, -0.0059708, -0.011786, -0.023418, -0.046684, -0.069953", \
            "-0.002553, -0.006043, -0.011859, -0.023492, -0.046758, -0.070027", \
            "-0.0026889, -0.0061808, -0.011999, -0.023633, -0.046901, -0.07017", \
            "-0.0029773, -0.0064698, -0.012289, -0.023926, -0.047198, -0.070471", \
            "-0.003523, -0.0070137, -0.012832, -0.024469, -0.047747, -0.071027", \
            "-0.0045941, -0.008081, -0.013894, -0.025528, -0.04881, -0.072101" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0022442, -0.0057322, -0.011547, -0.02318, -0.046449, -0.069718", \
            "-0.0022955, -0.0057838, -0.011599, -0.023231, -0.046499, -0.069767", \
            "-0.0023653, -0.0058557, -0.011672, -0.023305, -0.046572, -0.069841", \
            "-0.0025014, -0.0059935, -0.011812, -0.023447, -0.046715, -0.069984", \
            "-0.0027899, -0.0062826, -0.012103, -0.02374, -0.047013, -0.070285", \
            "-0.0033358, -0.0068266, -0.012645, -0.024282, -0.047561, -0.070841", \
            "-0.0044073, -0.0078943, -0.013708, -0.025341, -0.048624, -0.071915" \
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
            "0.021722, 0.030712, 0.045951, 0.076535, 0.13784, 0.19918", \
            "0.0239, 0.032037, 0.046217, 0.075946, 0.13669, 0.19784", \
            "0.024392, 0.034519, 0.049741, 0.077463, 0.13668, 0.19724", \
            "0.024261, 0.035637, 0.053078, 0.083949, 0.13992, 0.19843", \
            "0.022147, 0.034313, 0.05394, 0.090196, 0.15342, 0.21012", \
            "0.017354, 0.029732, 0.050203, 0.090109, 0.16389, 0.23032", \
            "0.0077603, 0.020181, 0.040849, 0.081956, 0.16236, 0.23895" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033946, 0.052192, 0.08277, 0.14398, 0.26642, 0.38888", \
            "0.044247, 0.058344, 0.085513, 0.1442, 0.26646, 0.38889", \
            "0.066179, 0.07517, 0.096909, 0.14995, 0.26704, 0.3889", \
            "0.11529, 0.12066, 0.13254, 0.17298, 0.27793, 0.39318", \
            "0.22403, 0.22684, 0.23415, 0.25551, 0.32993, 0.4283", \
            "0.43694, 0.43824, 0.44184, 0.45442, 0.49524, 0.55646", \
            "0.86498, 0.8656, 0.86725, 0.87311, 0.89593, 0.93097" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.020117, 0.028851, 0.044108, 0.07483, 0.13585, 0.19671", \
            "0.023554, 0.030374, 0.043876, 0.073993, 0.13493, 0.19575", \
            "0.026621, 0.035681, 0.048793, 0.075289, 0.13524, 0.19575", \
            "0.029027, 0.04006, 0.056606, 0.085199, 0.13917, 0.19809", \
            "0.031973, 0.044017, 0.063322, 0.098595, 0.15926, 0.2128", \
            "0.036995, 0.04928, 0.069569, 0.10897, 0.18137, 0.24617", \
            "0.046724, 0.059066, 0.079589, 0.12035, 0.19984, 0.27533" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.03144, 0.051105, 0.082701, 0.14428, 0.26593, 0.38715", \
            "0.032855, 0.050045, 0.080443, 0.1424, 0.26559, 0.38709", \
            "0.051354, 0.061004, 0.086636, 0.14358, 0.26388, 0.38669", \
            "0.099756, 0.10464, 0.11656, 0.16168, 0.2702, 0.38677", \
            "0.20887, 0.21144, 0.21824, 0.23788, 0.3169, 0.41702", \
            "0.42192, 0.42313, 0.42648, 0.43822, 0.47556, 0.53918", \
            "0.84909, 0.84966, 0.8512, 0.85674, 0.87815, 0.91072" \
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
            "0.021722, 0.030712, 0.045951, 0.076535, 0.13784, 0.19918", \
            "0.0239, 0.032037, 0.046217, 0.075946, 0.13669, 0.19784", \
            "0.024392, 0.034519, 0.049741, 0.077463, 0.13668, 0.19724", \
            "0.024261, 0.035637, 0.053078, 0.083949, 0.13992, 0.19843", \
            "0.022147, 0.034313, 0.05394, 0.090196, 0.15342, 0.21012", \
            "0.017354, 0.029732, 0.050203, 0.090109, 0.16389, 0.23032", \
            "0.0077603, 0.020181, 0.040849, 0.081956, 0.16236, 0.23895" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033946, 0.052192, 0.08277, 0.14398, 0.26642, 0.38888", \
            "0.044247, 0.058344, 0.085513, 0.1442, 0.26646, 0.38889", \
            "0.066179, 0.07517, 0.096909, 0.14995, 0.26704, 0.3889", \
            "0.11529, 0.12066, 0.13254, 0.17298, 0.27793, 0.39318", \
            "0.22403, 0.22684, 0.23415, 0.25551, 0.32993, 0.4283", \
            "0.43694, 0.43824, 0.44184, 0.45442, 0.49524, 0.55646", \
            "0.86498, 0.8656, 0.86725, 0.87311, 0.89593, 0.93097" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.020117, 0.028851, 0.044108, 0.07483, 0.13585, 0.19671", \
            "0.023554, 0.030374, 0.043876, 0.073993, 0.13493, 0.19575", \
            "0.026621, 0.035681, 0.048793, 0.075289, 0.13524, 0.19575", \
            "0.029027, 0.04006, 0.056606, 0.085199, 0.13917, 0.19809", \
            "0.031973, 0.044017, 0.063322, 0.098595, 0.15926, 0.2128", \
            "0.036995, 0.04928, 0.069569, 0.10897, 0.18137, 0.24617", \
            "0.046724, 0.059066, 0.079589, 0.12035, 0.19984, 0.27533" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.03144, 0.051105, 0.082701, 0.14428, 0.26593, 0.38715", \
            "0.032855, 0.050045, 0.080443, 0.1424, 0.26559, 0.38709", \
            "0.051354, 0.061004, 0.086636, 0.14358, 0.26388, 0.38669", \
            "0.099756, 0.10464, 0.11656, 0.16168, 0.2702, 0.38677", \
            "0.20887, 0.21144, 0.21824, 0.23788, 0.3169, 0.41702", \
            "0.42192, 0.42313, 0.42648, 0.43822, 0.47556, 0.53918", \
            "0.84909, 0.84966, 0.8512, 0.85674, 0.87815, 0.91072" \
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
    cell_leakage_power : 81985;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 82050;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 82253;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 81869;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 81769;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.011992;
      rise_capacitance : 0.011995;
      fall_capacitance : 0.01199;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.011491;
      rise_capacitance : 0.011496;
      fall_capacitance : 0.011487;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0073456;
      rise_capacitance : 0.0073457;
      fall_capacitance : 0.0073455;
      max_transition : 1;
    }
    pin (B_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0082058;
      rise_capacitance : 0.0082151;
      fall_capacitance : 0.0081965;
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
            "0.06227, 0.071426, 0.086825, 0.11778, 0.17982, 0.24186", \
            "0.059448, 0.068292, 0.083327, 0.11401, 0.17589, 0.23789", \
            "0.059731, 0.067769, 0.081967, 0.11173, 0.17298, 0.23475", \
            "0.062239, 0.071136, 0.08581, 0.11401, 0.17252, 0.23318", \
            "0.06681, 0.076718, 0.092721, 0.12331, 0.18169, 0.23871", \
            "0.070669, 0.0817, 0.099645, 0.13406, 0.19818, 0.25819", \
            "0.073431, 0.084988, 0.1041, 0.14164, 0.21364, 0.28164" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.10382, 0.1226, 0.15357, 0.21518, 0.3384, 0.46189", \
            "0.1048, 0.12275, 0.15375, 0.21556, 0.33893, 0.4624", \
            "0.11508, 0.13145, 0.15971, 0.21832, 0.33969, 0.46322", \
            "0.14514, 0.15762, 0.18111, 0.23345, 0.34744, 0.46673", \
            "0.22877, 0.2369, 0.25101, 0.28781, 0.38298, 0.49069", \
            "0.39688, 0.40203, 0.41189, 0.43601, 0.49826, 0.58049", \
            "0.7463, 0.74909, 0.75467, 0.76897, 0.80852, 0.86026" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.056407, 0.06519, 0.080215, 0.11098, 0.17326, 0.23566", \
            "0.05271, 0.060756, 0.074975, 0.10519, 0.16761, 0.23024", \
            "0.055105, 0.061328, 0.073148, 0.10078, 0.16223, 0.22492", \
            "0.063605, 0.070961, 0.082642, 0.10468, 0.15813, 0.21952", \
            "0.068982, 0.078479, 0.093486, 0.12132, 0.17244, 0.22176", \
            "0.069711, 0.080688, 0.098488, 0.13225, 0.1939, 0.25052", \
            "0.068167, 0.07961, 0.098569, 0.13588, 0.20732, 0.27433" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.09889, 0.11829, 0.15033, 0.21384, 0.34, 0.46555", \
            "0.08705, 0.10763, 0.14146, 0.20766, 0.33678, 0.46377", \
            "0.07936, 0.098308, 0.13134, 0.19771, 0.32989, 0.45982", \
            "0.095531, 0.10675, 0.1327, 0.19442, 0.32146, 0.44969", \
            "0.17648, 0.18307, 0.1952, 0.22664, 0.33583, 0.45475", \
            "0.3448, 0.34917, 0.35781, 0.37907, 0.43346, 0.52138", \
            "0.69651, 0.69878, 0.7035, 0.71619, 0.75262, 0.80048" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0020953, -0.0055892, -0.011413, -0.023059, -0.046354, -0.069651", \
            "-0.0021317, -0.0056235, -0.011444, -0.023089, -0.046382, -0.069678", \
            "-0.0021762, -0.0056681, -0.011489, -0.023133, -0.046425, -0.06972", \
            "-0.0022605, -0.005753, -0.011574, -0.023217, -0.046509, -0.069804", \
            "-0.0024353, -0.0059281, -0.011749, -0.023393, -0.046684, -0.069979", \
            "-0.0027601, -0.0062522, -0.012073, -0.023715, -0.047008, -0.070305", \
            "-0.0033903, -0.0068802, -0.012698, -0.024339, -0.047634, -0.070936" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0025355, -0.0060263, -0.011846, -0.023489, -0.046776, -0.070063", \
            "-0.0025633, -0.0060542, -0.011874, -0.023517, -0.046804, -0.070091", \
            "-0.0026049, -0.0060969, -0.011917, -0.02356, -0.046846, -0.070133", \
            "-0.0026891, -0.0061817, -0.012003, -0.023645, -0.04693, -0.070217", \
            "-0.0028661, -0.0063589, -0.01218, -0.023822, -0.047107, -0.070394", \
            "-0.0031934, -0.0066853, -0.012505, -0.024146, -0.047433, -0.070722", \
            "-0.0038273, -0.0073168, -0.013134, -0.024772, -0.04806, -0.071355" \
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
            "0.06227, 0.071426, 0.086825, 0.11778, 0.17982, 0.24186", \
            "0.059448, 0.068292, 0.083327, 0.11401, 0.17589, 0.23789", \
            "0.059731, 0.067769, 0.081967, 0.11173, 0.17298, 0.23475", \
            "0.062239, 0.071136, 0.08581, 0.11401, 0.17252, 0.23318", \
            "0.06681, 0.076718, 0.092721, 0.12331, 0.18169, 0.23871", \
            "0.070669, 0.0817, 0.099645, 0.13406, 0.19818, 0.25819", \
            "0.073431, 0.084988, 0.1041, 0.14164, 0.21364, 0.28164" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.10382, 0.1226, 0.15357, 0.21518, 0.3384, 0.46189", \
            "0.1048, 0.12275, 0.15375, 0.21556, 0.33893, 0.4624", \
            "0.11508, 0.13145, 0.15971, 0.21832, 0.33969, 0.46322", \
            "0.14514, 0.15762, 0.18111, 0.23345, 0.34744, 0.46673", \
            "0.22877, 0.2369, 0.25101, 0.28781, 0.38298, 0.49069", \
            "0.39688, 0.40203, 0.41189, 0.43601, 0.49826, 0.58049", \
            "0.7463, 0.74909, 0.75467, 0.76897, 0.80852, 0.86026" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.056407, 0.06519, 0.080215, 0.11098, 0.17326, 0.23566", \
            "0.05271, 0.060756, 0.074975, 0.10519, 0.16761, 0.23024", \
            "0.055105, 0.061328, 0.073148, 0.10078, 0.16223, 0.22492", \
            "0.063605, 0.070961, 0.082642, 0.10468, 0.15813, 0.21952", \
            "0.068982, 0.078479, 0.093486, 0.12132, 0.17244, 0.22176", \
            "0.069711, 0.080688, 0.098488, 0.13225, 0.1939, 0.25052", \
            "0.068167, 0.07961, 0.098569, 0.13588, 0.20732, 0.27433" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.09889, 0.11829, 0.15033, 0.21384, 0.34, 0.46555", \
            "0.08705, 0.10763, 0.14146, 0.20766, 0.33678, 0.46377", \
            "0.07936, 0.098308, 0.13134, 0.19771, 0.32989, 0.45982", \
            "0.095531, 0.10675, 0.1327, 0.19442, 0.32146, 0.44969", \
            "0.17648, 0.18307, 0.1952, 0.22664, 0.33583, 0.45475", \
            "0.3448, 0.34917, 0.35781, 0.37907, 0.43346, 0.52138", \
            "0.69651, 0.69878, 0.7035, 0.71619, 0.75262, 0.80048" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0020953, -0.0055892, -0.011413, -0.023059, -0.046354, -0.069651", \
            "-0.0021317, -0.0056235, -0.011444, -0.023089, -0.046382, -0.069678", \
            "-0.0021762, -0.0056681, -0.011489, -0.023133, -0.046425, -0.06972", \
            "-0.0022605, -0.005753, -0.011574, -0.023217, -0.046509, -0.069804", \
            "-0.0024353, -0.0059281, -0.011749, -0.023393, -0.046684, -0.069979", \
            "-0.0027601, -0.0062522, -0.012073, -0.023715, -0.047008, -0.070305", \
            "-0.0033903, -0.0068802, -0.012698, -0.024339, -0.047634, -0.070936" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0025355, -0.0060263, -0.011846, -0.023489, -0.046776, -0.070063", \
            "-0.0025633, -0.0060542, -0.011874, -0.023517, -0.046804, -0.070091", \
            "-0.0026049, -0.0060969, -0.011917, -0.02356, -0.046846, -0.070133", \
            "-0.0026891, -0.0061817, -0.012003, -0.023645, -0.04693, -0.070217", \
            "-0.0028661, -0.0063589, -0.01218, -0.023822, -0.047107, -0.070394", \
            "-0.0031934, -0.0066853, -0.012505, -0.024146, -0.047433, -0.070722", \
            "-0.0038273, -0.0073168, -0.013134, -0.024772, -0.04806, -0.071355" \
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
            "0.087406, 0.097252, 0.11343, 0.14524, 0.20798, 0.27025", \
            "0.086614, 0.096306, 0.11229, 0.14394, 0.20649, 0.26868", \
            "0.08775, 0.097168, 0.11284, 0.1441, 0.20628, 0.26825", \
            "0.091528, 0.10143, 0.11701, 0.14749, 0.20855, 0.26984", \
            "0.093907, 0.10507, 0.12298, 0.15676, 0.21937, 0.27888", \
            "0.092375, 0.10495, 0.12533, 0.16409, 0.23519, 0.30048", \
            "0.085794, 0.099023, 0.12086, 0.16357, 0.24474, 0.32051" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11959, 0.13717, 0.16658, 0.22588, 0.34596, 0.46736", \
            "0.12167, 0.13897, 0.16804, 0.22695, 0.34665, 0.46787", \
            "0.12989, 0.14569, 0.17289, 0.22992, 0.34834, 0.46901", \
            "0.15531, 0.16867, 0.19255, 0.24425, 0.35597, 0.47317", \
            "0.23258, 0.24119, 0.25762, 0.29733, 0.39274, 0.4993", \
            "0.40242, 0.40845, 0.4199, 0.44692, 0.51257, 0.59537", \
            "0.7652, 0.7684, 0.77479, 0.79113, 0.83501, 0.88954" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.085397, 0.094917, 0.11073, 0.14225, 0.20516, 0.26799", \
            "0.083445, 0.092985, 0.10886, 0.14051, 0.20361, 0.26651", \
            "0.083577, 0.092839, 0.10847, 0.14006, 0.20318, 0.2661", \
            "0.090143, 0.099072, 0.11332, 0.14289, 0.20491, 0.26744", \
            "0.098194, 0.10915, 0.12648, 0.15861, 0.21746, 0.27636", \
            "0.10417, 0.11669, 0.13694, 0.17519, 0.24459, 0.30782", \
            "0.11193, 0.12502, 0.14664, 0.18895, 0.26928, 0.34405" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11222, 0.13074, 0.16158, 0.22335, 0.34741, 0.47188", \
            "0.11033, 0.12921, 0.16046, 0.22281, 0.34732, 0.47189", \
            "0.10891, 0.12762, 0.15902, 0.22184, 0.34708, 0.47192", \
            "0.12136, 0.13805, 0.16666, 0.22558, 0.34718, 0.4715", \
            "0.19217, 0.20121, 0.21907, 0.26505, 0.37111, 0.48531", \
            "0.36596, 0.37171, 0.38274, 0.40883, 0.47665, 0.56689", \
            "0.73151, 0.73448, 0.74049, 0.75611, 0.79858, 0.85139" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0033897, -0.0068804, -0.012698, -0.024333, -0.047601, -0.070866", \
            "-0.0034396, -0.0069303, -0.012748, -0.024383, -0.04765, -0.070915", \
            "-0.0035058, -0.006996, -0.012813, -0.024446, -0.047712, -0.070976", \
            "-0.0036199, -0.0071095, -0.012925, -0.024557, -0.04782, -0.071082", \
            "-0.0038405, -0.0073298, -0.013145, -0.024775, -0.048035, -0.071298", \
            "-0.0042334, -0.0077214, -0.013535, -0.025163, -0.048424, -0.071688", \
            "-0.0049914, -0.0084763, -0.014286, -0.02591, -0.049171, -0.07244" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0011555, -0.0046507, -0.010479, -0.022139, -0.045464, -0.068792", \
            "-0.0011975, -0.0046929, -0.010521, -0.02218, -0.045504, -0.068832", \
            "-0.001255, -0.00475, -0.010577, -0.022235, -0.045558, -0.068885", \
            "-0.00136, -0.0048551, -0.010682, -0.022339, -0.04566, -0.068987", \
            "-0.0015704, -0.0050655, -0.010892, -0.022548, -0.045868, -0.069194", \
            "-0.0019601, -0.0054541, -0.011279, -0.022933, -0.046254, -0.069582", \
            "-0.0027101, -0.0062013, -0.012023, -0.023674, -0.046996, -0.070328" \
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
            "0.087406, 0.097252, 0.11343, 0.14524, 0.20798, 0.27025", \
            "0.086614, 0.096306, 0.11229, 0.14394, 0.20649, 0.26868", \
            "0.08775, 0.097168, 0.11284, 0.1441, 0.20628, 0.26825", \
            "0.091528, 0.10143, 0.11701, 0.14749, 0.20855, 0.26984", \
            "0.093907, 0.10507, 0.12298, 0.15676, 0.21937, 0.27888", \
            "0.092375, 0.10495, 0.12533, 0.16409, 0.23519, 0.30048", \
            "0.085794, 0.099023, 0.12086, 0.16357, 0.24474, 0.32051" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11959, 0.13717, 0.16658, 0.22588, 0.34596, 0.46736", \
            "0.12167, 0.13897, 0.16804, 0.22695, 0.34665, 0.46787", \
            "0.12989, 0.14569, 0.17289, 0.22992, 0.34834, 0.46901", \
            "0.15531, 0.16867, 0.19255, 0.24425, 0.35597, 0.47317", \
            "0.23258, 0.24119, 0.25762, 0.29733, 0.39274, 0.4993", \
            "0.40242, 0.40845, 0.4199, 0.44692, 0.51257, 0.59537", \
            "0.7652, 0.7684, 0.77479, 0.79113, 0.83501, 0.88954" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.085397, 0.094917, 0.11073, 0.14225, 0.20516, 0.26799", \
            "0.083445, 0.092985, 0.10886, 0.14051, 0.20361, 0.26651", \
            "0.083577, 0.092839, 0.10847, 0.14006, 0.20318, 0.2661", \
            "0.090143, 0.099072, 0.11332, 0.14289, 0.20491, 0.26744", \
            "0.098194, 0.10915, 0.12648, 0.15861, 0.21746, 0.27636", \
            "0.10417, 0.11669, 0.13694, 0.17519, 0.24459, 0.30782", \
            "0.11193, 0.12502, 0.14664, 0.18895, 0.26928, 0.34405" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11222, 0.13074, 0.16158, 0.22335, 0.34741, 0.47188", \
            "0.11033, 0.12921, 0.16046, 0.22281, 0.34732, 0.47189", \
            "0.10891, 0.12762, 0.15902, 0.22184, 0.34708, 0.47192", \
            "0.12136, 0.13805, 0.16666, 0.22558, 0.34718, 0.4715", \
            "0.19217, 0.20121, 0.21907, 0.26505, 0.37111, 0.48531", \
            "0.36596, 0.37171, 0.38274, 0.40883, 0.47665, 0.56689", \
            "0.73151, 0.73448, 0.74049, 0.75611, 0.79858, 0.85139" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0033897, -0.0068804, -0.012698, -0.024333, -0.047601, -0.070866", \
            "-0.0034396, -0.0069303, -0.012748, -0.024383, -0.04765, -0.070915", \
            "-0.0035058, -0.006996, -0.012813, -0.024446, -0.047712, -0.070976", \
            "-0.0036199, -0.0071095, -0.012925, -0.024557, -0.04782, -0.071082", \
            "-0.0038405, -0.0073298, -0.013145, -0.024775, -0.048035, -0.071298", \
            "-0.0042334, -0.0077214, -0.013535, -0.025163, -0.048424, -0.071688", \
            "-0.0049914, -0.0084763, -0.014286, -0.02591, -0.049171, -0.07244" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0011555, -0.0046507, -0.010479, -0.022139, -0.045464, -0.068792", \
            "-0.0011975, -0.0046929, -0.010521, -0.02218, -0.045504, -0.068832", \
            "-0.001255, -0.00475, -0.010577, -0.022235, -0.045558, -0.068885", \
            "-0.00136, -0.0048551, -0.010682, -0.022339, -0.04566, -0.068987", \
            "-0.0015704, -0.0050655, -0.010892, -0.022548, -0.045868, -0.069194", \
            "-0.0019601, -0.0054541, -0.011279, -0.022933, -0.046254, -0.069582", \
            "-0.0027101, -0.0062013, -0.012023, -0.023674, -0.046996, -0.070328" \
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
            "0.041758, 0.051477, 0.067435, 0.099128, 0.16222, 0.22518", \
            "0.039995, 0.048941, 0.064195, 0.095205, 0.15782, 0.22059", \
            "0.040392, 0.050323, 0.063783, 0.092981, 0.15427, 0.21654", \
            "0.040178, 0.050086, 0.065805, 0.095988, 0.15314, 0.21354", \
            "0.041153, 0.051694, 0.068662, 0.10057, 0.15977, 0.21737", \
            "0.03777, 0.049087, 0.067584, 0.10313, 0.1689, 0.22969", \
            "0.027631, 0.039241, 0.058501, 0.096514, 0.16974, 0.23885" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.065278, 0.084294, 0.1159, 0.1789, 0.30463, 0.43021", \
            "0.069509, 0.086425, 0.11563, 0.17863, 0.30451, 0.43016", \
            "0.085202, 0.09905, 0.12526, 0.18268, 0.30416, 0.43", \
            "0.12699, 0.13399, 0.15208, 0.2, 0.31273, 0.43317", \
            "0.21347, 0.21893, 0.23092, 0.26104, 0.34994, 0.45728", \
            "0.38258, 0.38629, 0.39392, 0.41437, 0.47326, 0.55011", \
            "0.73369, 0.73563, 0.73983, 0.75162, 0.78712, 0.83611" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.036106, 0.045471, 0.061404, 0.093673, 0.15742, 0.22019", \
            "0.03636, 0.043817, 0.057621, 0.088367, 0.15225, 0.2154", \
            "0.04263, 0.049346, 0.0595, 0.085426, 0.14764, 0.21107", \
            "0.048062, 0.056826, 0.070158, 0.09419, 0.14544, 0.20743", \
            "0.052913, 0.06355, 0.080264, 0.11062, 0.16442, 0.2145", \
            "0.058951, 0.070322, 0.088949, 0.12453, 0.18915, 0.24771", \
            "0.069752, 0.081294, 0.10048, 0.13845, 0.21166, 0.28039" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.06597, 0.088529, 0.12328, 0.18847, 0.31435, 0.43848", \
            "0.05095, 0.074019, 0.11196, 0.18134, 0.31103, 0.4369", \
            "0.050897, 0.067034, 0.10199, 0.17175, 0.30398, 0.43317", \
            "0.085755, 0.091909, 0.10918, 0.17077, 0.29815, 0.42442", \
            "0.17294, 0.17784, 0.18802, 0.21325, 0.31732, 0.43374", \
            "0.34759, 0.35038, 0.35675, 0.37479, 0.42517, 0.50709", \
            "0.70182, 0.70325, 0.70657, 0.71667, 0.74921, 0.79432" \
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
            "0.041758, 0.051477, 0.067435, 0.099128, 0.16222, 0.22518", \
            "0.039995, 0.048941, 0.064195, 0.095205, 0.15782, 0.22059", \
            "0.040392, 0.050323, 0.063783, 0.092981, 0.15427, 0.21654", \
            "0.040178, 0.050086, 0.065805, 0.095988, 0.15314, 0.21354", \
            "0.041153, 0.051694, 0.068662, 0.10057, 0.15977, 0.21737", \
            "0.03777, 0.049087, 0.067584, 0.10313, 0.1689, 0.22969", \
            "0.027631, 0.039241, 0.058501, 0.096514, 0.16974, 0.23885" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.065278, 0.084294, 0.1159, 0.1789, 0.30463, 0.43021", \
            "0.069509, 0.086425, 0.11563, 0.17863, 0.30451, 0.43016", \
            "0.085202, 0.09905, 0.12526, 0.18268, 0.30416, 0.43", \
            "0.12699, 0.13399, 0.15208, 0.2, 0.31273, 0.43317", \
            "0.21347, 0.21893, 0.23092, 0.26104, 0.34994, 0.45728", \
            "0.38258, 0.38629, 0.39392, 0.41437, 0.47326, 0.55011", \
            "0.73369, 0.73563, 0.73983, 0.75162, 0.78712, 0.83611" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.036106, 0.045471, 0.061404, 0.093673, 0.15742, 0.22019", \
            "0.03636, 0.043817, 0.057621, 0.088367, 0.15225, 0.2154", \
            "0.04263, 0.049346, 0.0595, 0.085426, 0.14764, 0.21107", \
            "0.048062, 0.056826, 0.070158, 0.09419, 0.14544, 0.20743", \
            "0.052913, 0.06355, 0.080264, 0.11062, 0.16442, 0.2145", \
            "0.058951, 0.070322, 0.088949, 0.12453, 0.18915, 0.24771", \
            "0.069752, 0.081294, 0.10048, 0.13845, 0.21166, 0.28039" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.06597, 0.088529, 0.12328, 0.18847, 0.31435, 0.43848", \
            "0.05095, 0.074019, 0.11196, 0.18134, 0.31103, 0.4369", \
            "0.050897, 0.067034, 0.10199, 0.17175, 0.30398, 0.43317", \
            "0.085755, 0.091909, 0.10918, 0.17077, 0.29815, 0.42442", \
            "0.17294, 0.17784, 0.18802, 0.21325, 0.31732, 0.43374", \
            "0.34759, 0.35038, 0.35675, 0.37479, 0.42517, 0.50709", \
            "0.70182, 0.70325, 0.70657, 0.71667, 0.74921, 0.79432" \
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
            "0.072429, 0.084039, 0.10241, 0.13722, 0.2037, 0.26851", \
            "0.071963, 0.08334, 0.10144, 0.136, 0.20228, 0.26698", \
            "0.073655, 0.084675, 0.10237, 0.13642, 0.20219, 0.26663", \
            "0.077783, 0.088931, 0.10669, 0.14006, 0.20458, 0.26826", \
            "0.082363, 0.094069, 0.11299, 0.14871, 0.21448, 0.27673", \
            "0.08272, 0.095469, 0.11624, 0.156, 0.22924, 0.29644", \
            "0.078887, 0.092119, 0.11399, 0.1569, 0.23886, 0.31565" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11472, 0.13199, 0.16153, 0.22163, 0.34312, 0.46553", \
            "0.11891, 0.13541, 0.16417, 0.22336, 0.34413, 0.46623", \
            "0.13002, 0.1447, 0.17121, 0.22778, 0.34657, 0.46786", \
            "0.16011, 0.17153, 0.1936, 0.24409, 0.35582, 0.47355", \
            "0.24212, 0.24935, 0.26397, 0.3014, 0.39538, 0.50188", \
            "0.41517, 0.42017, 0.43007, 0.45492, 0.51969, 0.60216", \
            "0.77962, 0.78237, 0.78802, 0.80301, 0.845, 0.89908" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.08449, 0.094439, 0.11042, 0.14145, 0.20283, 0.26431", \
            "0.082445, 0.09245, 0.10854, 0.13971, 0.20123, 0.26279", \
            "0.082418, 0.092138, 0.10797, 0.13907, 0.20067, 0.26227", \
            "0.088287, 0.097623, 0.11227, 0.14158, 0.20216, 0.26345", \
            "0.093348, 0.10482, 0.12279, 0.15565, 0.21479, 0.27257", \
            "0.094891, 0.10786, 0.1289, 0.16849, 0.23946, 0.3033", \
            "0.099031, 0.1123, 0.13427, 0.17747, 0.25957, 0.33568" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.099184, 0.11445, 0.14153, 0.19882, 0.3184, 0.44027", \
            "0.096454, 0.1123, 0.13997, 0.19797, 0.31809, 0.44011", \
            "0.092716, 0.10907, 0.13755, 0.19647, 0.3175, 0.43985", \
            "0.1006, 0.11526, 0.14169, 0.19806, 0.3169, 0.43919", \
            "0.16915, 0.17754, 0.19317, 0.23515, 0.33869, 0.45149", \
            "0.34079, 0.34574, 0.35585, 0.38103, 0.44496, 0.53213", \
            "0.70813, 0.71031, 0.71513, 0.72894, 0.76938, 0.82087" \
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
            "0.072429, 0.084039, 0.10241, 0.13722, 0.2037, 0.26851", \
            "0.071963, 0.08334, 0.10144, 0.136, 0.20228, 0.26698", \
            "0.073655, 0.084675, 0.10237, 0.13642, 0.20219, 0.26663", \
            "0.077783, 0.088931, 0.10669, 0.14006, 0.20458, 0.26826", \
            "0.082363, 0.094069, 0.11299, 0.14871, 0.21448, 0.27673", \
            "0.08272, 0.095469, 0.11624, 0.156, 0.22924, 0.29644", \
            "0.078887, 0.092119, 0.11399, 0.1569, 0.23886, 0.31565" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.11472, 0.13199, 0.16153, 0.22163, 0.34312, 0.46553", \
            "0.11891, 0.13541, 0.16417, 0.22336, 0.34413, 0.46623", \
            "0.13002, 0.1447, 0.17121, 0.22778, 0.34657, 0.46786", \
            "0.16011, 0.17153, 0.1936, 0.24409, 0.35582, 0.47355", \
            "0.24212, 0.24935, 0.26397, 0.3014, 0.39538, 0.50188", \
            "0.41517, 0.42017, 0.43007, 0.45492, 0.51969, 0.60216", \
            "0.77962, 0.78237, 0.78802, 0.80301, 0.845, 0.89908" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.08449, 0.094439, 0.11042, 0.14145, 0.20283, 0.26431", \
            "0.082445, 0.09245, 0.10854, 0.13971, 0.20123, 0.26279", \
            "0.082418, 0.092138, 0.10797, 0.13907, 0.20067, 0.26227", \
            "0.088287, 0.097623, 0.11227, 0.14158, 0.20216, 0.26345", \
            "0.093348, 0.10482, 0.12279, 0.15565, 0.21479, 0.27257", \
            "0.094891, 0.10786, 0.1289, 0.16849, 0.23946, 0.3033", \
            "0.099031, 0.1123, 0.13427, 0.17747, 0.25957, 0.33568" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.099184, 0.11445, 0.14153, 0.19882, 0.3184, 0.44027", \
            "0.096454, 0.1123, 0.13997, 0.19797, 0.31809, 0.44011", \
            "0.092716, 0.10907, 0.13755, 0.19647, 0.3175, 0.43985", \
            "0.1006, 0.11526, 0.14169, 0.19806, 0.3169, 0.43919", \
            "0.16915, 0.17754, 0.19317, 0.23515, 0.33869, 0.45149", \
            "0.34079, 0.34574, 0.35585, 0.38103, 0.44496, 0.53213", \
            "0.70813, 0.71031, 0.71513, 0.72894, 0.76938, 0.82087" \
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
