library ("dicorel_tt_100C_1v80") {
  capacitive_load_unit (1, "pf");
  cell ("nokit_pins") {
    pin ("A") {
      direction : "input";
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
    }
    pin ("B") {
      direction : "input";
      rise_capacitance : 0.005;
      fall_capacitance : 0.001;
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.004;
    }
    pin ("D") {
      direction : "input";
      rise_capacitance : "low";
      fall_capacitance : 0.001;
    }
  }
}
