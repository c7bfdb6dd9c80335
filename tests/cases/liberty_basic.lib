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
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          values ("0.6, 0.7, 0.9", "0.8, 1.0, 1.4", "1.2, 1.6, 2.4");
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.2, 0.3, 0.5", "0.4, 0.6, 1.0", "0.8, 1.2, 2.0");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ("0.010, 0.020, 0.040", "0.012, 0.022, 0.042", "0.016, 0.026, 0.046");
        }
        fall_power (energy_3x3) {
          values ("0.011, 0.021, 0.041", "0.013, 0.023, 0.043", "0.017, 0.027, 0.047");
        }
      }
      internal_power () {
        related_pin : "RN";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_3x3) {
          values ("0.005, 0.015, 0.035", "0.006, 0.016, 0.036", "0.008, 0.018, 0.038");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      internal_power () {
        when : "D";
        rise_power (energy_3) {
          values ("0.011, 0.012, 0.014");
        }
      }
      internal_power () {
        when : "!D";
        rise_power (energy_3) {
          values ("0.021, 0.022, 0.024");
        }
      }
      internal_power () {
        rise_power (energy_3) {
          values ("0.031, 0.032, 0.034");
        }
        fall_power (energy_3) {
          values ("0.041, 0.042, 0.044");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      internal_power () {
        when : "CK";
        rise_power (energy_3) {
          values ("0.001, 0.002, 0.004");
        }
      }
      internal_power () {
        when : "!CK";
        rise_power (energy_3) {
          values ("0.003, 0.005, 0.009");
        }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.003;
    }
  }

  cell (toy_inv) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        /* cell_fall holds the cell_rise values under the swapped template */
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.4", "0.3, 0.5, 0.9", "0.7, 1.1, 1.9");
        }
        cell_fall (delay_3x3_swapped) {
          values ("0.1, 0.3, 0.7", "0.2, 0.5, 1.1", "0.4, 0.9, 1.9");
        }
      }
    }
  }

  cell (toy_mux) {
    area : 4;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (S) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "S";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.4", "0.3, 0.5, 0.9", "0.7, 1.1, 1.9");
        }
      }
      timing () {
        related_pin : "A";
        when : "!S";
        cell_rise (delay_3x3) {
          values ("0.2, 0.3, 0.5", "0.4, 0.6, 1.0", "0.8, 1.2, 2.0");
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.4", "0.3, 0.5, 0.9", "0.7, 1.1, 1.9");
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.2, 0.3, 0.5", "0.4, 0.6, 1.0", "0.8, 1.2, 2.0");
        }
      }
    }
  }
}
