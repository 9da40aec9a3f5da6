/* case_inv typical corner, written for the datasheet tests */
library (case_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0234, 0.3");
  }
  cell (case_inv_1) {
    area : 18.144;
    cell_leakage_power : 150;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    leakage_power () {
      value : 200;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0234, 0.3");
          values ("0.0412, 0.5", "0.3, 0.9");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0234, 0.3");
          values ("0.0604, 0.8", "0.4, 1.1");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0234, 0.3");
          values ("0.0286, 0.4", "0.2, 0.7");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0234, 0.3");
          values ("0.0351, 0.5", "0.3, 0.8");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00205;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.002;
    }
  }
}
