/* A kit Liberty's form, hand-written for tests/test_kit_figures.py. Loads 1, 21 and 41 fF; slews 20 and
   100 ps. At 10 fF and the smallest slew k_buf's rise (68 ps) is above its fall (67 ps); at 21 fF its fall
   (100 ps) is above its rise (90 ps). The index nearest 10 fF is 1 fF (rise 50 ps); the largest slew's row at
   10 fF gives 88 ps. cell_rise carries its own indices, cell_fall takes the template's. */
library (kit_axes) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (T2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.021, 0.041");
  }
  cell (k_buf) {
    area : 7.5;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (T2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021, 0.041");
          values ("0.050, 0.090, 0.130", "0.070, 0.110, 0.150");
        }
        cell_fall (T2x3) {
          values ("0.040, 0.100, 0.120", "0.060, 0.120, 0.140");
        }
      }
    }
  }
  cell (k_fill) {
    area : 1.5;
  }
}
