/* LARGER_FIRST and LARGER_SECOND hold the same two arcs in either order, and HV_INV_X1 gives the load. */
library (two) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  cell (HV_INV_X1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
  }
  cell (LARGER_FIRST) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "B";
        cell_rise (grid) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.30, 0.50", "0.60, 0.90");
        }
        cell_fall (grid) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.20, 0.40", "0.50, 0.70");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (grid) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.10, 0.20", "0.30, 0.40");
        }
        cell_fall (grid) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.15, 0.25", "0.35, 0.45");
        }
      }
    }
  }
  cell (LARGER_SECOND) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        cell_rise (grid) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.10, 0.20", "0.30, 0.40");
        }
        cell_fall (grid) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.15, 0.25", "0.35, 0.45");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (grid) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.30, 0.50", "0.60, 0.90");
        }
        cell_fall (grid) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.20, 0.40", "0.50, 0.70");
        }
      }
    }
  }
}
