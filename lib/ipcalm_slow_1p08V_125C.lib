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
            "0.022091, 0.031065, 0.046258, 0.076821, 0.13811, 0.19944", \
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
            "0.036203, 0.054337, 0.084831, 0.14602, 0.26849, 0.39093", \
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
            "0.033653, 0.053192, 0.084678, 0.14628, 0.26795, 0.38916", \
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
            "-0.0024289, -0.0059177, -0.011734, -0.023366, -0.046634, -0.069903", \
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
            "-0.0022441, -0.0057322, -0.011547, -0.02318, -0.046449, -0.069718", \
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
            "0.022091, 0.031065, 0.046258, 0.076821, 0.13811, 0.19944", \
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
            "0.036203, 0.054337, 0.084831, 0.14602, 0.26849, 0.39093", \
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
            "0.033653, 0.053192, 0.084678, 0.14628, 0.26795, 0.38916", \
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
            "-0.0024289, -0.0059177, -0.011734, -0.023366, -0.046634, -0.069903", \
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
            "-0.0022441, -0.0057322, -0.011547, -0.02318, -0.046449, -0.069718", \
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
            "0.033945, 0.052192, 0.08277, 0.14398, 0.26642, 0.38888", \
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
            "0.020106, 0.028851, 0.044108, 0.07483, 0.13585, 0.19671", \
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
            "0.031434, 0.051105, 0.082701, 0.14428, 0.26593, 0.38715", \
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
            "0.033945, 0.052192, 0.08277, 0.14398, 0.26642, 0.38888", \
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
            "0.020106, 0.028851, 0.044108, 0.07483, 0.13585, 0.19671", \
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
            "0.031434, 0.051105, 0.082701, 0.14428, 0.26593, 0.38715", \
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
