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
    area : 32.6592;
    cell_leakage_power : 55907;
    leakage_power () {
      when : "!A&A_N";
      value : 55907;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 55907;
    }
    pin (A) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0039486;
      rise_capacitance : 0.003951;
      fall_capacitance : 0.0039463;
      max_transition : 1;
    }
    pin (A_N) {
      direction : input;
      input_voltage : cml_input;
      capacitance : 0.0039632;
      rise_capacitance : 0.0039656;
      fall_capacitance : 0.0039607;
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
            "0.02851, 0.040953, 0.061661, 0.10314, 0.18615, 0.26917", \
            "0.028037, 0.039754, 0.059952, 0.10104, 0.18383, 0.26676", \
            "0.026208, 0.039984, 0.060118, 0.10004, 0.18209, 0.26477", \
            "0.019027, 0.035776, 0.059766, 0.10134, 0.18072, 0.26243", \
            "-0.0025276, 0.017714, 0.047855, 0.098747, 0.18352, 0.26198", \
            "-0.047846, -0.026336, 0.0087461, 0.071975, 0.17686, 0.26608", \
            "-0.13781, -0.11717, -0.081604, -0.010199, 0.11964, 0.23227" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.041999, 0.063829, 0.10032, 0.17344, 0.31964, 0.46586", \
            "0.048031, 0.066864, 0.10102, 0.17347, 0.31964, 0.46585", \
            "0.064505, 0.078387, 0.10804, 0.17554, 0.31966, 0.46585", \
            "0.1051, 0.11369, 0.13297, 0.18937, 0.32364, 0.46637", \
            "0.20063, 0.20235, 0.21318, 0.24777, 0.35468, 0.48361", \
            "0.39733, 0.39124, 0.38985, 0.40679, 0.4726, 0.56677", \
            "0.80197, 0.79049, 0.77665, 0.76724, 0.79491, 0.85138" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033105, 0.049794, 0.07783, 0.13301, 0.24228, 0.3511", \
            "0.034, 0.048179, 0.075395, 0.13076, 0.24018, 0.34906", \
            "0.042358, 0.053539, 0.076331, 0.13029, 0.23922, 0.34791", \
            "0.055841, 0.069473, 0.090533, 0.13507, 0.24069, 0.34816", \
            "0.081166, 0.096729, 0.12106, 0.16618, 0.25523, 0.35688", \
            "0.12704, 0.14404, 0.17096, 0.22132, 0.31433, 0.40208", \
            "0.21636, 0.2343, 0.26332, 0.3185, 0.42099, 0.51722" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.07528, 0.1163, 0.18311, 0.31433, 0.57433, 0.83341", \
            "0.069903, 0.11122, 0.17897, 0.31283, 0.57415, 0.8333", \
            "0.076035, 0.11422, 0.17852, 0.30935, 0.57338, 0.83307", \
            "0.11162, 0.13841, 0.19452, 0.31535, 0.57021, 0.831", \
            "0.21763, 0.23065, 0.26429, 0.36248, 0.59147, 0.83714", \
            "0.42153, 0.43495, 0.45738, 0.51461, 0.69459, 0.90854", \
            "0.82743, 0.8411, 0.86397, 0.90981, 1.0163, 1.1723" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0021737, -0.005657, -0.011465, -0.023079, -0.04627, -0.06941", \
            "-0.0022087, -0.0056914, -0.011498, -0.023111, -0.046302, -0.069444", \
            "-0.0022481, -0.0057328, -0.01154, -0.023154, -0.046347, -0.069492", \
            "-0.0023232, -0.0058096, -0.011619, -0.023235, -0.046435, -0.069585", \
            "-0.0024766, -0.0059645, -0.011777, -0.023399, -0.046614, -0.069777", \
            "-0.0027584, -0.0062464, -0.012061, -0.023695, -0.046936, -0.070121", \
            "-0.0033063, -0.0067959, -0.012616, -0.024264, -0.047537, -0.070755" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0024581, -0.0059412, -0.011749, -0.023362, -0.04655, -0.069688", \
            "-0.0024925, -0.0059754, -0.011782, -0.023394, -0.046582, -0.069722", \
            "-0.0025319, -0.0060167, -0.011824, -0.023437, -0.046628, -0.06977", \
            "-0.0026071, -0.0060936, -0.011903, -0.023519, -0.046716, -0.069863", \
            "-0.0027607, -0.0062486, -0.012061, -0.023683, -0.046896, -0.070056", \
            "-0.0030427, -0.0065307, -0.012346, -0.023979, -0.047218, -0.070401", \
            "-0.0035907, -0.0070802, -0.0129, -0.024548, -0.047819, -0.071035" \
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
            "0.02851, 0.040953, 0.061661, 0.10314, 0.18615, 0.26917", \
            "0.028037, 0.039754, 0.059952, 0.10104, 0.18383, 0.26676", \
            "0.026208, 0.039984, 0.060118, 0.10004, 0.18209, 0.26477", \
            "0.019027, 0.035776, 0.059766, 0.10134, 0.18072, 0.26243", \
            "-0.0025276, 0.017714, 0.047855, 0.098747, 0.18352, 0.26198", \
            "-0.047846, -0.026336, 0.0087461, 0.071975, 0.17686, 0.26608", \
            "-0.13781, -0.11717, -0.081604, -0.010199, 0.11964, 0.23227" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.041999, 0.063829, 0.10032, 0.17344, 0.31964, 0.46586", \
            "0.048031, 0.066864, 0.10102, 0.17347, 0.31964, 0.46585", \
            "0.064505, 0.078387, 0.10804, 0.17554, 0.31966, 0.46585", \
            "0.1051, 0.11369, 0.13297, 0.18937, 0.32364, 0.46637", \
            "0.20063, 0.20235, 0.21318, 0.24777, 0.35468, 0.48361", \
            "0.39733, 0.39124, 0.38985, 0.40679, 0.4726, 0.56677", \
            "0.80197, 0.79049, 0.77665, 0.76724, 0.79491, 0.85138" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.033105, 0.049794, 0.07783, 0.13301, 0.24228, 0.3511", \
            "0.034, 0.048179, 0.075395, 0.13076, 0.24018, 0.34906", \
            "0.042358, 0.053539, 0.076331, 0.13029, 0.23922, 0.34791", \
            "0.055841, 0.069473, 0.090533, 0.13507, 0.24069, 0.34816", \
            "0.081166, 0.096729, 0.12106, 0.16618, 0.25523, 0.35688", \
            "0.12704, 0.14404, 0.17096, 0.22132, 0.31433, 0.40208", \
            "0.21636, 0.2343, 0.26332, 0.3185, 0.42099, 0.51722" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.07528, 0.1163, 0.18311, 0.31433, 0.57433, 0.83341", \
            "0.069903, 0.11122, 0.17897, 0.31283, 0.57415, 0.8333", \
            "0.076035, 0.11422, 0.17852, 0.30935, 0.57338, 0.83307", \
            "0.11162, 0.13841, 0.19452, 0.31535, 0.57021, 0.831", \
            "0.21763, 0.23065, 0.26429, 0.36248, 0.59147, 0.83714", \
            "0.42153, 0.43495, 0.45738, 0.51461, 0.69459, 0.90854", \
            "0.82743, 0.8411, 0.86397, 0.90981, 1.0163, 1.1723" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0021737, -0.005657, -0.011465, -0.023079, -0.04627, -0.06941", \
            "-0.0022087, -0.0056914, -0.011498, -0.023111, -0.046302, -0.069444", \
            "-0.0022481, -0.0057328, -0.01154, -0.023154, -0.046347, -0.069492", \
            "-0.0023232, -0.0058096, -0.011619, -0.023235, -0.046435, -0.069585", \
            "-0.0024766, -0.0059645, -0.011777, -0.023399, -0.046614, -0.069777", \
            "-0.0027584, -0.0062464, -0.012061, -0.023695, -0.046936, -0.070121", \
            "-0.0033063, -0.0067959, -0.012616, -0.024264, -0.047537, -0.070755" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "-0.0024581, -0.0059412, -0.011749, -0.023362, -0.04655, -0.069688", \
            "-0.0024925, -0.0059754, -0.011782, -0.023394, -0.046582, -0.069722", \
            "-0.0025319, -0.0060167, -0.011824, -0.023437, -0.046628, -0.06977", \
            "-0.0026071, -0.0060936, -0.011903, -0.023519, -0.046716, -0.069863", \
            "-0.0027607, -0.0062486, -0.012061, -0.023683, -0.046896, -0.070056", \
            "-0.0030427, -0.0065307, -0.012346, -0.023979, -0.047218, -0.070401", \
            "-0.0035907, -0.0070802, -0.0129, -0.024548, -0.047819, -0.071035" \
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
            "0.026853, 0.039215, 0.059935, 0.10144, 0.18446, 0.26749", \
            "0.026468, 0.038141, 0.058298, 0.099365, 0.18214, 0.26507", \
            "0.024105, 0.03817, 0.05849, 0.098363, 0.18041, 0.26308", \
            "0.016462, 0.033575, 0.057893, 0.099741, 0.17906, 0.26075", \
            "-0.0054975, 0.014982, 0.045484, 0.096799, 0.18187, 0.26035", \
            "-0.050851, -0.029364, 0.0058792, 0.069511, 0.17487, 0.26433", \
            "-0.1407, -0.12013, -0.08464, -0.013133, 0.11712, 0.23006" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.039055, 0.060877, 0.097391, 0.17048, 0.31668, 0.4629", \
            "0.04571, 0.064257, 0.098186, 0.17052, 0.31669, 0.4629", \
            "0.063059, 0.076257, 0.1055, 0.17273, 0.3167, 0.46289", \
            "0.10409, 0.11223, 0.13103, 0.18685, 0.32082, 0.46345", \
            "0.20069, 0.20169, 0.21197, 0.24609, 0.35221, 0.4809", \
            "0.39827, 0.39161, 0.38948, 0.40568, 0.47101, 0.56457", \
            "0.8034, 0.79166, 0.77731, 0.76705, 0.79387, 0.85" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.030846, 0.047442, 0.075472, 0.13073, 0.24004, 0.34889", \
            "0.032257, 0.045933, 0.073082, 0.12849, 0.23795, 0.34684", \
            "0.040551, 0.051937, 0.074123, 0.12801, 0.23699, 0.34569", \
            "0.053642, 0.067465, 0.088729, 0.13291, 0.23848, 0.34595", \
            "0.07873, 0.094392, 0.11889, 0.16425, 0.25315, 0.35473", \
            "0.12447, 0.14153, 0.16854, 0.21907, 0.31235, 0.40022", \
            "0.21371, 0.23169, 0.26077, 0.31604, 0.4187, 0.51509" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.069585, 0.11086, 0.17773, 0.30903, 0.56908, 0.82819", \
            "0.06416, 0.1057, 0.17346, 0.30745, 0.56888, 0.82808", \
            "0.070976, 0.109, 0.17325, 0.30399, 0.56809, 0.82785", \
            "0.1094, 0.13411, 0.18977, 0.3103, 0.56495, 0.8257", \
            "0.21618, 0.22902, 0.26078, 0.35812, 0.58658, 0.83207", \
            "0.42007, 0.43347, 0.45576, 0.51159, 0.69046, 0.90397", \
            "0.82591, 0.83961, 0.86247, 0.90819, 1.0135, 1.1687" \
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
            "0.026853, 0.039215, 0.059935, 0.10144, 0.18446, 0.26749", \
            "0.026468, 0.038141, 0.058298, 0.099365, 0.18214, 0.26507", \
            "0.024105, 0.03817, 0.05849, 0.098363, 0.18041, 0.26308", \
            "0.016462, 0.033575, 0.057893, 0.099741, 0.17906, 0.26075", \
            "-0.0054975, 0.014982, 0.045484, 0.096799, 0.18187, 0.26035", \
            "-0.050851, -0.029364, 0.0058792, 0.069511, 0.17487, 0.26433", \
            "-0.1407, -0.12013, -0.08464, -0.013133, 0.11712, 0.23006" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.039055, 0.060877, 0.097391, 0.17048, 0.31668, 0.4629", \
            "0.04571, 0.064257, 0.098186, 0.17052, 0.31669, 0.4629", \
            "0.063059, 0.076257, 0.1055, 0.17273, 0.3167, 0.46289", \
            "0.10409, 0.11223, 0.13103, 0.18685, 0.32082, 0.46345", \
            "0.20069, 0.20169, 0.21197, 0.24609, 0.35221, 0.4809", \
            "0.39827, 0.39161, 0.38948, 0.40568, 0.47101, 0.56457", \
            "0.8034, 0.79166, 0.77731, 0.76705, 0.79387, 0.85" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.030846, 0.047442, 0.075472, 0.13073, 0.24004, 0.34889", \
            "0.032257, 0.045933, 0.073082, 0.12849, 0.23795, 0.34684", \
            "0.040551, 0.051937, 0.074123, 0.12801, 0.23699, 0.34569", \
            "0.053642, 0.067465, 0.088729, 0.13291, 0.23848, 0.34595", \
            "0.07873, 0.094392, 0.11889, 0.16425, 0.25315, 0.35473", \
            "0.12447, 0.14153, 0.16854, 0.21907, 0.31235, 0.40022", \
            "0.21371, 0.23169, 0.26077, 0.31604, 0.4187, 0.51509" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.069585, 0.11086, 0.17773, 0.30903, 0.56908, 0.82819", \
            "0.06416, 0.1057, 0.17346, 0.30745, 0.56888, 0.82808", \
            "0.070976, 0.109, 0.17325, 0.30399, 0.56809, 0.82785", \
            "0.1094, 0.13411, 0.18977, 0.3103, 0.56495, 0.8257", \
            "0.21618, 0.22902, 0.26078, 0.35812, 0.58658, 0.83207", \
            "0.42007, 0.43347, 0.45576, 0.51159, 0.69046, 0.90397", \
            "0.82591, 0.83961, 0.86247, 0.90819, 1.0135, 1.1687" \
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
