# uxel_cmlbuf_2: CML buffer, 200 uA tail, 1800 ohm rppd loads (about 0.36 V single-ended swing).
from uxel.cml import cmlbuf

cmlbuf(CELL, n=2, r_load=1800.0, w_res=0.5, out=OUT)  # noqa: F821 (CELL, OUT from the runner)
