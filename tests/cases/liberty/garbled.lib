library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (load_by_transition_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.1, 1");
  }
  lu_table_template (transition_by_load_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.1, 0.2");
  }
  cell (buffer) {
    pin (a) {
      direction : input;
    }
    pin (y) {
      direction : output;
      function : "a";
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type  combinational;
        cell_rise (load_by_transition_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "1.1, 1.2, 1.3", \
            "2.1, 2.2, 2.3" \
          );
        }
        cell_fall (transition_by_load_3x2) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.1, 0.2");
          values ( \
            "1.1, 2.1", \
            "1.2, 2.2", \
            "1.3, 2.3" \
          );
        }
      }
    }
  }
}
