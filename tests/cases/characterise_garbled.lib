library ("tiny") {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");
  lu_table_template ("del_3_3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("st_inv_1") {
    area : 3.75;
    pin ("A") {
      capacitance : 0.002;
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (del_3_3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013",
