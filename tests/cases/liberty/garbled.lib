library (garbled_check) {
  time_unit : "1ns";
  cell (broken) {
    area : 1;
    pin (A) {
      direction : input;
  }
