/*======================================================================
  two_cells.lib    Two test cells in the form of the kit's Liberty
======================================================================*/

library (scaddle_test_typ_1p20V_25C) {
  comment : "Scaddle test cells";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (scaddle_test_xor2) {
    area : 14.5152;
    cell_footprint : "xor2";
    leakage_power () {
      value : 194.557;
      when : "!A&!B&!X";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0718354, 0.20564131, 0.2920354", \
            "0.1221354, 0.2322354, 0.3423354", \
            "0.1724354, 0.2825354, 0.3926354" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0359177, 0.2360177, 0.4361177", \
            "0.0862177, 0.2863177, 0.4864177", \
            "0.1365177, 0.3366177, 0.5367177" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0848354, 0.1549354, 0.2250354", \
            "0.1351354, 0.2052354, 0.2753354", \
            "0.1854354, 0.2555354, 0.3256354" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0239451, 0.1740451, 0.3241451", \
            "0.0742451, 0.2243451, 0.3744451", \
            "0.1245451, 0.2746451, 0.4247451" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0801, 0.1902, 0.3003", \
            "0.1304, 0.2405, 0.3506", \
            "0.1807, 0.2908, 0.4009" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04005, 0.24015, 0.44025", \
            "0.09035, 0.29045, 0.49055", \
            "0.14065, 0.34075, 0.54085" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0931, 0.1632, 0.2333", \
            "0.1434, 0.2135, 0.2836", \
            "0.1937, 0.2638, 0.3339" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0267, 0.1768, 0.3269", \
            "0.077, 0.2271, 0.3772", \
            "0.1273, 0.2774, 0.4275" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0652, 0.1753, 0.2854", \
            "0.1155, 0.2256, 0.3357", \
            "0.1658, 0.2759, 0.386" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0326, 0.2327, 0.4328", \
            "0.0829, 0.283, 0.4831", \
            "0.1332, 0.3333, 0.5334" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0782, 0.1483, 0.2184", \
            "0.1285, 0.1986, 0.2687", \
            "0.1788, 0.2489, 0.319" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0217333, 0.1718333, 0.3219333", \
            "0.0720333, 0.2221333, 0.3722333", \
            "0.1223333, 0.2724333, 0.4225333" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0733, 0.1834, 0.2935", \
            "0.1236, 0.2337, 0.3438", \
            "0.1739, 0.284, 0.3941" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.03665, 0.23675, 0.43685", \
            "0.08695, 0.28705, 0.48715", \
            "0.13725, 0.33735, 0.53745" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0863, 0.1564, 0.2265", \
            "0.1366, 0.2067, 0.2768", \
            "0.1869, 0.257, 0.3271" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0244333, 0.1745333, 0.3246333", \
            "0.0747333, 0.2248333, 0.3749333", \
            "0.1250333, 0.2751333, 0.4252333" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0857, 0.1958, 0.3059", \
            "0.136, 0.2461, 0.3562", \
            "0.1863, 0.2964, 0.4065" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04285, 0.24295, 0.44305", \
            "0.09315, 0.29325, 0.49335", \
            "0.14345, 0.34355, 0.54365" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0987, 0.1688, 0.2389", \
            "0.149, 0.2191, 0.2892", \
            "0.1993, 0.2694, 0.3395" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0285667, 0.1786667, 0.3287667", \
            "0.0788667, 0.2289667, 0.3790667", \
            "0.1291667, 0.2792667, 0.4293667" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0691, 0.1792, 0.2893", \
            "0.1194, 0.2295, 0.3396", \
            "0.1697, 0.2798, 0.3899" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.03455, 0.23465, 0.43475", \
            "0.08485, 0.28495, 0.48505", \
            "0.13515, 0.33525, 0.53535" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0821, 0.1522, 0.2223", \
            "0.1324, 0.2025, 0.2726", \
            "0.1827, 0.2528, 0.3229" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0230333, 0.1731333, 0.3232333", \
            "0.0733333, 0.2234333, 0.3735333", \
            "0.1236333, 0.2737333, 0.4238333" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00574527;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00513561;
    }
  }
  cell (scaddle_test_maj3) {
    area : 16.3296;
    pin (X) {
      direction : "output";
      function : "((A*B)+(A*C)+(B*C))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0911, 0.2012, 0.3113", \
            "0.1414, 0.2515, 0.3616", \
            "0.1917, 0.3018, 0.4119" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04555, 0.24565, 0.44575", \
            "0.09585, 0.29595, 0.49605", \
            "0.14615, 0.34625, 0.54635" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1041, 0.1742, 0.2443", \
            "0.1544, 0.2245, 0.2946", \
            "0.2047, 0.2748, 0.3449" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0303667, 0.1804667, 0.3305667", \
            "0.0806667, 0.2307667, 0.3808667", \
            "0.1309667, 0.2810667, 0.4311667" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0937, 0.2038, 0.3139", \
            "0.144, 0.2541, 0.3642", \
            "0.1943, 0.3044, 0.4145" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04685, 0.24695, 0.44705", \
            "0.09715, 0.29725, 0.49735", \
            "0.14745, 0.34755, 0.54765" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1067, 0.1768, 0.2469", \
            "0.157, 0.2271, 0.2972", \
            "0.2073, 0.2774, 0.3475" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0312333, 0.1813333, 0.3314333", \
            "0.0815333, 0.2316333, 0.3817333", \
            "0.1318333, 0.2819333, 0.4320333" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0969, 0.207, 0.3171", \
            "0.1472, 0.2573, 0.3674", \
            "0.1975, 0.3076, 0.4177" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04845, 0.24855, 0.44865", \
            "0.09875, 0.29885, 0.49895", \
            "0.14905, 0.34915, 0.54925" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1099, 0.18, 0.2501", \
            "0.1602, 0.2303, 0.3004", \
            "0.2105, 0.2806, 0.3507" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0323, 0.1824, 0.3325", \
            "0.0826, 0.2327, 0.3828", \
            "0.1329, 0.283, 0.4331" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0052;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0051;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0049;
    }
  }
}
