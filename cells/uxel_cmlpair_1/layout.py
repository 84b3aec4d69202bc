# uxel_cmlpair_1: tail-less CML pair (the pair of uxel_cmlbuf_1), tail current in on T, open drains ZP/ZN.
from uxel.cmlsel import cmlpair

cmlpair(CELL, OUT)  # noqa: F821 (CELL, OUT from the runner)
