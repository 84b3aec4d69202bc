"""Step: Magic extraction with coupling capacitance (C) -> build/<cell>/<cell>.pex.spice.

Magic 8.3.629 is older than 8.3.679 and overestimates sidewall capacitance: extracted delays lean slow."""
from pathlib import Path

from uxel import tech
from uxel.proc import run
from uxel.tech import FlowError

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def extract(cell, gds, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.pex.spice"
    out.unlink(missing_ok=True)
    tcl = out_dir / "extract.tcl"
    tcl.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell, out=out.name))
    run(cell, [tech.tool("magic"), "-dnull", "-noconsole", "-rcfile",
               tech.kit_tech() / "magic" / "ihp-sg13g2.magicrc", tcl.name],
        out_dir, out_dir / "magic.log", timeout=300, what="magic")
    if not out.exists() or ".subckt" not in out.read_text():
        raise FlowError(cell, out_dir / "magic.log", "Magic wrote no extracted netlist")
    out.write_text(canonical(out.read_text()))
    return out


def canonical(text):
    """Magic writes the same devices and coupling capacitors in an order that varies from run to run; sort
    them (capacitor nodes in order) and renumber, so that the simulation, to the last bit, depends only on
    what was extracted."""
    lines = text.splitlines()
    if any(ln.startswith("+") for ln in lines):
        return text                       # continuation lines: leave the netlist as it is

    def cap(ln):
        f = ln.split()
        return ln[:1] in "Cc" and len(f) >= 4

    def dev(ln):
        return ln[:1] in "Xx" and len(ln.split()) >= 3
    caps = sorted((*sorted(ln.split()[1:3]), " ".join(ln.split()[3:])) for ln in lines if cap(ln))
    devs = sorted(ln.split(None, 1)[1] for ln in lines if dev(ln))
    out, ci, di = [], iter(caps), iter(devs)
    for ln in lines:
        if cap(ln):
            a, b, v = next(ci)
            out.append(f"C{len([x for x in out if x.startswith('C')])} {a} {b} {v}")
        elif dev(ln):
            out.append(f"X{len([x for x in out if x.startswith('X')])} {next(di)}")
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def current(cell):
    """The flow's own extraction build/<cell>/pex/<cell>.pex.spice if it is up to date, else None. Up to date:
    the cell's last flow run built its layout and extraction without error (status.json), and the extraction
    is newer than its GDS and than every source it comes from (cells/<cell>/, uxel/*.py)."""
    import json
    d = tech.BUILD / cell
    out, gds, st = d / "pex" / f"{cell}.pex.spice", d / f"{cell}.gds", d / "status.json"
    try:
        status = json.loads(st.read_text())
        if not all(status.get(k, {}).get("ok") for k in ("layout", "pex")):
            return None
        t = out.stat().st_mtime
        srcs = [gds, *(p for p in (tech.CELLS / cell).rglob("*") if p.is_file()),
                *Path(__file__).parent.glob("*.py")]
        return out if all(p.stat().st_mtime <= t for p in srcs) else None
    except (OSError, ValueError):
        return None
