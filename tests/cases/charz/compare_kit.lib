/* Comparison test input
   The kit's dfxtp_1 as the report reads it, with made-up numbers on small grids. */
library (compare_kit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");
  lu_table_template (del_3_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (vio_2_2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    pin ("CLK") {
      direction : input;
    }
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.051, 0.165", "-0.018, 0.084");
        }
        fall_constraint ("vio_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.103, 0.319", "-0.011, 0.200");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("vio_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("-0.029, -0.132", "0.036, -0.060");
        }
        fall_constraint ("vio_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("-0.047, -0.251", "0.064, -0.141");
        }
      }
    }
    pin ("Q") {
      direction : output;
      max_capacitance : 0.162;
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_3_3") {
          index_1 ("0.01, 0.0531329, 0.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.200, 0.240, 0.500", "0.280, 0.316, 0.640", "0.600, 0.700, 1.000");
        }
        cell_fall ("del_3_3") {
          index_1 ("0.01, 0.0531329, 0.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.210, 0.250, 0.400", "0.290, 0.335, 0.560", "0.500, 0.600, 0.900");
        }
      }
    }
  }
}
