library ("dicorel_tt_100C_1v80") {
  capacitive_load_unit (1, "pf");
}
