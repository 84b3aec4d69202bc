"""Step: the library overview docs/README.md, generated from every cell's measured status.

One row per cell: area, tail current, supply current, delay, swing, minimum input swing, clean/dirty per
check and per corner, and the matching kit cell's area and delay beside it where one exists.
"""
import json
import sys

from liberty.parser import parse_liberty

from uxel import datasheet, spec as specmod, tech
from uxel.tech import FlowError

OUT = tech.ROOT / "docs" / "README.md"
# Uxel cell -> the kit cell a user would otherwise reach for
KIT_MATCH = {"uxel_cml2c_1": "sg13g2_buf_1", "uxel_cml2c_2": "sg13g2_buf_2", "uxel_cml2c_4": "sg13g2_buf_4",
             "uxel_cml2c_cmp_1": "sg13g2_buf_1", "uxel_c2cml_1": "sg13g2_buf_1", "uxel_c2cml_2": "sg13g2_buf_2",
             "uxel_c2cml_4": "sg13g2_buf_4", "uxel_c2cml_mux2_2": "sg13g2_mux2_2",
             "uxel_fill_1": "sg13g2_fill_1", "uxel_fill_2": "sg13g2_fill_2"}
KIT_LOAD_PF = 0.01   # kit delay read from the kit's typical Liberty at 10 fF and its smallest input slew


def kit_facts(names, lib=None):
    """{kit cell: (area, delay ps)} from the kit's typical Liberty (lib). A name that the Liberty does not hold,
    or a cell with an output pin but no cell_rise/cell_fall table, raises FlowError naming the file: a figure
    not read is not a '-' on the page. A cell without an output (a filler) has no delay (None)."""
    lib = lib or tech.kit() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    library = parse_liberty(lib.read_text())
    out = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if name not in names:
            continue
        area = float(cell["area"])
        delay, drives = None, False
        for pin in cell.get_groups("pin"):
            drives = drives or str(pin["direction"]).strip('"') == "output"
            for t in pin.get_groups("timing"):
                vals = []
                for kind in ("cell_rise", "cell_fall"):
                    for tab in t.get_groups(kind):
                        idx2 = [float(v) for v in tab.get_array("index_2")[0]]
                        rows = tab.get_array("values")
                        j = min(range(len(idx2)), key=lambda i: abs(idx2[i] - KIT_LOAD_PF))
                        vals.append(float(rows[0][j]))
                if vals:
                    delay = max(delay or 0.0, max(vals) * 1000)
        if drives and delay is None:
            raise FlowError(name, lib, "an output pin but no cell_rise/cell_fall table read")
        out[name] = (area, delay)
    missing = sorted(set(names) - set(out))
    if missing:
        raise FlowError(missing[0], lib, f"kit cells {missing} not in the Liberty")
    return out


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


def row(c, s, st, stp, kit):
    """One cell's row from its spec s and status st (read from stp; {} when the cell was not built). A check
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
    ka, kd = kit[km] if km else (None, None)
    return [c, _fmt(w * h if w else None), _fmt(s.get("tail", {}).get("current_ua")),
            _fmt(tt.get("supply_ua")), _fmt(tt.get("max_delay_ps")), _fmt(ss.get("max_delay_ps")),
            _fmt(tt.get("min_swing_mv")), _fmt(min_in), ", ".join(checks) or "not built",
            km or "-", _fmt(ka, 2), _fmt(kd)]


def rows():
    kit = kit_facts(set(KIT_MATCH.values()))
    out = []
    for c in tech.cell_names():
        stp = tech.BUILD / c / "status.json"
        st = json.loads(stp.read_text()) if stp.exists() else {}
        out.append(row(c, specmod.load(c), st, stp, kit))
    return out


HEAD = ["cell", "area um2", "tail uA", "supply uA (tt)", "delay ps (tt)", "delay ps (ss)", "swing mV (tt)",
        "min input swing mV", "checks", "kit cell", "kit area um2", "kit delay ps (typ, 10 fF)"]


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
    text = ("# Uxel library overview\n\nGenerated by `make` from the measured results of every cell "
            "(docs/datasheets/ has one page per cell); do not edit. Delays and swings are after Magic "
            "extraction, tt = mos_tt/res_typ 1.2 V 25 C, ss = mos_ss/res_wcs 1.08 V 125 C. Kit figures come "
            "from the kit's typical Liberty (largest of cell_rise/cell_fall at its first slew index and "
            "the load index nearest 10 fF).\n\n" + datasheet.table(HEAD, rows()) + "\n" + kit_buffers())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


if __name__ == "__main__":
    print(f"wrote {write()}")
    sys.exit(0)
