"""Step: run a cell's layout.py (klayout.db + the kit's SG13_dev PCells) -> build/<cell>/<cell>.gds."""
from pathlib import Path

from uxel import tech
from uxel.proc import run
from uxel.tech import FlowError

RUNNER = Path(__file__).with_name("run_layout.py")


def build(cell, script=None, out=None):
    script = Path(script or tech.CELLS / cell / "layout.py")
    out = Path(out or tech.BUILD / cell / f"{cell}.gds")
    if not script.exists():
        raise FlowError(cell, script, "layout.py missing")
    tmp = out.with_suffix(".gds.tmp")
    tmp.unlink(missing_ok=True)
    log = out.parent / "layout.log"
    # the kit's PCell library preprocesses modules into $TMPDIR under fixed names: give each run its own
    env = tech.kit_env()
    env["TMPDIR"] = str((out.parent / "tmp").resolve())
    Path(env["TMPDIR"]).mkdir(parents=True, exist_ok=True)
    rc = run(cell, [tech.tool("klayout"), "-zz", "-r", RUNNER, "-rd", f"script={script.resolve()}",
                    "-rd", f"cell={cell}", "-rd", f"out={tmp.resolve()}"],
             out.parent, log, timeout=300, check=False, env=env)
    if rc != 0 or not tmp.exists():
        msg = [ln for ln in log.read_text(errors="replace").splitlines() if "LAYOUT-ERROR" in ln]
        cause = msg[0].split("LAYOUT-ERROR ", 1)[1] if msg else f"klayout exit {rc}, see {log}"
        raise FlowError(cell, script, f"layout script failed: {cause}")
    tmp.replace(out)   # an earlier good GDS is only replaced by a new good one
    return out
