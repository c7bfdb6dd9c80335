library (cases_units) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1mA";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1200;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }

  cell (toy_buf) {
    area : 3;
    cell_leakage_power : 0.25;
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("20, 30", "40, 50");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("3000000, 4000000", "5000000, 6000000");
        }
      }
    }
  }
}
