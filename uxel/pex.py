"""Step: Magic extraction with coupling capacitance (C) -> build/<cell>/<cell>.pex.spice.

Magic 8.3.629 is older than 8.3.679 and overestimates sidewall capacitance: extracted delays lean slow."""
import os
import re
import threading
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
    check_extracted(cell, out)
    out.write_text(canonical(out.read_text()))
    return out


def check_extracted(cell, path):
    """The extraction at path holds .subckt cell with at least one device line; FlowError naming it otherwise
    (for a layout whose devices it does not recognise, Magic writes the subckt with its pins and wiring
    capacitors alone, and exits 0)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise FlowError(cell, path, f"no .subckt {cell} ... .ends in the extraction")
    if not re.search(r"^[Xx]\S*\s", m.group(0), re.M):
        raise FlowError(cell, path, f"the extraction of {cell} holds no device")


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


MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


_SD = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def _mos_key(f):
    """One key for a MOSFET line and for its twin with drain and source (and their areas and perimeters)
    exchanged: the kit's PSP model is symmetric in drain and source."""
    params = dict(w.split("=", 1) for w in f[6:])
    a = (f[1], f[2], f[3], f[4], f[5], tuple(sorted(params.items())))
    b = (f[3], f[2], f[1], f[4], f[5], tuple(sorted((_SD.get(k, k), v) for k, v in params.items())))
    return min(a, b)


def merge_parallel(text):
    """For simulation: MOSFETs that Magic wrote as one line per finger, between the same four nets (drain and
    source either way round) with the same size, areas and perimeters, become one line with m = their number
    (the kit's subckt hands m to the model's mult, which scales every current and charge). The circuit is the
    same; each model and its kit parameters are evaluated once instead of once a finger, which halves a
    converter's simulation time. Deterministic: the first line of each group keeps its place and its
    orientation. Not for Monte Carlo (one mismatch draw would serve N fingers) nor for a check that names
    devices: those read the extraction itself."""
    first, count, out = {}, {}, []
    for ln in text.splitlines():
        f = ln.split()
        if (ln[:1] in "Xx" and len(f) >= 6 and f[5] in MOS and all("=" in w for w in f[6:])
                and not any(w.startswith("m=") for w in f[6:])):
            key = _mos_key(f)
            if key in first:
                count[key] += 1
                continue
            first[key], count[key] = len(out), 1
        out.append(ln)
    for key, i in first.items():
        if count[key] > 1:
            out[i] = f"{out[i]} m={count[key]}"
    return "\n".join(out) + "\n"


def merged(path):
    """The extraction at path with parallel fingers merged (merge_parallel), written beside it as
    <cell>.sim.spice (atomically: corners run side by side); returns its path."""
    path = Path(path)
    out = path.with_name(path.name.replace(".pex.spice", "") + ".sim.spice")
    text = merge_parallel(path.read_text())
    if not out.exists() or out.read_text() != text:
        tmp = out.with_name(f"{out.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        os.replace(tmp, out)
    return out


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
