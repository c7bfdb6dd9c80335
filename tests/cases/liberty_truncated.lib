library (cases_basic) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.04");
  }
  lu_table_template (delay_3x3_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.02, 0.04");
    index_2 ("0.1, 0.2, 0.4");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.04");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2, 0.4");
  }

  cell (toy_flop) {
    area : 10;
    cell_leakage_power : 50;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!RN";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.1, 0.2, 0.4", \
            "0.3, 0.5, 0.9", \
            "0.7, 1.1, 1.9" \
          );
        }
        cell_fall (delay_3x3) {
          values ("0.15, 0.25, 0.45", "0.35, 0.55, 0.95", "0.75, 1.15, 1.95");
