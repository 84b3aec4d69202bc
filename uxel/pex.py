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
    return out
