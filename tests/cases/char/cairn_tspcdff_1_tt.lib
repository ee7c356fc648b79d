/* Liberty case of a flip-flop clocked on CLK rising, for the reader, Verilog, datasheet and second simulation tests
   Its figures are made up for the tests and describe no measured cell. */

library (cairn_case_dff_tt) {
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
  cell (cairn_tspcdff_1) {
    area : 36.2880;
    cell_leakage_power : 151;
    leakage_power () {
      value : 138;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 149;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 161;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 144;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 157;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 133;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 172;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 154;
      when : "CLK&!D&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.0648;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        /* CLK tables stop at the CLK max_transition */
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0956, 0.1832, 0.3270", \
            "0.1104, 0.1987, 0.3431", \
            "0.1489, 0.2395, 0.3852" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0311, 0.1961, 0.4418", \
            "0.0376, 0.1967, 0.4423", \
            "0.0503, 0.2016, 0.4451" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0874, 0.1541, 0.2567", \
            "0.1032, 0.1703, 0.2732", \
            "0.1417, 0.2116, 0.3154" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0264, 0.1432, 0.3214", \
            "0.0327, 0.1438, 0.3217", \
            "0.0462, 0.1486, 0.3251" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.01231, 0.01255, 0.01262", \
            "0.01225, 0.01248, 0.01257", \
            "0.01243, 0.01261, 0.01268" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.01187, 0.01209, 0.01216", \
            "0.01182, 0.01203, 0.01212", \
            "0.01197, 0.01214, 0.01222" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00162;
      rise_capacitance : 0.00168;
      fall_capacitance : 0.00156;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0586, 0.0519, 0.0463", \
            "0.0795, 0.0724, 0.0662", \
            "0.1326, 0.1243, 0.1171" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0731, 0.0664, 0.0608", \
            "0.0957, 0.0882, 0.0819", \
            "0.1528, 0.1447, 0.1372" \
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
            "0.0243, 0.0317, 0.0402", \
            "0.0131, 0.0206, 0.0289", \
            "-0.0158, -0.0081, 0.0004" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0117, -0.0049, 0.0018", \
            "-0.0268, -0.0197, -0.0131", \
            "-0.0679, -0.0603, -0.0532" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ("0.00243, 0.00236, 0.00261, 0.00379");
        }
        fall_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ("0.00252, 0.00244, 0.00270, 0.00391");
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ("0.00240, 0.00233, 0.00258, 0.00375");
        }
        fall_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ("0.00255, 0.00247, 0.00273, 0.00394");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.3294;
      capacitance : 0.00297;
      rise_capacitance : 0.00311;
      fall_capacitance : 0.00283;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0948, 0.1317, 0.2502");
        }
        fall_constraint (width_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.1126, 0.1489, 0.2671");
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00583, 0.00574, 0.00602");
        }
        fall_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00716, 0.00705, 0.00731");
        }
      }
      internal_power () {
        when : "(D * Q)";
        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00551, 0.00543, 0.00570");
        }
        fall_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00689, 0.00679, 0.00704");
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
