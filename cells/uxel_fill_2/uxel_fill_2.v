// uxel_fill_2: double-height fill cell, no logic.
module uxel_fill_2 ();
endmodule
