# uxel_cmlbuf_4: CML buffer, 400 uA tail, 900 ohm rppd loads (about 0.36 V single-ended swing).
from uxel.cml import cmlbuf

cmlbuf(CELL, n=4, r_load=900.0, w_res=0.8, out=OUT)  # noqa: F821 (CELL, OUT from the runner)
