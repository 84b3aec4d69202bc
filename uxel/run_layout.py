"""Runner for a cell's layout.py inside `klayout -zz` (the SG13_dev PCells need the KLayout app).

klayout -zz -r uxel/run_layout.py -rd script=cells/X/layout.py -rd cell=X -rd out=build/X/X.gds
"""
import runpy
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
try:
    runpy.run_path(script, init_globals={"CELL": cell, "OUT": out}, run_name="__main__")  # noqa: F821
except SystemExit:
    raise
except BaseException as e:  # one line naming the file and the cause, then a non-zero exit
    tb = traceback.extract_tb(e.__traceback__)
    where = next((f"{t.filename}:{t.lineno}" for t in reversed(tb) if t.filename.endswith("layout.py")), script)  # noqa: F821
    sys.stderr.write(f"LAYOUT-ERROR {where}: {type(e).__name__}: {e}\n")
    sys.exit(3)
