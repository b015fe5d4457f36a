/* DELAY of tests/cases/driven/DELAY.spice: its delays are the line delays and its output slew is its input slew */
library (delay) {
  delay_model : table_lookup;
  time_unit : "1ns";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2");
    index_2 ("0.001, 0.1");
  }
  cell (DELAY) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.12, 0.12", "0.12, 0.12");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.08, 0.08", "0.08, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.01", "0.2, 0.2");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.01", "0.2, 0.2");
        }
      }
    }
  }
}
