/* The outputs of the cells with two outputs, at 16 fF each, and the P-block inputs that read their
   raw nodes in the slice, 6 fF in all on EP3_N. */
library (zgs_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (zgs_modl_gen2_1) {
    pin (G0_N) {
      direction : output;
      max_capacitance : 0.016;
    }
    pin (EG1_N) {
      direction : output;
      max_capacitance : 0.016;
    }
  }
  cell (zgs_modl_prop2_1) {
    pin (P0_N) {
      direction : output;
      max_capacitance : 0.016;
    }
    pin (EP1_N) {
      direction : output;
      max_capacitance : 0.016;
    }
  }
  cell (zgs_modl_ao21d_1) {
    pin (F1_N) {
      direction : output;
      max_capacitance : 0.016;
    }
    pin (F2_N) {
      direction : output;
      max_capacitance : 0.016;
    }
  }
  cell (zgs_zmodl_gg4_1) {
    pin (EG3_N) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (EP3_N) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (EG1_N) {
      direction : input;
      capacitance : 0.001;
    }
  }
  cell (zgs_zmodl_gp4_1) {
    pin (EP3_N) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (EP1_N) {
      direction : input;
      capacitance : 0.001;
    }
  }
  cell (zgs_ezmodl_gg4_1) {
    pin (EG3_N) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (EP3_N) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (EG1_N) {
      direction : input;
      capacitance : 0.001;
    }
  }
  cell (zgs_ezmodl_gp4_1) {
    pin (EP3_N) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (EP1_N) {
      direction : input;
      capacitance : 0.001;
    }
  }
}
