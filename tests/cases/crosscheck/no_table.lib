library (crosscheck_no_table) {
  time_unit : "1ns";
  cell (HV_INV_X1) {
    leakage_power () {
      when : "!A";
      value : 0.4;
    }
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall (grid_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.024, 0.06", \
            "0.037, 0.12" \
          );
        }
      }
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (grid_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.025, 0.07", \
            "0.096, 0.14" \
          );
        }
      }
    }
  }
}
