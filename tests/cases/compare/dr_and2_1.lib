/* Test input: dr_and2_1 and the kit's and2_1 as our characteriser writes them, with figures */
/* chosen by hand (not characterised). Each table holds its figure at entry [3][3] of a 4 x 4 */
/* grid and 9 at every other entry. */
library ("compare__tt_025C_1v80") {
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
  cell ("dr_and2_1") {
    area : 31.9;
    cell_leakage_power : 0.01796;
    leakage_power () {
      value : 0.0057;
      when : "!CLK&!aF&!aT&!bF&!bT";
    }
    leakage_power () {
      value : 0.0215;
      when : "CLK&!aF&aT&!bF&bT";
    }
    leakage_power () {
      value : 0.0209;
      when : "CLK&!aF&aT&bF&!bT";
    }
    leakage_power () {
      value : 0.021;
      when : "CLK&aF&!aT&!bF&bT";
    }
    leakage_power () {
      value : 0.0207;
      when : "CLK&aF&!aT&bF&!bT";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.0065;
    }
    pin ("aF") {
      direction : input;
      capacitance : 0.0033;
    }
    pin ("aT") {
      direction : input;
      capacitance : 0.0031;
    }
    pin ("bF") {
      direction : input;
      capacitance : 0.0029;
    }
    pin ("bT") {
      direction : input;
      capacitance : 0.0028;
    }
    pin ("yT") {
      direction : output;
      function : "CLK & aT & bT";
      timing () {
        related_pin : "CLK";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.24");
        }
        cell_fall ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.27");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.0096");
        }
        fall_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.0629");
        }
      }
      timing () {
        related_pin : "aT";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.198");
        }
      }
      timing () {
        related_pin : "bT";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.22");
        }
      }
    }
    pin ("yF") {
      direction : output;
      function : "CLK & ((aF & bF) | (aF & bT) | (aT & bF))";
      timing () {
        related_pin : "CLK";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.245");
        }
        cell_fall ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.283");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.0100");
        }
        fall_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.0639");
        }
      }
      timing () {
        related_pin : "aF";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.205");
        }
      }
      timing () {
        related_pin : "aT";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.2");
        }
      }
      timing () {
        related_pin : "bF";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.228");
        }
      }
      timing () {
        related_pin : "bT";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.229");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__and2_1") {
    area : 6.256;
    cell_leakage_power : 0.00265;
    leakage_power () {
      value : 0.0031;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0028;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0015;
      when : "A&B";
    }
    leakage_power () {
      value : 0.0032;
      when : "A&!B";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0015;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00155;
    }
    pin ("X") {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.1829");
        }
        cell_fall ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.1969");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.0240");
        }
        fall_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, -0.0050");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.1832");
        }
        cell_fall ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.2165");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 0.0250");
        }
        fall_power ("t4x4") {
          index_1 ("0.01, 0.02, 0.05, 0.1"); index_2 ("0.001, 0.002, 0.005, 0.01");
          values ("9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, -0.0040");
        }
      }
    }
  }
}
