/* Probe library: XN's delay on a third axis of X's load, for OpenSTA's related_out_total_output_net_capacitance */
library (probe) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1; nom_voltage : 1.2; nom_temperature : 25;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  lu_table_template (t2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0"); index_2 ("0.001, 0.3"); }
  lu_table_template (t3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.01, 1.0"); index_2 ("0.001, 0.3"); index_3 ("0.001, 0.3"); }
  cell (dual) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (X) { direction : output; function : "!A"; max_capacitance : 0.3;
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t2) { values ("0.1, 0.2", "0.1, 0.2"); }
        cell_fall (t2) { values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (t2) { values ("0.05, 0.1", "0.05, 0.1"); }
        fall_transition (t2) { values ("0.05, 0.1", "0.05, 0.1"); } } }
    pin (XN) { direction : output; function : "A"; max_capacitance : 0.3;
      timing () { related_pin : "A"; timing_sense : positive_unate; related_output_pin : "X";
        cell_rise (t3) { values ("0.1, 1.1", "0.3, 1.3", "0.1, 1.1", "0.3, 1.3"); }
        cell_fall (t3) { values ("0.1, 1.1", "0.3, 1.3", "0.1, 1.1", "0.3, 1.3"); }
        rise_transition (t3) { values ("0.05, 0.1", "0.05, 0.1", "0.05, 0.1", "0.05, 0.1"); }
        fall_transition (t3) { values ("0.05, 0.1", "0.05, 0.1", "0.05, 0.1", "0.05, 0.1"); } } }
  }
}
