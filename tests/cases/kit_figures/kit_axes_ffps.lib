/* kit_axes.lib in fF and ps: the same tables, every index and value times 1000. */
library (kit_axes_ffps) {
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  lu_table_template (T2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 100");
    index_2 ("1, 21, 41");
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
          values ("50, 90, 130", "70, 110, 150");
        }
        cell_fall (T2x3) {
          values ("40, 100, 120", "60, 120, 140");
        }
      }
    }
  }
}
