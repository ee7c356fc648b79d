/* Liberty case of the kit's sg13g2_dfrbpq_1 as Cairn's characteriser gives it, RESET_B held at 1, for the datasheet tests
   A copy of block/kit/sg13g2_dfrbpq_1_mos_tt.lib as commit e740a1f holds it, which char/characterise.py wrote
   under make kit-lib. The copy keeps the tests' figures fixed when make kit-lib is run again. */

library (sg13g2_dfrbpq_1_mos_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_dfrbpq_1_mos_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_dfrbpq_1_mos_tt;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 1.263, 2.5074");
    index_2 ("0.0186, 1.263, 2.5074");
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 1.263, 2.5074");
  }
  power_lut_template (passive_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 487.58;
    leakage_power () {
      value : 424.733;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 535.784;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 489.364;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 513.806;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 429.343;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 505.201;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 506.737;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 495.669;
      when : "CLK&!D&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134655, 0.199043, 0.242209, 0.313288, 0.432216, 0.630391, 0.960665", \
            "0.167517, 0.231917, 0.275093, 0.346149, 0.465068, 0.663244, 0.993539", \
            "0.194109, 0.258506, 0.301689, 0.372741, 0.491668, 0.689843, 1.02012", \
            "0.233944, 0.298307, 0.34151, 0.412573, 0.531505, 0.729676, 1.05997", \
            "0.290715, 0.355098, 0.398264, 0.469367, 0.588304, 0.78648, 1.11678", \
            "0.368406, 0.432891, 0.476124, 0.547166, 0.666113, 0.864302, 1.19459", \
            "0.471679, 0.536502, 0.579712, 0.650778, 0.769739, 0.967944, 1.29824"\
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170874, 0.103308, 0.165314, 0.268234, 0.440856, 0.728486, 1.20826", \
            "0.0171453, 0.103536, 0.165381, 0.268277, 0.440811, 0.728643, 1.20824", \
            "0.0171658, 0.103559, 0.165343, 0.268245, 0.440847, 0.728486, 1.20827", \
            "0.017121, 0.103229, 0.165346, 0.268261, 0.440855, 0.728572, 1.20813", \
            "0.0173856, 0.103252, 0.165329, 0.268251, 0.440857, 0.728595, 1.20813", \
            "0.0178995, 0.103542, 0.165368, 0.26827, 0.44079, 0.728513, 1.20814", \
            "0.0191508, 0.103477, 0.165394, 0.268308, 0.440845, 0.728639, 1.20835"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145883, 0.199118, 0.233533, 0.290123, 0.384804, 0.542565, 0.805473", \
            "0.17933, 0.232577, 0.266993, 0.323575, 0.418257, 0.576021, 0.838925", \
            "0.206048, 0.259298, 0.2937, 0.350291, 0.444967, 0.602728, 0.865633", \
            "0.245109, 0.298333, 0.332776, 0.389351, 0.484032, 0.641795, 0.904702", \
            "0.299427, 0.352666, 0.387057, 0.443672, 0.538348, 0.696119, 0.959025", \
            "0.371718, 0.424929, 0.459351, 0.515933, 0.610616, 0.768378, 1.03128", \
            "0.465623, 0.518805, 0.553187, 0.609805, 0.704493, 0.862256, 1.12516"\
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014822, 0.0785612, 0.124348, 0.200734, 0.328931, 0.542682, 0.898799", \
            "0.0148287, 0.0786921, 0.124391, 0.200697, 0.32887, 0.542532, 0.898922", \
            "0.0148101, 0.0787384, 0.124382, 0.200734, 0.328935, 0.542687, 0.898825", \
            "0.0148217, 0.0786774, 0.124367, 0.200731, 0.328916, 0.542639, 0.898823", \
            "0.0148229, 0.0786745, 0.124352, 0.200687, 0.328886, 0.542565, 0.898902", \
            "0.0148191, 0.0784329, 0.12434, 0.200731, 0.32893, 0.542551, 0.898914", \
            "0.0147916, 0.0784078, 0.124302, 0.200722, 0.328932, 0.542687, 0.89883"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242392, 0.0246231, 0.0246308, 0.0244679, 0.0239019, 0.0225934, 0.0200405", \
            "0.0237978, 0.0241748, 0.0241956, 0.0240593, 0.0235397, 0.022268, 0.0197505", \
            "0.0237905, 0.0241609, 0.0241899, 0.024087, 0.0236205, 0.0224154, 0.0199417", \
            "0.0240673, 0.0244315, 0.0244698, 0.0244244, 0.0240855, 0.0230381, 0.0207092", \
            "0.0250471, 0.0254005, 0.0254449, 0.0254554, 0.0253111, 0.0246098, 0.0226647", \
            "0.0274795, 0.0278158, 0.0278617, 0.0278949, 0.0278954, 0.0276533, 0.0264995", \
            "0.0330067, 0.0333254, 0.0333754, 0.033414, 0.0334375, 0.0334314, 0.0331441"\
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253486, 0.0258215, 0.025853, 0.0258796, 0.0259, 0.0258979, 0.0258545", \
            "0.0250321, 0.0254981, 0.0255396, 0.0255627, 0.0255846, 0.0255845, 0.0255437", \
            "0.025157, 0.02562, 0.025657, 0.0256822, 0.0257052, 0.025708, 0.0256702", \
            "0.0256114, 0.0260629, 0.02609, 0.0261163, 0.0261411, 0.0261482, 0.0261177", \
            "0.0267797, 0.0272097, 0.0272398, 0.0272569, 0.0272828, 0.027295, 0.0272775", \
            "0.0293756, 0.0297814, 0.0298023, 0.0298227, 0.0298519, 0.0298547, 0.0298516", \
            "0.0349318, 0.0353085, 0.0353355, 0.0353525, 0.0353692, 0.0353802, 0.035389"\
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00205273;
      rise_capacitance : 0.00205284;
      fall_capacitance : 0.00205261;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 1.263, 2.5074");
          values ( \
            "0.114844, 0.0144883, -0.0240172", \
            "0.41591, 0.300555, 0.257049", \
            "0.550755, 0.435399, 0.391894"\
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 1.263, 2.5074");
          values ( \
            "0.11875, -0.0819609, -0.166703", \
            "0.476539, 0.280828, 0.196086", \
            "0.656509, 0.465798, 0.386056"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 1.263, 2.5074");
          values ( \
            "-0.084375, 0.0116172, 0.049625", \
            "-0.359262, -0.26827, -0.225262", \
            "-0.471792, -0.3908, -0.357792"\
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 1.263, 2.5074");
          values ( \
            "-0.084375, 0.103246, 0.18263", \
            "-0.433438, -0.245816, -0.161433", \
            "-0.600816, -0.413195, -0.343811"\
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0155646, 0.0154543, 0.0154436, 0.0155182, 0.0158557, 0.0167267, 0.0187831"\
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0108789, 0.0107136, 0.010671, 0.0107305, 0.0110775, 0.0119937, 0.0141441"\
          );
        }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0145606, 0.0144522, 0.0144448, 0.0145264, 0.0148719, 0.0157597, 0.0178504"\
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111964, 0.0110278, 0.0109818, 0.011038, 0.0113885, 0.0123186, 0.0144935"\
          );
        }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00440542, 0.00424795, 0.00423999, 0.00431729, 0.00462496, 0.00540703, 0.00722053"\
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00266225, 0.00247464, 0.0024711, 0.00256181, 0.00287357, 0.00365257, 0.00544539"\
          );
        }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00365931, 0.00351019, 0.00350536, 0.00358301, 0.00388264, 0.00464442, 0.00642713"\
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00334064, 0.00315005, 0.0031446, 0.00323313, 0.00354026, 0.00431111, 0.00609053"\
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00331557;
      rise_capacitance : 0.0033147;
      fall_capacitance : 0.00331644;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.0186, 1.263, 2.5074");
          values ( \
            "0.0808357, 2.1071, 4.18318"\
          );
        }
        fall_constraint (pulse_template) {
          index_1 ("0.0186, 1.263, 2.5074");
          values ( \
            "0.13357, 2.1071, 4.18318"\
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0108356, 0.0104845, 0.010533, 0.0108427, 0.0118127, 0.0141622, 0.0194459"\
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111752, 0.010871, 0.0109383, 0.0112777, 0.01228, 0.0146679, 0.0199852"\
          );
        }
      }
      internal_power () {
        when : "D&!Q";
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0238481, 0.0234997, 0.0235129, 0.0237766, 0.0246863, 0.0270215, 0.0324045"\
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0107697, 0.0104191, 0.0104713, 0.0107857, 0.0117626, 0.0141174, 0.0193993"\
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0113003, 0.0109966, 0.0110611, 0.0114032, 0.0124059, 0.0147944, 0.0201125"\
          );
        }
      }
      internal_power () {
        when : "!D&Q";
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0207503, 0.0204533, 0.0205594, 0.0209661, 0.0220622, 0.0246252, 0.0301994"\
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00569125;
      rise_capacitance : 0.0056832;
      fall_capacitance : 0.00569929;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
