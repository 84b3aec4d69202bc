// uxel_fill_8: double-height fill cell, no logic.
module uxel_fill_8 ();
endmodule
