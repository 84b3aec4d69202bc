# uxel_bias_replica: half-scale replica of a uxel_cmlbuf_1 half circuit in a loop, swing = 0.3 * VDD.
from uxel.bias import bias_replica

bias_replica(CELL, OUT)  # noqa: F821 (CELL, OUT from the runner)
