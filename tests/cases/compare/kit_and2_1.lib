/* Test input: the kit's and2_1 as the kit's Liberty gives it, with figures chosen by hand */
/* (not the kit's). Its loads are not ours: 0.01 pF lies a quarter of the way from 0.008 to */
/* 0.016, and every entry of rows 0 to 2 is 9. */
library ("kit__tt_025C_1v80") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_voltage : 1.8;
  lu_table_template ("t4x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4");
  }
  cell ("sky130_fd_sc_hd__and2_1") {
    area : 6.256;
    cell_leakage_power : 0.002665;
    leakage_power () {
      value : 0.00317;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.00284;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00147;
      when : "A&B";
    }
    leakage_power () {
      value : 0.00318;
      when : "A&!B";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00146;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0015;
    }
    pin ("X") {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.008, 0.016");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 0.17, 0.21");
        }
        cell_fall ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.008, 0.016");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 0.19, 0.23");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.008, 0.016");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 0.0228, 0.0460");
        }
        fall_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.008, 0.016");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, -0.0043, -0.0271");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.008, 0.016");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 0.175, 0.215");
        }
        cell_fall ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.008, 0.016");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 0.21, 0.25");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.008, 0.016");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 0.0234, 0.0462");
        }
        fall_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.008, 0.016");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, -0.0027, -0.0255");
        }
      }
    }
  }
}
