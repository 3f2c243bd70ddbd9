library (cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P63V_100C) {
    process : 1.1;
    temperature : 100;
    voltage : 0.63;
  }
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.36, 0.72, 1.44");
  }
  cell (NAND_GOOD) {
    area : 0.05832;
    pg_pin (VDD) {
      direction : input;
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      /* stray } and { in a comment */
      related_power_pin : VDD;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
    }
    pin (A) {
      direction : input;
    }
  }
  cell (ONE_EDGE) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (ONE_EDGE_SHORT) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (SPLIT_INDEX) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 2.88");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (SPLIT_SLEW) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 20");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
  cell (NO_DIRECTION) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
    }
  }
  cell (BAD_DIRECTION) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : sideways;
    }
  }
  cell (NO_FUNCTION) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (MISSING_TABLE) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (GARBLED_INDEX) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, ten");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (FALLING_INDEX) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("0.72, 0.36, 1.44");
          values ( \
            "1, 2, 3", \
            "2, 3, 4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (NO_TIMING) {
    area : 0.05832;
    pin (Y) {
      direction : output;
      function : "!A";
    }
    pin (A) {
      direction : input;
    }
  }
}
