/* Liberty case of the reader, Verilog and datasheet tests
   Its figures are made up for the tests and describe no measured cell. */

library (cairn_case_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (width_template) {
    variable_1 : constrained_pin_transition;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (pin_energy_template) {
    variable_1 : input_transition_time;
  }
  cell (cairn_tspclath_1) {
    area : 25.4016;
    cell_leakage_power : 98;
    leakage_power () {
      value : 91;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 104;
      when : "!D&!CLK&Q";
    }
    leakage_power () {
      value : 87;
      when : "!D&CLK&!Q";
    }
    leakage_power () {
      value : 96;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 112;
      when : "D&!CLK&Q";
    }
    leakage_power () {
      value : 98;
      when : "D&CLK&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.0648;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0612, 0.1475, 0.2913", \
            "0.0735, 0.1602, 0.3041", \
            "0.1021, 0.1934, 0.3385", \
            "0.1618, 0.2702, 0.4267" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0301, 0.1952, 0.4411", \
            "0.0389, 0.1968, 0.4420", \
            "0.0602, 0.2087, 0.4475", \
            "0.1183, 0.2510, 0.4803" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0548, 0.1213, 0.2240", \
            "0.0689, 0.1357, 0.2386", \
            "0.0994, 0.1702, 0.2745", \
            "0.1597, 0.2491, 0.3620" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0254, 0.1423, 0.3207", \
            "0.0347, 0.1440, 0.3215", \
            "0.0561, 0.1566, 0.3290", \
            "0.1102, 0.1984, 0.3652" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        /* CLK tables stop at the CLK max_transition */
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0704, 0.1561, 0.2998", \
            "0.0852, 0.1713, 0.3152", \
            "0.1237, 0.2120, 0.3571" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0306, 0.1955, 0.4413", \
            "0.0371, 0.1962, 0.4418", \
            "0.0498, 0.2011, 0.4446" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0653, 0.1318, 0.2344", \
            "0.0811, 0.1480, 0.2509", \
            "0.1196, 0.1893, 0.2931" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0259, 0.1427, 0.3209", \
            "0.0322, 0.1433, 0.3212", \
            "0.0457, 0.1481, 0.3246" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00921, 0.00944, 0.00951", \
            "0.00917, 0.00940, 0.00948", \
            "0.00935, 0.00952, 0.00957", \
            "0.01042, 0.01031, 0.01018" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00873, 0.00896, 0.00902", \
            "0.00869, 0.00891, 0.00899", \
            "0.00884, 0.00903, 0.00910", \
            "0.00987, 0.00978, 0.00969" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00812, 0.00836, 0.00843", \
            "0.00806, 0.00829, 0.00838", \
            "0.00824, 0.00842, 0.00849" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00768, 0.00790, 0.00797", \
            "0.00763, 0.00784, 0.00793", \
            "0.00778, 0.00795, 0.00803" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00181;
      rise_capacitance : 0.00186;
      fall_capacitance : 0.00176;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0812, 0.0745, 0.0702", \
            "0.1034, 0.0961, 0.0905", \
            "0.1593, 0.1512, 0.1437" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0627, 0.0551, 0.0493", \
            "0.0840, 0.0772, 0.0709", \
            "0.1381, 0.1296, 0.1220" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0415, -0.0352, -0.0290", \
            "-0.0583, -0.0511, -0.0447", \
            "-0.1024, -0.0948, -0.0871" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0188, -0.0121, -0.0063", \
            "-0.0342, -0.0277, -0.0214", \
            "-0.0765, -0.0696, -0.0624" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ("0.00211, 0.00203, 0.00227, 0.00342");
        }
        fall_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ("0.00219, 0.00210, 0.00236, 0.00355");
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ("0.00208, 0.00201, 0.00225, 0.00340");
        }
        fall_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ("0.00221, 0.00212, 0.00238, 0.00357");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.3294;
      capacitance : 0.00204;
      rise_capacitance : 0.00215;
      fall_capacitance : 0.00193;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0912, 0.1284, 0.2456");
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00412, 0.00405, 0.00431");
        }
        fall_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00538, 0.00529, 0.00552");
        }
      }
      internal_power () {
        when : "(D * Q)";
        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00447, 0.00440, 0.00466");
        }
        fall_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00561, 0.00553, 0.00577");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
  }
}
