// uxel_fill_4: double-height fill cell, no logic.
module uxel_fill_4 ();
endmodule
