/* Two cells with 2 by 2 tables around the datasheet's point, and an input window on zgs_domino_ao21_1. */
library (zgs_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (zgs_small) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : zgs_small;
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.01, 0.04");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.01, 0.04");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.15");
    index_2 ("0.05, 0.15");
  }
  cell (zgs_kpinv_1) {
    area : 7.2576;
    cell_leakage_power : 50;
    leakage_power () {
      value : 30;
      when : "!X";
    }
    leakage_power () {
      value : 70;
      when : "X";
    }
    pin (X) {
      direction : input;
      capacitance : 0.0044;
    }
    pin (Y) {
      direction : output;
      function : "!X";
      max_capacitance : 0.3;
      timing () {
        related_pin : "X";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.04");
          values ( \
            "0.10, 0.20", \
            "0.14, 0.28" \
          );
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.04");
          values ("0.05, 0.15", "0.07, 0.17");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.04");
          values ("0.08, 0.16", "0.12, 0.24");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.04");
          values ("0.04, 0.12", "0.06, 0.14");
        }
      }
      internal_power () {
        related_pin : "X";
        rise_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.04");
          values ("0.004, 0.006", "0.005, 0.007");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.04");
          values ("0.001, 0.002", "0.002, 0.003");
        }
      }
    }
  }
  cell (zgs_domino_ao21_1) {
    area : 10.8864;
    leakage_power () {
      value : 120;
      when : "!A & !B & !C & !CK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("0.02, 0.04", "0.06, 0.08");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0030;
    }
    pin (F1_N) {
      direction : output;
      function : "!(CK & (A | B & C))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & !C & CK";
        cell_fall (DELAY_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.04");
          values ("0.08, 0.16", "0.12, 0.24");
        }
      }
    }
  }
}
