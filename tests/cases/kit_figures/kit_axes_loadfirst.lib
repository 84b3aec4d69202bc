/* kit_axes.lib with its template's variables the other way round (load first): the same tables transposed. */
library (kit_axes_loadfirst) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (T3x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.021, 0.041");
    index_2 ("0.02, 0.1");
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
        cell_rise (T3x2) {
          values ("0.050, 0.070", "0.090, 0.110", "0.130, 0.150");
        }
        cell_fall (T3x2) {
          values ("0.040, 0.060", "0.100, 0.120", "0.120, 0.140");
        }
      }
    }
  }
}
