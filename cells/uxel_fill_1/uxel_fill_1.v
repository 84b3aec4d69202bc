// uxel_fill_1: double-height fill cell, no logic.
module uxel_fill_1 ();
endmodule
