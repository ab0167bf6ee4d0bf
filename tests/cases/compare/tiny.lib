/* Made-up library for the compare tests, in ps, fF and nW: four gates to map onto and TINY_XOR2 as a cell of ours. Every gate delay is 19 ps + 1 ps/fF of load, and TINY_XOR2 from B rising is 45 ps only at 100 ps and 10 fF. ABC refuses a library with no buffer or fewer than three gates, and reads 2x2 tables as no delay, so the tables are 3x3. */
library (tiny) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.5;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100, 1000");
    index_2 ("1, 10, 100");
  }
  cell (tiny_buf) {
    area : 2.5;
    cell_leakage_power : 1.25;
    pin (A) {
      direction : input;
      capacitance : 2;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        cell_fall (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        rise_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
        fall_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
      }
    }
  }
  cell (tiny_inv) {
    area : 2;
    cell_leakage_power : 1.5;
    pin (A) {
      direction : input;
      capacitance : 2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        cell_fall (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        rise_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
        fall_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
      }
    }
  }
  cell (tiny_nand2) {
    area : 3;
    cell_leakage_power : 2.25;
    pin (A) {
      direction : input;
      capacitance : 2;
    }
    pin (B) {
      direction : input;
      capacitance : 2;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        cell_fall (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        rise_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
        fall_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        cell_fall (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        rise_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
        fall_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
      }
    }
  }
  cell (tiny_nor2) {
    area : 3;
    cell_leakage_power : 2.75;
    pin (A) {
      direction : input;
      capacitance : 2;
    }
    pin (B) {
      direction : input;
      capacitance : 2;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        cell_fall (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        rise_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
        fall_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        cell_fall (delay_3x3) { values ("20, 29, 119", "20, 29, 119", "20, 29, 119"); }
        rise_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
        fall_transition (delay_3x3) { values ("30, 39, 129", "30, 39, 129", "30, 39, 129"); }
      }
    }
  }
  cell (TINY_XOR2) {
    area : 6;
    dont_use : true;
    cell_leakage_power : 4;
    pin (A) {
      direction : input;
      capacitance : 3;
    }
    pin (B) {
      direction : input;
      capacitance : 3;
    }
    pin (Y) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_3x3) { values ("40, 40, 40", "40, 40, 40", "40, 40, 40"); }
        cell_fall (delay_3x3) { values ("35, 35, 35", "35, 35, 35", "35, 35, 35"); }
        rise_transition (delay_3x3) { values ("50, 50, 50", "50, 50, 50", "50, 50, 50"); }
        fall_transition (delay_3x3) { values ("50, 50, 50", "50, 50, 50", "50, 50, 50"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_3x3) { values ("20, 29, 119", "36, 45, 135", "216, 225, 315"); }
        cell_fall (delay_3x3) { values ("30, 30, 30", "30, 30, 30", "30, 30, 30"); }
        rise_transition (delay_3x3) { values ("50, 50, 50", "50, 50, 50", "50, 50, 50"); }
        fall_transition (delay_3x3) { values ("50, 50, 50", "50, 50, 50", "50, 50, 50"); }
      }
    }
  }
}
