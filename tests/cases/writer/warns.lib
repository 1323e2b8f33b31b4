library ("dicorel_case_warns") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template ("case_template") {
    variable_1 : "case_unknown_axis";
    index_1 ("1, 2");
  }
  cell ("case_warns_buf") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.001;
    }
    pin ("Z") {
      direction : "output";
      function : "A";
    }
  }
}
