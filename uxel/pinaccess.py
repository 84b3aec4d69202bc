"""Check: OpenROAD's pin access analysis on the kit's tech LEF tracks counts the on-grid Metal2 access
points of every signal pin of every cell, placed at R0 and at MX; each must offer at least two."""
import re
import sys
from pathlib import Path

from uxel import lef as leflib
from uxel import spec as specmod
from uxel import proc, tech
from uxel.proc import run
from uxel.tech import FlowError

MIN_POINTS = 2

TCL = """read_lef {tech_lef}
read_lef {kit_lef}
read_lef {uxel_lef}
read_verilog pa.v
link_design pa_top
initialize_floorplan -site CoreSite -additional_sites UxelDoubleSite -die_area {{0 0 {dw} {dh}}} -core_area {{{mx} {my} {cw} {ch}}}
make_tracks
set block [ord::get_db_block]
{place}
set_routing_layers -signal Metal2-Metal5
# one signal pin connected at a time: pin_access then reports that pin's valid via (Metal2) access points
set items {{}}
foreach inst [$block getInsts] {{
  foreach it [$inst getITerms] {{
    set mt [$it getMTerm]
    if {{[$mt getSigType] eq "POWER" || [$mt getSigType] eq "GROUND"}} continue
    lappend items [list $it [$it getNet]]
    $it disconnect
  }}
}}
foreach item $items {{
  set it [lindex $item 0]
  $it connect [lindex $item 1]
  puts "PIN [[$it getInst] getName] [[$it getInst] getOrient] [[$it getMTerm] getName]"
  pin_access -verbose 1
  $it disconnect
}}
exit
"""


def _one(cell, W, sig, lef, run_dir):
    """OpenROAD run for one cell placed at R0 (first double row) and MX (second double row)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    mx, my = 4.8, tech.CELL_H
    v, place = ["module pa_top();"], []
    for orient, dy in (("R0", 0.0), ("MX", tech.CELL_H)):
        name = f"u_{orient}"
        if sig:
            v.append(f"  wire {', '.join(f'n_{name}_{p}' for p in sig)};")
        v.append(f"  {cell} {name} ({', '.join(f'.{p}(n_{name}_{p})' for p in sig)});")
        place.append(f"set i [$block findInst {name}]; $i setOrient {orient}; "
                     f"$i setLocation {round(mx * 1000)} {round((my + dy) * 1000)}; $i setPlacementStatus PLACED")
    v.append("endmodule")
    (run_dir / "pa.v").write_text("\n".join(v) + "\n")
    cw = mx + (int(W / tech.SITE_W) + 4) * tech.SITE_W
    ch = my + 3 * tech.CELL_H
    kit_lef = tech.kit() / "libs.ref" / "sg13g2_stdcell" / "lef"
    (run_dir / "pa.tcl").write_text(TCL.format(
        tech_lef=kit_lef / "sg13g2_tech.lef", kit_lef=kit_lef / "sg13g2_stdcell.lef", uxel_lef=Path(lef).resolve(),
        dw=cw + mx, dh=ch + my, mx=mx, my=my, cw=cw, ch=ch, place="\n".join(place)))
    run(cell, [tech.tool("openroad"), "-no_init", "-exit", "pa.tcl"], run_dir, run_dir / "openroad.log",
        timeout=900, what="openroad pin access")
    log = run_dir / "openroad.log"
    expected = {(o, p) for o in ("R0", "MX") for p in sig}
    return {(cell,) + k: n for k, n in access_counts(log.read_text(errors="replace"), expected, log, cell).items()}


COUNT = "#stdCellValidViaAp"


def access_counts(text, expected, log, cell):
    """{(orient, pin): valid via access points} from the text of a pin access log (pa.tcl: a line "PIN <inst>
    <orient> <pin>", then pin_access's statistics for that one pin). Every (orient, pin) of expected must have
    exactly one count, followed by #stdCellPinCnt = 1 (pin_access saw that pin alone); a pin not seen, a count
    or pin count missing or outside a PIN block, an error line, or a PIN, count or pin count line that does
    not read raises FlowError naming the log and the pin or the line."""
    counts, cur, last = {}, None, None
    for i, ln in enumerate(text.splitlines(), 1):
        t = ln.split()
        if ln.startswith("[ERROR"):
            raise FlowError(cell, log, f"line {i}: {ln.strip()}")
        if t[:1] == ["PIN"]:
            if len(t) != 4:
                raise FlowError(cell, log, f"line {i}: cannot read {ln.strip()!r}")
            key = (t[2], t[3])
            if key not in expected:
                raise FlowError(cell, log, f"line {i}: {key[0]} {key[1]} is not one of the signal pins "
                                f"{' '.join(sorted({p for _, p in expected}))}")
            if cur is not None:
                raise FlowError(cell, log, f"{cur[0]} {cur[1]}: no {COUNT} count after its PIN line "
                                f"(next PIN at line {i})")
            if last is not None:
                raise FlowError(cell, log, f"{last[0]} {last[1]}: no #stdCellPinCnt after its count "
                                f"(next PIN at line {i})")
            if key in counts:
                raise FlowError(cell, log, f"line {i}: {key[0]} {key[1]} analysed twice")
            cur, last = key, None
        elif ln.startswith(COUNT):
            m = re.fullmatch(COUNT + r"\s*=\s*(\d+)\s*", ln)
            if not m:
                raise FlowError(cell, log, f"line {i}: cannot read {ln.strip()!r}")
            if cur is None:
                raise FlowError(cell, log, f"line {i}: a {COUNT} count outside a PIN block")
            counts[cur] = int(m.group(1))
            cur, last = None, cur
        elif ln.startswith("#stdCellPinCnt"):
            m = re.fullmatch(r"#stdCellPinCnt\s*=\s*(\d+)\s*", ln)
            if not m:
                raise FlowError(cell, log, f"line {i}: cannot read {ln.strip()!r}")
            if cur is not None:
                raise FlowError(cell, log, f"{cur[0]} {cur[1]}: no {COUNT} count after its PIN line "
                                f"(#stdCellPinCnt at line {i})")
            if last is None:
                raise FlowError(cell, log, f"line {i}: #stdCellPinCnt outside a PIN block")
            if int(m.group(1)) != 1:
                raise FlowError(cell, log, f"line {i}: {last[0]} {last[1]}: pin_access analysed {m.group(1)} pins, "
                                "not that pin alone")
            last = None
    if cur is not None:
        raise FlowError(cell, log, f"{cur[0]} {cur[1]}: no {COUNT} count after its PIN line (end of the log)")
    if last is not None:
        raise FlowError(cell, log, f"{last[0]} {last[1]}: no #stdCellPinCnt after its count (end of the log)")
    missing = sorted(expected - set(counts))
    if missing:
        raise FlowError(cell, log, f"no PIN line for {', '.join(f'{o} {p}' for o, p in missing)}")
    return counts


def run_check(cells=None, lef=None, run_dir=None):
    """{(cell, orient, pin): valid Metal2 (via) access points}, cells in parallel."""
    cells = cells or [c for c in tech.cell_names() if specmod.load(c)["kind"] != "fill"]
    lef = Path(lef or leflib.LEF)
    run_dir = Path(run_dir or tech.BUILD / "pinaccess")
    macros = leflib.parse(lef)
    res = {}
    with proc.threads(max(1, min(len(cells), tech.cores()))) as ex:
        futs = []
        for cell in cells:
            m = macros[cell]
            sig = sorted(p for p, d in m["pins"].items() if d["use"] not in ("POWER", "GROUND"))
            futs.append(ex.submit(_one, cell, m["size"][0], sig, lef, run_dir / cell))
        for f in futs:
            res.update(f.result())
    return res


def main():
    res = run_check()
    bad = {k: n for k, n in res.items() if n < MIN_POINTS}
    for (cell, orient, pin), n in sorted(res.items()):
        print(f"{cell:24s} {orient:3s} {pin:5s} {n:3d}{'  < 2' if n < MIN_POINTS else ''}")
    print(f"pin access: {len(res)} pins, {len(bad)} under {MIN_POINTS} access points")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
