from uxel import bias, block


def test_lef(tmp_path, bad):
    block.run_flow(out=tmp_path, lef_override=bad, check_lef=False, steps=("lvs",), report=False, quiet=True,
                   exclude=["x"])


def test_offset(tmp_path, px):
    bias.offset_mc("c", tmp_path, px, True, True, imbalance=("R1", 2.0), name="damaged")
