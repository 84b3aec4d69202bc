# uxel_c2cml_en_2: CMOS A -> CML Z with a CMOS enable EN, 200 uA tail, 1800 ohm rppd loads. EN low steers the tail
# into a dummy device to VDD (not through the loads): both outputs high.
from uxel.c2cml import c2cml_en

c2cml_en(CELL, n=2, r_load=1800.0, w_res=0.5, out=OUT, ng_pair=6, ng_en=8, ng_inv_a=4)  # noqa: F821 (CELL, OUT from the runner)
