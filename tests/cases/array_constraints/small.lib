/* Array write constraints bench: a small Liberty of jl_array4x8's write pins, made for the tests */
library (small) {
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.0186, 0.6408");
  }
  lu_table_template (pulse_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.6408");
  }
  cell (jl_array4x8) {
    area : 1;
    pin (WPH) {
      direction : input;
      timing () {
        related_pin : "WPH";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) {
          values ("0.2, 0.5");
        }
      }
    }
    bus (WD) {
      bus_type : b8;
      direction : input;
      pin (WD[0]) { direction : input; }
      pin (WD[1]) { direction : input; }
      pin (WD[2]) { direction : input; }
      pin (WD[3]) { direction : input; }
      pin (WD[4]) { direction : input; }
      pin (WD[5]) { direction : input; }
      pin (WD[6]) { direction : input; }
      pin (WD[7]) { direction : input; }
      timing () {
        related_pin : "WPH";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.06, 0.1", "0.2, 0.3"); }
        fall_constraint (constraint_2x2) { values ("0.01, 0.1", "0.2, 0.3"); }
      }
      timing () {
        related_pin : "WPH";
        timing_type : hold_falling;
        fall_constraint (constraint_2x2) { values ("0.03, 0.1", "0.2, 0.3"); }
        rise_constraint (constraint_2x2) { values ("-0.04, 0.1", "0.2, 0.3"); }
      }
    }
    bus (WSEL) {
      bus_type : b4;
      direction : input;
      pin (WSEL[2]) {
        direction : input;
        timing () {
          related_pin : "WPH";
          timing_type : hold_falling;
          rise_constraint (constraint_2x2) { values ("-0.2, -0.3", "-0.4, -0.5"); }
        }
      }
    }
    /* extra */
  }
}
