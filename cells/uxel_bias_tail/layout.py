# uxel_bias_tail: IREF (25 uA drawn out of the pin) -> rppd-degenerated PMOS mirror 1:2 -> VBN diode.
from uxel.bias import bias_tail

bias_tail(CELL, OUT)  # noqa: F821 (CELL, OUT from the runner)
