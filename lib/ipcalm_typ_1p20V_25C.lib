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
    area : 32.6592;
    cell_leakage_power : 1.085e+05;
    leakage_power () {
      when : "!A&A_N";
      value : 1.085e+05;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 1.085e+05;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0043136;
      rise_capacitance : 0.0043165;
      fall_capacitance : 0.0043107;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0043288;
      rise_capacitance : 0.0043319;
      fall_capacitance : 0.0043257;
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
            "0.018494, 0.026601, 0.04013, 0.067367, 0.12192, 0.17651", \
            "0.018615, 0.027, 0.03987, 0.066497, 0.12069, 0.17515", \
            "0.015995, 0.026232, 0.040982, 0.066986, 0.12011, 0.17418", \
            "0.0076312, 0.020086, 0.038225, 0.068802, 0.12132, 0.1739", \
            "-0.013815, 0.00011241, 0.022142, 0.06075, 0.12429, 0.17914", \
            "-0.05541, -0.041743, -0.018438, 0.026876, 0.10634, 0.17438", \
            "-0.13739, -0.12425, -0.10182, -0.055449, 0.036292, 0.12067" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.027832, 0.042104, 0.066374, 0.11491, 0.2121, 0.3093", \
            "0.037119, 0.047891, 0.068933, 0.11515, 0.21212, 0.3093", \
            "0.057194, 0.063494, 0.079437, 0.12048, 0.21282, 0.30931", \
            "0.10101, 0.10437, 0.11401, 0.14243, 0.22312, 0.31359", \
            "0.20431, 0.20238, 0.20501, 0.22132, 0.27341, 0.34736", \
            "0.41123, 0.40513, 0.39926, 0.40043, 0.42989, 0.47398", \
            "0.82986, 0.82192, 0.81025, 0.79493, 0.79232, 0.81361" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.021332, 0.031632, 0.049507, 0.084914, 0.15508, 0.2251", \
            "0.025228, 0.032978, 0.049208, 0.084186, 0.15417, 0.22411", \
            "0.032199, 0.04082, 0.053973, 0.085845, 0.15463, 0.22409", \
            "0.043477, 0.05346, 0.068935, 0.097275, 0.15952, 0.22692", \
            "0.065791, 0.076853, 0.09431, 0.12682, 0.18613, 0.24436", \
            "0.10717, 0.11895, 0.13788, 0.17366, 0.23999, 0.30188", \
            "0.18857, 0.20076, 0.22068, 0.25911, 0.33155, 0.39995" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.045359, 0.071531, 0.11384, 0.19698, 0.3616, 0.526", \
            "0.046304, 0.070841, 0.11184, 0.19537, 0.36139, 0.52586", \
            "0.06111, 0.080854, 0.11776, 0.19615, 0.35983, 0.52552", \
            "0.10868, 0.11793, 0.14558, 0.21307, 0.36482, 0.52485", \
            "0.21753, 0.22564, 0.23922, 0.28367, 0.40837, 0.55176", \
            "0.42619, 0.43444, 0.44821, 0.47571, 0.55462, 0.66613", \
            "0.84284, 0.85114, 0.86504, 0.89286, 0.94836, 1.0111" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0027025, -0.007006, -0.014184, -0.028541, -0.057256, -0.085969", \
            "-0.0027427, -0.0070503, -0.014229, -0.028587, -0.0573, -0.086013", \
            "-0.0027904, -0.0071009, -0.014284, -0.028646, -0.057362, -0.086075", \
            "-0.0028881, -0.0072013, -0.014389, -0.028758, -0.05748, -0.086196", \
            "-0.0030958, -0.007413, -0.014608, -0.028988, -0.057723, -0.086446", \
            "-0.0034965, -0.0078185, -0.01502, -0.02941, -0.058161, -0.0869", \
            "-0.0043099, -0.0086347, -0.015839, -0.030234, -0.059, -0.087757" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0030557, -0.0073593, -0.014537, -0.028894, -0.057609, -0.086321", \
            "-0.0030951, -0.007403, -0.014582, -0.02894, -0.057653, -0.086365", \
            "-0.0031432, -0.0074537, -0.014637, -0.028999, -0.057715, -0.086428", \
            "-0.003241, -0.0075541, -0.014742, -0.029111, -0.057833, -0.086549", \
            "-0.0034487, -0.0077658, -0.014961, -0.029341, -0.058075, -0.086799", \
            "-0.0038493, -0.0081712, -0.015373, -0.029763, -0.058514, -0.087252", \
            "-0.0046626, -0.0089875, -0.016192, -0.030586, -0.059353, -0.08811" \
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
            "0.018494, 0.026601, 0.04013, 0.067367, 0.12192, 0.17651", \
            "0.018615, 0.027, 0.03987, 0.066497, 0.12069, 0.17515", \
            "0.015995, 0.026232, 0.040982, 0.066986, 0.12011, 0.17418", \
            "0.0076312, 0.020086, 0.038225, 0.068802, 0.12132, 0.1739", \
            "-0.013815, 0.00011241, 0.022142, 0.06075, 0.12429, 0.17914", \
            "-0.05541, -0.041743, -0.018438, 0.026876, 0.10634, 0.17438", \
            "-0.13739, -0.12425, -0.10182, -0.055449, 0.036292, 0.12067" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.027832, 0.042104, 0.066374, 0.11491, 0.2121, 0.3093", \
            "0.037119, 0.047891, 0.068933, 0.11515, 0.21212, 0.3093", \
            "0.057194, 0.063494, 0.079437, 0.12048, 0.21282, 0.30931", \
            "0.10101, 0.10437, 0.11401, 0.14243, 0.22312, 0.31359", \
            "0.20431, 0.20238, 0.20501, 0.22132, 0.27341, 0.34736", \
            "0.41123, 0.40513, 0.39926, 0.40043, 0.42989, 0.47398", \
            "0.82986, 0.82192, 0.81025, 0.79493, 0.79232, 0.81361" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.021332, 0.031632, 0.049507, 0.084914, 0.15508, 0.2251", \
            "0.025228, 0.032978, 0.049208, 0.084186, 0.15417, 0.22411", \
            "0.032199, 0.04082, 0.053973, 0.085845, 0.15463, 0.22409", \
            "0.043477, 0.05346, 0.068935, 0.097275, 0.15952, 0.22692", \
            "0.065791, 0.076853, 0.09431, 0.12682, 0.18613, 0.24436", \
            "0.10717, 0.11895, 0.13788, 0.17366, 0.23999, 0.30188", \
            "0.18857, 0.20076, 0.22068, 0.25911, 0.33155, 0.39995" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.045359, 0.071531, 0.11384, 0.19698, 0.3616, 0.526", \
            "0.046304, 0.070841, 0.11184, 0.19537, 0.36139, 0.52586", \
            "0.06111, 0.080854, 0.11776, 0.19615, 0.35983, 0.52552", \
            "0.10868, 0.11793, 0.14558, 0.21307, 0.36482, 0.52485", \
            "0.21753, 0.22564, 0.23922, 0.28367, 0.40837, 0.55176", \
            "0.42619, 0.43444, 0.44821, 0.47571, 0.55462, 0.66613", \
            "0.84284, 0.85114, 0.86504, 0.89286, 0.94836, 1.0111" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0027025, -0.007006, -0.014184, -0.028541, -0.057256, -0.085969", \
            "-0.0027427, -0.0070503, -0.014229, -0.028587, -0.0573, -0.086013", \
            "-0.0027904, -0.0071009, -0.014284, -0.028646, -0.057362, -0.086075", \
            "-0.0028881, -0.0072013, -0.014389, -0.028758, -0.05748, -0.086196", \
            "-0.0030958, -0.007413, -0.014608, -0.028988, -0.057723, -0.086446", \
            "-0.0034965, -0.0078185, -0.01502, -0.02941, -0.058161, -0.0869", \
            "-0.0043099, -0.0086347, -0.015839, -0.030234, -0.059, -0.087757" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0030557, -0.0073593, -0.014537, -0.028894, -0.057609, -0.086321", \
            "-0.0030951, -0.007403, -0.014582, -0.02894, -0.057653, -0.086365", \
            "-0.0031432, -0.0074537, -0.014637, -0.028999, -0.057715, -0.086428", \
            "-0.003241, -0.0075541, -0.014742, -0.029111, -0.057833, -0.086549", \
            "-0.0034487, -0.0077658, -0.014961, -0.029341, -0.058075, -0.086799", \
            "-0.0038493, -0.0081712, -0.015373, -0.029763, -0.058514, -0.087252", \
            "-0.0046626, -0.0089875, -0.016192, -0.030586, -0.059353, -0.08811" \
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
            "0.017427, 0.025514, 0.039035, 0.06627, 0.12081, 0.17541", \
            "0.017319, 0.025964, 0.038784, 0.065397, 0.11958, 0.17403", \
            "0.014424, 0.024884, 0.039817, 0.06593, 0.119, 0.17307", \
            "0.0057703, 0.01843, 0.036808, 0.067627, 0.12027, 0.17281", \
            "-0.015787, -0.0018195, 0.020371, 0.059261, 0.12309, 0.17805", \
            "-0.057312, -0.043695, -0.020401, 0.025052, 0.10482, 0.17305", \
            "-0.13924, -0.12613, -0.10374, -0.057419, 0.034439, 0.11899" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.025938, 0.040181, 0.064351, 0.11292, 0.21014, 0.30734", \
            "0.035715, 0.046208, 0.067175, 0.11323, 0.21014, 0.30732", \
            "0.056416, 0.06247, 0.077887, 0.11869, 0.21089, 0.30734", \
            "0.10074, 0.10367, 0.11307, 0.14099, 0.22134, 0.3117", \
            "0.20471, 0.20235, 0.20453, 0.22046, 0.27205, 0.34574", \
            "0.41204, 0.4057, 0.39942, 0.40004, 0.42905, 0.47299", \
            "0.8308, 0.82281, 0.81095, 0.79522, 0.79199, 0.81296" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.019905, 0.030173, 0.048042, 0.083433, 0.15363, 0.22365", \
            "0.02416, 0.031643, 0.047702, 0.082721, 0.15272, 0.22267", \
            "0.030826, 0.039581, 0.052816, 0.084412, 0.15319, 0.22266", \
            "0.041917, 0.051989, 0.067595, 0.096089, 0.15813, 0.22552", \
            "0.064124, 0.075231, 0.092759, 0.12541, 0.1849, 0.24305", \
            "0.10544, 0.11725, 0.13622, 0.17208, 0.23855, 0.30055", \
            "0.18681, 0.19902, 0.21896, 0.25744, 0.32995, 0.39842" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.041648, 0.06804, 0.11044, 0.19359, 0.3582, 0.5226", \
            "0.042924, 0.067518, 0.10845, 0.19189, 0.35798, 0.52246", \
            "0.058905, 0.07789, 0.11463, 0.19286, 0.3564, 0.52211", \
            "0.10775, 0.11631, 0.14302, 0.21011, 0.36157, 0.52149", \
            "0.21663, 0.22469, 0.2382, 0.28147, 0.40552, 0.54867", \
            "0.42526, 0.43353, 0.44727, 0.47467, 0.55255, 0.66359", \
            "0.8419, 0.8502, 0.86411, 0.89192, 0.9473, 1.0096" \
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
            "0.017427, 0.025514, 0.039035, 0.06627, 0.12081, 0.17541", \
            "0.017319, 0.025964, 0.038784, 0.065397, 0.11958, 0.17403", \
            "0.014424, 0.024884, 0.039817, 0.06593, 0.119, 0.17307", \
            "0.0057703, 0.01843, 0.036808, 0.067627, 0.12027, 0.17281", \
            "-0.015787, -0.0018195, 0.020371, 0.059261, 0.12309, 0.17805", \
            "-0.057312, -0.043695, -0.020401, 0.025052, 0.10482, 0.17305", \
            "-0.13924, -0.12613, -0.10374, -0.057419, 0.034439, 0.11899" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.025938, 0.040181, 0.064351, 0.11292, 0.21014, 0.30734", \
            "0.035715, 0.046208, 0.067175, 0.11323, 0.21014, 0.30732", \
            "0.056416, 0.06247, 0.077887, 0.11869, 0.21089, 0.30734", \
            "0.10074, 0.10367, 0.11307, 0.14099, 0.22134, 0.3117", \
            "0.20471, 0.20235, 0.20453, 0.22046, 0.27205, 0.34574", \
            "0.41204, 0.4057, 0.39942, 0.40004, 0.42905, 0.47299", \
            "0.8308, 0.82281, 0.81095, 0.79522, 0.79199, 0.81296" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.019905, 0.030173, 0.048042, 0.083433, 0.15363, 0.22365", \
            "0.02416, 0.031643, 0.047702, 0.082721, 0.15272, 0.22267", \
            "0.030826, 0.039581, 0.052816, 0.084412, 0.15319, 0.22266", \
            "0.041917, 0.051989, 0.067595, 0.096089, 0.15813, 0.22552", \
            "0.064124, 0.075231, 0.092759, 0.12541, 0.1849, 0.24305", \
            "0.10544, 0.11725, 0.13622, 0.17208, 0.23855, 0.30055", \
            "0.18681, 0.19902, 0.21896, 0.25744, 0.32995, 0.39842" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.041648, 0.06804, 0.11044, 0.19359, 0.3582, 0.5226", \
            "0.042924, 0.067518, 0.10845, 0.19189, 0.35798, 0.52246", \
            "0.058905, 0.07789, 0.11463, 0.19286, 0.3564, 0.52211", \
            "0.10775, 0.11631, 0.14302, 0.21011, 0.36157, 0.52149", \
            "0.21663, 0.22469, 0.2382, 0.28147, 0.40552, 0.54867", \
            "0.42526, 0.43353, 0.44727, 0.47467, 0.55255, 0.66359", \
            "0.8419, 0.8502, 0.86411, 0.89192, 0.9473, 1.0096" \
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
