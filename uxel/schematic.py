"""Step: netlist a cell's xschem schematic in batch (LVS form: M/R device lines)."""
import re
from pathlib import Path

from uxel import tech
from uxel.proc import run
from uxel.tech import FlowError


def netlist(cell, sch=None, out_dir=None):
    """cells/<cell>/<cell>.sch -> build/<cell>/<cell>.spice (subckt <cell>)."""
    sch = sch or tech.CELLS / cell / f"{cell}.sch"
    out_dir = out_dir or tech.BUILD / cell
    if not sch.exists():
        raise FlowError(cell, sch, "schematic missing")
    out = out_dir / f"{sch.stem}.spice"
    tmp_dir = out_dir / "xschem"
    tmp = tmp_dir / out.name
    tmp_dir.mkdir(parents=True, exist_ok=True)
    tmp.unlink(missing_ok=True)
    # xschem rewrites $HOME/.xschem/recent_files on every run: parallel runs sharing it failed now and then
    # (exit 1, empty log), so each run gets its own HOME
    home = tmp_dir / "home"
    home.mkdir(exist_ok=True)
    env = dict(tech.kit_env(), HOME=str(home))
    run(cell, [tech.tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", tech.kit_tech() / "xschem" / "xschemrc",
               "-o", tmp_dir, "--tcl", "set top_is_subckt 1; set lvs_netlist 1", Path(sch).resolve()],
        tmp_dir, tmp_dir / "xschem.log", timeout=60, env=env, what="xschem")
    if not tmp.exists():
        raise FlowError(cell, sch, "xschem wrote no netlist (schematic does not netlist)")
    text = tmp.read_text()
    if not re.search(rf"^\.subckt {re.escape(sch.stem)}\b", text, re.M | re.I):
        raise FlowError(cell, sch, f"netlist has no .subckt {sch.stem}")
    miss = re.search(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.M)
    if miss:
        raise FlowError(cell, sch, f"symbol {miss.group(2)} of {miss.group(1)} not found (schematic does not netlist)")
    if "expr_eng" in text or "@" in text:
        raise FlowError(cell, sch, "netlist holds unevaluated parameters (give rppd 'value' directly)")
    tmp.replace(out)   # an earlier good netlist is only replaced by a new good one
    return out


def subckt_pins(path, name):
    text = path.read_text()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise FlowError(name, path, f"no .subckt {name}")
    return [p for p in m.group(1).split() if "=" not in p]
