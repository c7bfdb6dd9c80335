library (cases_bad_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }

  cell (toy_garbled) {
    pin (A) {
      direction : input;
      capacitance : 0.0O2;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4.5");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.02, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }

  cell (toy_short) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
        }
      }
    }
  }
}
