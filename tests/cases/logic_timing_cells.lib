library (logic_timing_cells) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell ("sg13g2_buf_2") {
    area : 9.072;
    pin ("X") {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00245;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0024;
    }
  }
  cell ("sg13g2_nand2_1") {
    pin ("A") {
      direction : "input";
      capacitance : 0.00289;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00301;
    }
  }
}
