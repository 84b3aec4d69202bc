"""Step: the library overview docs/README.md, generated from every cell's measured status.

One row per cell: area, tail current, supply current, delay, swing, minimum input swing, clean/dirty per
check and per corner, and the matching kit cell's area and delay beside it where one exists.
"""
import json
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from liberty.parser import parse_liberty

from uxel import datasheet, spec as specmod, tech
from uxel.tech import FlowError

OUT = tech.ROOT / "docs" / "README.md"
# Uxel cell -> the kit cell a user would otherwise reach for
KIT_MATCH = {"uxel_cml2c_1": "sg13g2_buf_1", "uxel_cml2c_2": "sg13g2_buf_2", "uxel_cml2c_4": "sg13g2_buf_4",
             "uxel_cml2c_cmp_1": "sg13g2_buf_1", "uxel_c2cml_1": "sg13g2_buf_1", "uxel_c2cml_2": "sg13g2_buf_2",
             "uxel_c2cml_4": "sg13g2_buf_4", "uxel_c2cml_mux2_2": "sg13g2_mux2_2",
             "uxel_fill_1": "sg13g2_fill_1", "uxel_fill_2": "sg13g2_fill_2"}
SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VAR = "total_output_net_capacitance"
CAP_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
TIME_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}


class KitArc(NamedTuple):
    """One cell_rise/cell_fall table of a kit cell, read at its smallest input slew: the delay (ps) at each of
    its loads (pF)."""
    related: str
    kind: str
    slew_ps: float
    loads_pf: list
    delays_ps: list
    lib: str         # the Liberty it was read from


def _unit(library, key, table, lib):
    """The factor from the Liberty's `key` (capacitive_load_unit (1,pf) or time_unit "1ns") to table's unit."""
    v = library[key]
    if v is None:
        raise FlowError("-", lib, f"no {key}: the units of its tables are not known")
    if isinstance(v, list):      # capacitive_load_unit (1, pf)
        num, unit = (v + [None, None])[:2]
    else:
        m = re.fullmatch(r"([0-9.eE+-]+)\s*([a-zA-Z]+)", str(v).strip('" '))
        num, unit = (m.group(1), m.group(2)) if m else (None, None)
    try:
        return float(num) * table[str(unit).lower()]
    except (TypeError, ValueError, KeyError):
        raise FlowError("-", lib, f"{key} {v} not read (one of {sorted(table)} expected)") from None


def _floats(arr, what, name, lib):
    try:
        return [float(x) for x in arr]
    except (TypeError, ValueError):
        raise FlowError(name, lib, f"{what} not a list of numbers: {arr}") from None


def _array(group, key, what, name, lib):
    """group's array attribute key, as liberty-parser reads it; a ragged or unparsed one stops with the file."""
    if group[key] is None:
        raise FlowError(name, lib, f"{what}: no {key}")
    try:
        return group.get_array(key)
    except ValueError as e:
        raise FlowError(name, lib, f"{what}: {key} not read ({e})") from None


def _arc(tab, related, templates, cap, time, name, lib):
    """A KitArc from one cell_rise/cell_fall group: its axes named by its lu_table_template's variables (either
    order), its own index_1/index_2 where it has them, the template's otherwise."""
    what = f"{tab.group_name} of {related}"
    tpl = templates.get(str(tab.args[0]).strip('"') if tab.args else None)
    if tpl is None:
        raise FlowError(name, lib, f"{what}: template {tab.args} not in the Liberty, so its axes are not known")
    var = [str(tpl[f"variable_{i}"] or "").strip('"') for i in (1, 2)]
    if LOAD_VAR not in var or not any(v in SLEW_VARS for v in var):
        raise FlowError(name, lib, f"{what}: template {tab.args[0]} has variables {var}, not an input slew and "
                                   f"{LOAD_VAR}: no delay at a load")
    idx = []
    for i in (1, 2):
        g = tab if tab[f"index_{i}"] is not None else tpl
        idx.append(_floats(_array(g, f"index_{i}", what, name, lib)[0], f"{what}: index_{i}", name, lib))
    vals = [_floats(r, f"{what}: values", name, lib) for r in _array(tab, "values", what, name, lib)]
    if len(vals) != len(idx[0]) or any(len(r) != len(idx[1]) for r in vals):
        raise FlowError(name, lib, f"{what}: values are {len(vals)} x {[len(r) for r in vals]}, its indices "
                                   f"{len(idx[0])} x {len(idx[1])}")
    if any(b <= a for ix in idx for a, b in zip(ix, ix[1:])):
        raise FlowError(name, lib, f"{what}: an index not in rising order: {idx}")
    if var[0] == LOAD_VAR:       # load first: rows are loads, columns slews
        vals = [list(c) for c in zip(*vals)]
        idx = idx[::-1]
    # the smallest input slew (index in rising order): the first row
    return KitArc(related, tab.group_name, idx[0][0] * time, [x * cap for x in idx[1]], [v * time for v in vals[0]],
                  str(lib))


def kit_facts(names, lib=None):
    """{kit cell: (area, [KitArc])} from the kit's typical Liberty (lib). A name that the Liberty does not hold,
    a cell with an output pin but no cell_rise/cell_fall table, or a table whose units or axes are not known
    raises FlowError naming the file: a figure not read is not a '-' on the page. A cell without an output (a
    filler) has no arcs."""
    lib = Path(lib or kit_lib())
    library = parse_liberty(lib.read_text())
    cap = _unit(library, "capacitive_load_unit", CAP_PF, lib)
    time = _unit(library, "time_unit", TIME_PS, lib)
    templates = {str(t.args[0]).strip('"'): t for t in library.get_groups("lu_table_template") if t.args}
    out = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if name not in names:
            continue
        arcs, drives = [], False
        for pin in cell.get_groups("pin"):
            drives = drives or str(pin["direction"]).strip('"') == "output"
            for t in pin.get_groups("timing"):
                related = f"{str(t['related_pin']).strip(chr(34))}->{str(pin.args[0]).strip(chr(34))}"
                arcs += [_arc(tab, related, templates, cap, time, name, lib)
                         for kind in ("cell_rise", "cell_fall") for tab in t.get_groups(kind)]
        if drives and not arcs:
            raise FlowError(name, lib, "an output pin but no cell_rise/cell_fall table read")
        out[name] = (_floats([cell["area"]], "area", name, lib)[0], arcs)
    missing = sorted(set(names) - set(out))
    if missing:
        raise FlowError(missing[0], lib, f"kit cells {missing} not in the Liberty")
    return out


def kit_delay(name, arcs, load_pf):
    """The largest cell_rise/cell_fall (ps) of a kit cell's arcs at load_pf and each table's smallest input
    slew, interpolated linearly between the two loads of the table that hold it. A load outside a table's
    loads raises FlowError: the figure is not stretched past what the kit characterised. None for no arcs."""
    if not arcs:
        return None
    worst = None
    for a in arcs:
        lo, hi = a.loads_pf[0], a.loads_pf[-1]
        if not lo <= load_pf <= hi:
            raise FlowError(name, a.lib, f"{a.kind} of {a.related}: load {load_pf * 1e3:.4g} fF outside its "
                                         f"table's {lo * 1e3:.4g}..{hi * 1e3:.4g} fF")
        d = float(np.interp(load_pf, a.loads_pf, a.delays_ps))
        worst = d if worst is None else max(worst, d)
    return worst


def kit_lib():
    return tech.kit() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def uxel_lib():
    from uxel import char
    return char.LIB_DIR / f"{char.LIBS['tt']}.lib"


def pin_caps(lib=None):
    """{(cell, pin): capacitance pF} of a Uxel Liberty (the typical one by default)."""
    lib = Path(lib or uxel_lib())
    if not lib.exists():
        raise FlowError("-", lib, "no Uxel typical Liberty: the CML loads' input capacitance is not known")
    library = parse_liberty(lib.read_text())
    cap = _unit(library, "capacitive_load_unit", CAP_PF, lib)
    out = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["capacitance"] is not None:
                name = str(cell.args[0]).strip('"')
                c = _floats([pin["capacitance"]], f"pin {pin.args[0]} capacitance", name, lib)[0]
                out[(name, str(pin.args[0]).strip('"'))] = c * cap
    return out, lib


def bench_load(c, s, caps):
    """(pF, words) of the load that cell c's delays were measured into (uxel/sim.py's bench), or None for a
    cell the bench does not time. A CMOS output: [bench] cload_ff (the bench's default otherwise). A CML output
    pair: the CML input of the [bench] load cell, each side taken as that cell's AP or AN capacitance in the
    Uxel typical Liberty, the larger of the two (caps, from pin_caps). A cell with several outputs: the largest."""
    if s["kind"] != "cml":
        return None
    from uxel import sim
    p, b = s["pins"], s.get("bench", {})
    found = []
    if p["cmos_out"]:
        ff = float(b.get("cload_ff", sim.CLOAD * 1e15))
        found.append((ff * 1e-3, f"{ff:.1f}"))
    if p["cml_out"]:
        ld = b.get("load", "self")
        ld = c if ld == "self" else ld
        table, lib = caps
        got = [table.get((ld, q)) for q in ("AP", "AN")]
        if None in got:
            raise FlowError(c, lib, f"{ld} (the bench's CML load) has no capacitance on "
                                    f"{[q for q, v in zip(('AP', 'AN'), got) if v is None]}")
        found.append((max(got), f"{max(got) * 1e3:.1f} ({ld} input)"))
    return max(found, key=lambda x: x[0])


MIN_INPUT_STEP = "x_amplitude_sweep"     # the family check whose figure is the min input swing column
CHECKS = {"drc": "DRC", "abut": "abut", "ring": "ring", "lvs": "LVS", "sim_tt": "tt", "sim_ss": "ss"}   # the column's labels
BUILD_STEPS = {"spec": "spec", "netlist": "netlist", "layout": "layout", "pex": "extraction"}


def _fmt(v, nd=1):
    return "-" if v is None else (f"{v:.{nd}f}" if isinstance(v, float) else str(v))


def _figure(c, stp, st, step, key):
    """The figure key of step's record in a cell's status; FlowError when the step passed without it."""
    rec = st.get(step)
    d = (rec or {}).get("detail")
    v = d.get(key) if isinstance(d, dict) else None
    if v is None and rec is not None and rec.get("ok"):
        raise FlowError(c, stp, f"{step} passed without its {key}")
    return v


def row(c, s, st, stp, kit, load=None):
    """One cell's row from its spec s and status st (read from stp; {} when the cell was not built), with the
    load its delays were measured into (bench_load) and the matching kit cell's delay at that same load (kit:
    kit_facts). A check
    the cell's kind runs but the status does not hold reads 'not run' (a family check too, the cell's own or
    one borrowed from another cell: 'family not run', beside 'family FAIL' if another failed), and a step
    before the checks that failed reads FAIL; a figure that a passed check should have measured and did not
    raises FlowError (a '-' is for a check that did not pass or does not apply)."""
    gds = tech.BUILD / c / f"{c}.gds"
    w, h = datasheet.size(gds) if gds.exists() else (None, None)
    cml = s["kind"] == "cml"
    tt = {k: _figure(c, stp, st, "sim_tt", k) for k in ("supply_ua", "max_delay_ps")} if cml else {}
    ss = {"max_delay_ps": _figure(c, stp, st, "sim_ss", "max_delay_ps")} if cml else {}
    if cml and s["pins"]["cml_out"]:
        tt["min_swing_mv"] = _figure(c, stp, st, "sim_tt", "min_swing_mv")
    from uxel.flow import checks_of
    expected = checks_of(s)
    own = [k for k in expected if k.startswith("x_")]
    # the minimum input swing is the amplitude sweep's figure: a sweep that passed without it stops the page
    min_in = _figure(c, stp, st, MIN_INPUT_STEP, "min_input_swing_mv") if MIN_INPUT_STEP in own else None
    checks = []
    if st:
        for k, label in CHECKS.items():
            if k in st:
                checks.append(f"{label} {'ok' if st[k].get('ok') else 'FAIL'}")
            elif k in expected:
                checks.append(f"{label} not run")
        # any other step that failed (spec, netlist, layout, extraction): the checks after it did not run
        checks += [f"{BUILD_STEPS.get(k, k)} FAIL" for k, v in st.items()
                   if k not in CHECKS and not k.startswith("x_") and not v.get("ok")]
    lent = datasheet.borrowed(s, strict=False)
    # a family check of the cell's own, or one borrowed from another cell, that the status does not hold is
    # 'not run'; a failed one is not hidden by it
    ran = [st[k].get("ok") for k in st if k.startswith("x_")] + [rec.get("ok") for _, _, rec in lent if rec]
    if st:
        if not all(ran):
            checks.append("family FAIL")
        if any(k not in st for k in own) or any(rec is None for _, _, rec in lent):
            checks.append("family not run")
        elif ran and all(ran):
            checks.append("family ok")
    km = KIT_MATCH.get(c)
    ka, arcs = kit[km] if km else (None, [])
    if arcs and load is None:
        raise FlowError(c, stp, f"no bench load to read {km}'s delay at")
    kd = kit_delay(km, arcs, load[0]) if arcs else None
    return [c, _fmt(w * h if w else None), _fmt(s.get("tail", {}).get("current_ua")),
            _fmt(tt.get("supply_ua")), load[1] if load else "-", _fmt(tt.get("max_delay_ps")),
            _fmt(ss.get("max_delay_ps")), _fmt(tt.get("min_swing_mv")), _fmt(min_in),
            ", ".join(checks) or "not built", km or "-", _fmt(ka, 2), _fmt(kd)]


def rows(kit=None):
    kit = kit or kit_facts(set(KIT_MATCH.values()))
    caps = pin_caps()
    out = []
    for c in tech.cell_names():
        stp = tech.BUILD / c / "status.json"
        st = json.loads(stp.read_text()) if stp.exists() else {}
        s = specmod.load(c)
        out.append(row(c, s, st, stp, kit, bench_load(c, s, caps)))
    return out


HEAD = ["cell", "area um2", "tail uA", "supply uA (tt)", "load fF", "delay ps (tt)", "delay ps (ss)",
        "swing mV (tt)", "min input swing mV", "checks", "kit cell", "kit area um2", "kit delay ps (typ, same load)"]


def kit_words(kit):
    """The page's sentence on how the kit delays were read (kit: kit_facts): the input slews of the tables read,
    and what the Uxel benches' edges are between the Liberty's slew thresholds."""
    from uxel import sim
    libs = {a.lib for _, arcs in kit.values() for a in arcs}
    if len(libs) != 1:
        raise FlowError("-", ", ".join(sorted(libs)) or "-", "the kit delays are not read from one Liberty")
    library = parse_liberty(Path(libs.pop()).read_text())
    th = [float(library[k]) if library[k] is not None else d for k, d in
          (("slew_lower_threshold_pct_rise", 20.0), ("slew_upper_threshold_pct_rise", 80.0))]
    slews = sorted({round(a.slew_ps, 2) for _, arcs in kit.values() for a in arcs})
    return (f"Kit figures come from the kit's typical Liberty: the largest cell_rise/cell_fall over the cell's "
            f"arcs at each table's smallest input slew ({', '.join(f'{x:g}' for x in slews)} ps, "
            f"{th[0]:g}-{th[1]:g} %; the Uxel benches' {sim.EDGE * 1e12:g} ps ramps take "
            f"{sim.EDGE * 1e12 * (th[1] - th[0]) / 100:g} ps between those thresholds), interpolated linearly "
            f"at the load in the row's load column, the one the Uxel delays were measured into: a CMOS output's "
            f"capacitor, or for a CML output pair one input of the bench's load cell, as its AP/AN capacitance in "
            f"the Uxel typical Liberty (the kit cell drives that capacitance; the Uxel cell drives the load "
            f"cell's extracted netlist).")


def kit_buffers():
    """The CML->CMOS converters beside the kit buffers at one load, from each converter's kit comparison run."""
    fmt = lambda v: "missed edge" if v is None else f"{v:.0f}"  # noqa: E731
    rows = []
    for c in tech.cell_names():
        f = tech.BUILD / c / "family" / "kit_row.json"
        if f.exists():
            r = json.loads(f.read_text())
            rows.append([r["cell"], f"{r['area']:.1f}", fmt(r["delay"]), r["kit"], f"{r['kit_area']:.1f}",
                         fmt(r["kit_delay"])])
        elif any(e.endswith(":kit_compare") for e in specmod.extra_checks(specmod.load(c))):
            # its comparison did not run (or stopped): said in its row, not left out of the table
            rows.append([c, "-", f"not measured: no {f.relative_to(tech.ROOT) if f.is_relative_to(tech.ROOT) else f}",
                         "-", "-", "-"])
    if not rows:
        return ""
    return ("\n## CML->CMOS converters beside the kit's buffers (20 fF, tt)\n\nSame load and corner for both: Uxel "
            "extracted (Magic, C) with a 300 mV CML input; kit from its spice netlist (no layout parasitics) with "
            "a rail-to-rail input; 30 ps input edges, worst of four edges (the converters' kit comparison check).\n\n"
            + datasheet.table(["Uxel cell", "area (um2)", "worst delay (ps)", "kit cell", "area (um2)",
                               "worst delay (ps)"], rows) + "\n")


def write(out=OUT):
    kit = kit_facts(set(KIT_MATCH.values()))
    text = ("# Uxel library overview\n\nGenerated by `make` from the measured results of every cell "
            "(docs/datasheets/ has one page per cell); do not edit. Delays and swings are after Magic "
            "extraction, tt = mos_tt/res_typ 1.2 V 25 C, ss = mos_ss/res_wcs 1.08 V 125 C. "
            + kit_words(kit) + "\n\n" + datasheet.table(HEAD, rows(kit)) + "\n" + kit_buffers())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


if __name__ == "__main__":
    print(f"wrote {write()}")
    sys.exit(0)
