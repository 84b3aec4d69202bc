import argparse


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out")
    ap.add_argument("--no-lvs", action="store_true")
    return ap.parse_args(argv)
