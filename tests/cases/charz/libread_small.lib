/* Liberty reader test input
   Each construct the reader takes appears once, with made-up numbers. */
library (libread_small) {
  define (sim_opt, timing, string);
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");   // a line comment after a statement
  default_max_transition : 1.5;
  input_threshold_pct_rise : 50;
  comment : "a string with ; and : and { in it";
  lu_table_template (del_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template ("mpw_3") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01, 0.5, 1.5");
  }
  voltage_map (VPWR, 1.8);
  cell ("small_inv") {
    area : 3.75;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    statetable ("A", "IQ") {
      table : "H : - : L, \
               L : - : H";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0023;
      timing () {
        related_pin : "A";
        timing_type : "min_pulse_width";
        /* a 1-D table whose index comes from its template */
        rise_constraint ("mpw_3") {
          values ("0.11, 0.22, 0.33");
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        /* rows are index_1 (slew), columns index_2 (load) */
        cell_rise ("del_2x3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013", \
                  "0.021, 0.022, 0.023");
        }
        cell_fall (del_2x3) {
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
