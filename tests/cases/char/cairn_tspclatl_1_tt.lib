/* Liberty case of a latch enabled low, for the reader, Verilog and datasheet tests
   Its figures are made up for the tests and describe no measured cell. */

library (cairn_case_low_tt) {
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
  cell (cairn_tspclatl_1) {
    area : 25.4016;
    cell_leakage_power : 98;
    leakage_power () {
      value : 93;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 101;
      when : "D&!CLK&Q";
    }
    leakage_power () {
      value : 89;
      when : "D&CLK&Q";
    }
    leakage_power () {
      value : 108;
      when : "!D&CLK&Q";
    }
    leakage_power () {
      value : 95;
      when : "!D&CLK&!Q";
    }
    leakage_power () {
      value : 102;
      when : "D&CLK&!Q";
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
        timing_type : falling_edge;
        /* CLK tables stop at the CLK max_transition */
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0691, 0.1642, 0.3087", \
            "0.0838, 0.1795, 0.3240", \
            "0.1219, 0.2203, 0.3661" \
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
            "0.0627, 0.1387, 0.2419", \
            "0.0786, 0.1549, 0.2583", \
            "0.1170, 0.1961, 0.3007" \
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
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0934, 0.0861, 0.0815", \
            "0.1152, 0.1079, 0.1020", \
            "0.1708, 0.1626, 0.1549" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0703, 0.0628, 0.0569", \
            "0.0918, 0.0849, 0.0785", \
            "0.1457, 0.1371, 0.1294" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0236, -0.0174, -0.0113", \
            "-0.0401, -0.0330, -0.0268", \
            "-0.0842, -0.0767, -0.0690" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0472, -0.0405, -0.0346", \
            "-0.0629, -0.0563, -0.0499", \
            "-0.1050, -0.0981, -0.0909" \
          );
        }
      }
      internal_power () {
        when : "(CLK * Q)";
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
        when : "(CLK * !Q)";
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
        fall_constraint (width_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0874, 0.1236, 0.2391");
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
      enable : "!CLK";
    }
  }
}
