OUT = "build/block"


def run_flow(out=OUT, lef_override=None, steps=("drc", "lvs", "sta"), report=True, check_lef=True, quiet=False,
             exclude=()):
    return out, lef_override, steps, report, check_lef, quiet, exclude


def main(a):
    return run_flow(a.out, exclude=a.exclude)
