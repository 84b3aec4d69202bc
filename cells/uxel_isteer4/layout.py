# uxel_isteer4: one tail unit (VBN) steered to one of I0..I3 by S1, S0; EN = 0 parks it into VDD.
from uxel.bias import isteer4

isteer4(CELL, OUT)  # noqa: F821 (CELL, OUT from the runner)
