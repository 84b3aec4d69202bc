# uxel_cmlload_1: the two 3600 ohm rppd loads of uxel_cmlbuf_1, VDD -> ZP and VDD -> ZN.
from uxel.cmlsel import cmlload

cmlload(CELL, OUT)  # noqa: F821 (CELL, OUT from the runner)
