/* two cells in the kit Liberty's form: a buffer (delay tables at one slew, three loads) and a filler */
library (sg13g2_small) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell ("sg13g2_buf_1") {
    area : 7.2576;
    pin ("A") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise ("delay_template_7x7_0") {
          index_1 ("0.0186, 0.0414");
          index_2 ("0.0005, 0.01, 0.02");
          values ("0.03, 0.0527, 0.07", "0.04, 0.06, 0.08");
        }
        cell_fall ("delay_template_7x7_0") {
          index_1 ("0.0186, 0.0414");
          index_2 ("0.0005, 0.01, 0.02");
          values ("0.028, 0.0501, 0.068", "0.038, 0.058, 0.078");
        }
      }
    }
  }
  cell ("sg13g2_fill_1") {
    area : 1.8144;
  }
}
