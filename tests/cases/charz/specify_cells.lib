/* specify test library
   The tables are made up. Every entry differs, rise from fall and (i, j) from (j, i), so
   that a swapped rise and fall, a swapped index or a transposed table gives another value. */
library ("specify_cells_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("del_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  /* the same table with its indices the other way round */
  lu_table_template ("del_7x7_load_first") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("vio_3x3") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("mpw_3") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3");
  }
  cell ("sky130_rk_sc_hd__rdfxtp_1") {
    area : 30.0288;
    pg_pin ("KAPWR") { pg_type : "primary_power"; voltage_name : "KAPWR"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
    statetable ("CLK D SAVE RESTORE", "IQ") {
      table : "R 0 L L : - : 0, \
               R 1 L L : - : 1, \
               ~R - - - : - : N";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("mpw_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.17037, 0.21037, 0.52037");
        }
        fall_constraint ("mpw_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.21537, 0.26037, 0.61037");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.10037, 0.12037, 0.14037", \
                  "0.15037, 0.17037, 0.19037", \
                  "0.20037, 0.22037, 0.24037");
        }
        fall_constraint ("vio_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.08037, 0.09037, 0.10037", \
                  "0.11037, 0.12037, 0.13037", \
                  "0.14037, 0.15037, 0.16037");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("vio_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.03963, -0.06963, -0.09963", \
                  "-0.02963, -0.05963, -0.08963", \
                  "-0.01963, -0.04963, -0.07963");
        }
        fall_constraint ("vio_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.01963, -0.03963, -0.05963", \
                  "-0.00463, -0.02463, -0.04463", \
                  "0.01037, -0.00963, -0.02963");
        }
      }
    }
    pin ("SAVE") { direction : "input"; capacitance : 0.0016; }
    pin ("RESTORE") { direction : "input"; capacitance : 0.0016; }
    pin ("Q") {
      direction : "output";
      state_function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.30037, 0.30737, 0.31437, 0.32137, 0.32837, 0.33537, 0.34237", \
                  "0.34037, 0.34737, 0.35437, 0.36137, 0.36837, 0.37537, 0.38237", \
                  "0.38037, 0.38737, 0.39437, 0.40137, 0.40837, 0.41537, 0.42237", \
                  "0.42037, 0.42737, 0.43437, 0.44137, 0.44837, 0.45537, 0.46237", \
                  "0.46037, 0.46737, 0.47437, 0.48137, 0.48837, 0.49537, 0.50237", \
                  "0.50037, 0.50737, 0.51437, 0.52137, 0.52837, 0.53537, 0.54237", \
                  "0.54037, 0.54737, 0.55437, 0.56137, 0.56837, 0.57537, 0.58237");
        }
        cell_fall ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.28037, 0.28537, 0.29037, 0.29537, 0.30037, 0.30537, 0.31037", \
                  "0.31037, 0.31537, 0.32037, 0.32537, 0.33037, 0.33537, 0.34037", \
                  "0.34037, 0.34537, 0.35037, 0.35537, 0.36037, 0.36537, 0.37037", \
                  "0.37037, 0.37537, 0.38037, 0.38537, 0.39037, 0.39537, 0.40037", \
                  "0.40037, 0.40537, 0.41037, 0.41537, 0.42037, 0.42537, 0.43037", \
                  "0.43037, 0.43537, 0.44037, 0.44537, 0.45037, 0.45537, 0.46037", \
                  "0.46037, 0.46537, 0.47037, 0.47537, 0.48037, 0.48537, 0.49037");
        }
      }
      timing () {
        related_pin : "RESTORE";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.21037, 0.21637, 0.22237, 0.22837, 0.23437, 0.24037, 0.24637", \
                  "0.24537, 0.25137, 0.25737, 0.26337, 0.26937, 0.27537, 0.28137", \
                  "0.28037, 0.28637, 0.29237, 0.29837, 0.30437, 0.31037, 0.31637", \
                  "0.31537, 0.32137, 0.32737, 0.33337, 0.33937, 0.34537, 0.35137", \
                  "0.35037, 0.35637, 0.36237, 0.36837, 0.37437, 0.38037, 0.38637", \
                  "0.38537, 0.39137, 0.39737, 0.40337, 0.40937, 0.41537, 0.42137", \
                  "0.42037, 0.42637, 0.43237, 0.43837, 0.44437, 0.45037, 0.45637");
        }
        cell_fall ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.24037, 0.24837, 0.25637, 0.26437, 0.27237, 0.28037, 0.28837", \
                  "0.26537, 0.27337, 0.28137, 0.28937, 0.29737, 0.30537, 0.31337", \
                  "0.29037, 0.29837, 0.30637, 0.31437, 0.32237, 0.33037, 0.33837", \
                  "0.31537, 0.32337, 0.33137, 0.33937, 0.34737, 0.35537, 0.36337", \
                  "0.34037, 0.34837, 0.35637, 0.36437, 0.37237, 0.38037, 0.38837", \
                  "0.36537, 0.37337, 0.38137, 0.38937, 0.39737, 0.40537, 0.41337", \
                  "0.39037, 0.39837, 0.40637, 0.41437, 0.42237, 0.43037, 0.43837");
        }
      }
    }
  }
  cell ("sky130_rk_sc_hd__hdrsw_1") {
    area : 10.0;
    pin ("SLEEP") { direction : "input"; capacitance : 0.0021; }
    pin ("SLEEPOUT") {
      direction : "output";
      function : "SLEEP";
      timing () {
        related_pin : "SLEEP";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        cell_rise ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.12037, 0.12937, 0.13837, 0.14737, 0.15637, 0.16537, 0.17437", \
                  "0.14037, 0.14937, 0.15837, 0.16737, 0.17637, 0.18537, 0.19437", \
                  "0.16037, 0.16937, 0.17837, 0.18737, 0.19637, 0.20537, 0.21437", \
                  "0.18037, 0.18937, 0.19837, 0.20737, 0.21637, 0.22537, 0.23437", \
                  "0.20037, 0.20937, 0.21837, 0.22737, 0.23637, 0.24537, 0.25437", \
                  "0.22037, 0.22937, 0.23837, 0.24737, 0.25637, 0.26537, 0.27437", \
                  "0.24037, 0.24937, 0.25837, 0.26737, 0.27637, 0.28537, 0.29437");
        }
        cell_fall ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.95037, 0.96137, 0.97237, 0.98337, 0.99437, 1.00537, 1.01637", \
                  "0.98037, 0.99137, 1.00237, 1.01337, 1.02437, 1.03537, 1.04637", \
                  "1.01037, 1.02137, 1.03237, 1.04337, 1.05437, 1.06537, 1.07637", \
                  "1.04037, 1.05137, 1.06237, 1.07337, 1.08437, 1.09537, 1.10637", \
                  "1.07037, 1.08137, 1.09237, 1.10337, 1.11437, 1.12537, 1.13637", \
                  "1.10037, 1.11137, 1.12237, 1.13337, 1.14437, 1.15537, 1.16637", \
                  "1.13037, 1.14137, 1.15237, 1.16337, 1.17437, 1.18537, 1.19637");
        }
      }
    }
  }
  // a well tap: area and supply pins only
  cell ("sky130_rk_sc_hd__aotap_1") {
    area : 1.2512;
    pg_pin ("KAPWR") { pg_type : "primary_power"; voltage_name : "KAPWR"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
  }
  /* X = (A & !B) ^ C; C's tables are written load first */
  cell ("specify_gate") {
    area : 8.0;
    pin ("A") { direction : "input"; capacitance : 0.0015; }
    pin ("B") { direction : "input"; capacitance : 0.0015; }
    pin ("C") { direction : "input"; capacitance : 0.0015; }
    pin ("X") {
      direction : "output";
      function : "(A & !B) ^ C";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.11037, 0.11437, 0.11837, 0.12237, 0.12637, 0.13037, 0.13437", \
                  "0.13037, 0.13437, 0.13837, 0.14237, 0.14637, 0.15037, 0.15437", \
                  "0.15037, 0.15437, 0.15837, 0.16237, 0.16637, 0.17037, 0.17437", \
                  "0.17037, 0.17437, 0.17837, 0.18237, 0.18637, 0.19037, 0.19437", \
                  "0.19037, 0.19437, 0.19837, 0.20237, 0.20637, 0.21037, 0.21437", \
                  "0.21037, 0.21437, 0.21837, 0.22237, 0.22637, 0.23037, 0.23437", \
                  "0.23037, 0.23437, 0.23837, 0.24237, 0.24637, 0.25037, 0.25437");
        }
        cell_fall ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.13037, 0.13637, 0.14237, 0.14837, 0.15437, 0.16037, 0.16637", \
                  "0.14537, 0.15137, 0.15737, 0.16337, 0.16937, 0.17537, 0.18137", \
                  "0.16037, 0.16637, 0.17237, 0.17837, 0.18437, 0.19037, 0.19637", \
                  "0.17537, 0.18137, 0.18737, 0.19337, 0.19937, 0.20537, 0.21137", \
                  "0.19037, 0.19637, 0.20237, 0.20837, 0.21437, 0.22037, 0.22637", \
                  "0.20537, 0.21137, 0.21737, 0.22337, 0.22937, 0.23537, 0.24137", \
                  "0.22037, 0.22637, 0.23237, 0.23837, 0.24437, 0.25037, 0.25637");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.15037, 0.15337, 0.15637, 0.15937, 0.16237, 0.16537, 0.16837", \
                  "0.17537, 0.17837, 0.18137, 0.18437, 0.18737, 0.19037, 0.19337", \
                  "0.20037, 0.20337, 0.20637, 0.20937, 0.21237, 0.21537, 0.21837", \
                  "0.22537, 0.22837, 0.23137, 0.23437, 0.23737, 0.24037, 0.24337", \
                  "0.25037, 0.25337, 0.25637, 0.25937, 0.26237, 0.26537, 0.26837", \
                  "0.27537, 0.27837, 0.28137, 0.28437, 0.28737, 0.29037, 0.29337", \
                  "0.30037, 0.30337, 0.30637, 0.30937, 0.31237, 0.31537, 0.31837");
        }
        cell_fall ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.09037, 0.09537, 0.10037, 0.10537, 0.11037, 0.11537, 0.12037", \
                  "0.10237, 0.10737, 0.11237, 0.11737, 0.12237, 0.12737, 0.13237", \
                  "0.11437, 0.11937, 0.12437, 0.12937, 0.13437, 0.13937, 0.14437", \
                  "0.12637, 0.13137, 0.13637, 0.14137, 0.14637, 0.15137, 0.15637", \
                  "0.13837, 0.14337, 0.14837, 0.15337, 0.15837, 0.16337, 0.16837", \
                  "0.15037, 0.15537, 0.16037, 0.16537, 0.17037, 0.17537, 0.18037", \
                  "0.16237, 0.16737, 0.17237, 0.17737, 0.18237, 0.18737, 0.19237");
        }
      }
      timing () {
        related_pin : "C";
        timing_type : "combinational";
        timing_sense : "non_unate";
        cell_rise ("del_7x7_load_first") {
          index_1 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.17037, 0.20037, 0.23037, 0.26037, 0.29037, 0.32037, 0.35037", \
                  "0.17637, 0.20637, 0.23637, 0.26637, 0.29637, 0.32637, 0.35637", \
                  "0.18237, 0.21237, 0.24237, 0.27237, 0.30237, 0.33237, 0.36237", \
                  "0.18837, 0.21837, 0.24837, 0.27837, 0.30837, 0.33837, 0.36837", \
                  "0.19437, 0.22437, 0.25437, 0.28437, 0.31437, 0.34437, 0.37437", \
                  "0.20037, 0.23037, 0.26037, 0.29037, 0.32037, 0.35037, 0.38037", \
                  "0.20637, 0.23637, 0.26637, 0.29637, 0.32637, 0.35637, 0.38637");
        }
        cell_fall ("del_7x7_load_first") {
          index_1 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.19037, 0.21137, 0.23237, 0.25337, 0.27437, 0.29537, 0.31637", \
                  "0.19837, 0.21937, 0.24037, 0.26137, 0.28237, 0.30337, 0.32437", \
                  "0.20637, 0.22737, 0.24837, 0.26937, 0.29037, 0.31137, 0.33237", \
                  "0.21437, 0.23537, 0.25637, 0.27737, 0.29837, 0.31937, 0.34037", \
                  "0.22237, 0.24337, 0.26437, 0.28537, 0.30637, 0.32737, 0.34837", \
                  "0.23037, 0.25137, 0.27237, 0.29337, 0.31437, 0.33537, 0.35637", \
                  "0.23837, 0.25937, 0.28037, 0.30137, 0.32237, 0.34337, 0.36437");
        }
      }
    }
  }
  cell ("specify_dff") {
    area : 20.0;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") { direction : "input"; clock : "true"; capacitance : 0.0018; }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.06037, 0.11037, 0.16037", \
                  "0.08037, 0.13037, 0.18037", \
                  "0.10037, 0.15037, 0.20037");
        }
        fall_constraint ("vio_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.11037, 0.12037, 0.13037", \
                  "0.15037, 0.16037, 0.17037", \
                  "0.19037, 0.20037, 0.21037");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("vio_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.00963, -0.04963, -0.08963", \
                  "0.01037, -0.02963, -0.06963", \
                  "0.03037, -0.00963, -0.04963");
        }
        fall_constraint ("vio_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.04963, -0.05963, -0.06963", \
                  "-0.03963, -0.04963, -0.05963", \
                  "-0.02963, -0.03963, -0.04963");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.26037, 0.26837, 0.27637, 0.28437, 0.29237, 0.30037, 0.30837", \
                  "0.29037, 0.29837, 0.30637, 0.31437, 0.32237, 0.33037, 0.33837", \
                  "0.32037, 0.32837, 0.33637, 0.34437, 0.35237, 0.36037, 0.36837", \
                  "0.35037, 0.35837, 0.36637, 0.37437, 0.38237, 0.39037, 0.39837", \
                  "0.38037, 0.38837, 0.39637, 0.40437, 0.41237, 0.42037, 0.42837", \
                  "0.41037, 0.41837, 0.42637, 0.43437, 0.44237, 0.45037, 0.45837", \
                  "0.44037, 0.44837, 0.45637, 0.46437, 0.47237, 0.48037, 0.48837");
        }
        cell_fall ("del_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.162058");
          values ("0.25037, 0.25637, 0.26237, 0.26837, 0.27437, 0.28037, 0.28637", \
                  "0.27037, 0.27637, 0.28237, 0.28837, 0.29437, 0.30037, 0.30637", \
                  "0.29037, 0.29637, 0.30237, 0.30837, 0.31437, 0.32037, 0.32637", \
                  "0.31037, 0.31637, 0.32237, 0.32837, 0.33437, 0.34037, 0.34637", \
                  "0.33037, 0.33637, 0.34237, 0.34837, 0.35437, 0.36037, 0.36637", \
                  "0.35037, 0.35637, 0.36237, 0.36837, 0.37437, 0.38037, 0.38637", \
                  "0.37037, 0.37637, 0.38237, 0.38837, 0.39437, 0.40037, 0.40637");
        }
      }
    }
  }
}
