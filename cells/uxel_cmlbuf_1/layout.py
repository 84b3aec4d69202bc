# uxel_cmlbuf_1: CML buffer, 100 uA tail, 3600 ohm rppd loads (about 0.36 V single-ended swing).
from uxel.cml import cmlbuf

cmlbuf(CELL, n=1, r_load=3600.0, w_res=0.5, out=OUT)  # noqa: F821 (CELL, OUT from the runner)
