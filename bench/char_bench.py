"""Liberty characterisation benchmark: every cell at tt, ss and ff in parallel (all cores, or $UXEL_JOBS),
into build/char/bench/; prints the ngspice seconds per cell per corner and the wall time.

  PDK=ihp-sg13g2 python3 bench/char_bench.py [CELL ...] [--jobs N]
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
os.environ.setdefault("PDK", "ihp-sg13g2")

from uxel import char, tech  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args()
    r = char.run(a.cells or None, jobs=a.jobs, out_dir=tech.BUILD / "char" / "bench")
    char.print_bench(r)
    for n in sorted(r["failed"]):
        print(f"FAIL {r['failed'][n]}")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
