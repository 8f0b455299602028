library (x) {
  time_unit : "1ns";
}
