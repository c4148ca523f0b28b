/* Test input for xorkit/verilog.py and xorkit/datasheet.py: timing arcs of one cell with 2 by 2 tables. */
library (verilog_arcs) {
  time_unit : "1ns";
  lu_table_template (T2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.02");
  }
  cell (xk_xorxnor2_kim22_1) {
    area : 61.6896;
    cell_leakage_power : 12.5;
    pin (A) {
      direction : "input";
      capacitance : 0.0021;
      rise_capacitance_range (0.0011, 0.0047);
      fall_capacitance_range (0.0012, 0.0031);
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0032;
      rise_capacitance_range (0.0022, 0.0036);
      fall_capacitance_range (0.0021, 0.0038);
    }
    pin (X) {
      direction : "output";
      max_capacitance : 0.0234;
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        cell_rise (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.011, 0.012", \
            "0.021, 0.0345" \
          );
        }
        cell_fall (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.013, 0.014", "0.023, 0.0567");
        }
        rise_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.05, 0.15", "0.06, 0.16");
        }
        fall_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.04, 0.12", "0.05, 0.13");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        cell_rise (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.1, 0.1", "0.1, 0.0711");
        }
        cell_fall (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.2, 0.2", "0.2, 0.0822");
        }
        rise_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.05, 0.15", "0.06, 0.16");
        }
        fall_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.04, 0.12", "0.05, 0.13");
        }
      }
    }
    pin (XN) {
      direction : "output";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        cell_rise (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.3, 0.3", "0.3, 0.0933");
        }
        cell_fall (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.4, 0.4", "0.4, 0.0944");
        }
        rise_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.05, 0.15", "0.06, 0.16");
        }
        fall_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.04, 0.12", "0.05, 0.13");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.5, 0.5", "0.5, 0.0955");
        }
        cell_fall (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.6, 0.6", "0.6, 0.0966");
        }
        rise_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.05, 0.15", "0.06, 0.16");
        }
        fall_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.04, 0.12", "0.05, 0.13");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.7, 0.7", "0.7, 0.0977");
        }
        cell_fall (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.8, 0.8", "0.8, 0.0988");
        }
        rise_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.05, 0.15", "0.06, 0.16");
        }
        fall_transition (T2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.04, 0.12", "0.05, 0.13");
        }
      }
    }
  }
}
