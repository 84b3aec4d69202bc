def offset_deck(pex, libs, n, seed, imbalance=None):
    return pex, libs, n, seed, imbalance


def offset_mc(cell, run_dir, pex, mos, res, n=200, seed=1, imbalance=None, name=None):
    return offset_deck(pex, [], n, seed, imbalance), name


def offset_report(run_dir):
    return offset_mc("c", run_dir, "p", True, True, n=200, seed=1)
