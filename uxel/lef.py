"""Step: LEF from the built layouts (lib/uxel.lef), and our own LEF checks.

Written from build/<cell>/<cell>.gds with klayout.db:
  * SITE UxelDoubleSite 0.48 x 7.56, SYMMETRY X Y: every Uxel cell has VSS on both outer rails and VDD in
    the centre, so every orientation keeps VDD off the outer rails;
  * MACRO CLASS CORE, SITE UxelDoubleSite, SIZE from prBoundary; PINs are the labelled pin shapes
    (Metal1.pin / Metal2.pin with a label on .text), USE POWER/GROUND for VDD/VSS, ANALOG for the bias pin,
    SIGNAL otherwise; ANTENNAGATEAREA / ANTENNADIFFAREA summed over the devices of the Magic extraction
    of the same layout; OBS = all other metal (Metal1 to TopMetal1).
Checks (check_lef): outer rails VSS and centre rail VDD, the bias pin on the fixed Metal2 track and never over
a rail, every pin of the spec present, and every LEF pin rectangle equal to a pin shape of the same name in the
layout.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

from uxel import spec as specmod
from uxel import tech
from uxel.tech import FlowError

LEF = tech.ROOT / "lib" / "uxel.lef"
OBS_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
              "TopMetal1": (126, 0)}
PIN_LAYERS = {"Metal1": ("Metal1.pin", "Metal1.text"), "Metal2": ("Metal2.pin", "Metal2.text")}


def f3(v):
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _read(gds):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def pins_from_layout(gds):
    """{net: [(layer, (x1, y1, x2, y2)), ...]} in um: the pin-layer shapes that hold a label of that net."""
    ly, top = _read(gds)
    out = {}
    for layer, (pin_l, text_l) in PIN_LAYERS.items():
        pins = [s.bbox() for s in top.shapes(ly.layer(*tech.L[pin_l])).each() if s.is_box() or s.is_polygon()]
        for s in top.shapes(ly.layer(*tech.L[text_l])).each():
            if not s.is_text():
                continue
            p = s.text.trans.disp
            for b in pins:
                if b.contains(db.Point(p.x, p.y)):
                    r = (layer, tuple(round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)))
                    lst = out.setdefault(s.text_string, [])
                    if r not in lst:
                        lst.append(r)
    return out


def boundary(gds):
    ly, top = _read(gds)
    b = db.Region(top.begin_shapes_rec(ly.layer(*tech.L["prBoundary"]))).bbox()
    return round(b.width() * ly.dbu, 3), round(b.height() * ly.dbu, 3)


def obstructions(gds, pins):
    ly, top = _read(gds)
    obs = []
    for layer in OBS_LAYERS:
        li = ly.find_layer(*OBS_LAYERS[layer])
        if li is None:
            continue
        r = db.Region(top.begin_shapes_rec(li)).merged()
        for net, shapes in pins.items():
            for lay, (x1, y1, x2, y2) in shapes:
                if lay == layer:
                    r -= db.Region(db.Box(*(round(v / ly.dbu) for v in (x1, y1, x2, y2))))
        boxes = []
        for poly in r.merged().each():
            for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                b = t.bbox()
                boxes.append(tuple(round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)))
        obs.append((layer, sorted(boxes)))
    return obs


def antenna(pex, cell):
    """{net: (gate_area, diff_area)} um2 from the Magic extraction (X lines with w, l, ad, as). A MOS line
    without one of them raises FlowError naming the file: a size that is not read is not zero."""
    text = re.sub(r"\n\+", " ", Path(pex).read_text())
    res = {}

    def num(params, k, ln):
        m = re.search(rf"\b{k}=([0-9.eE+-]+)([munpf]?)(?=\s|$)", params)
        if not m:
            raise FlowError(cell, pex, f"no {k}= in the device line '{ln.strip()[:120]}'")
        try:
            return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]
        except ValueError:
            raise FlowError(cell, pex, f"{k}={m.group(1)} is not a number in '{ln.strip()[:120]}'") from None

    for ln in text.splitlines():
        t = ln.split()
        if not t or not t[0].upper().startswith("X") or len(t) < 6 or "mos" not in t[5]:
            continue
        d, g, s = t[1], t[2], t[3]
        params = " ".join(t[6:])
        w, l = num(params, "w", ln) * 1e6, num(params, "l", ln) * 1e6
        ad, as_ = num(params, "ad", ln) * 1e12, num(params, "as", ln) * 1e12
        res.setdefault(g, [0.0, 0.0])[0] += w * l
        res.setdefault(d, [0.0, 0.0])[1] += ad
        res.setdefault(s, [0.0, 0.0])[1] += as_
    return res


def macro(cell):
    s = specmod.load(cell)
    gds = tech.BUILD / cell / f"{cell}.gds"
    if not gds.exists():
        raise FlowError(cell, gds, "no layout built (run make first)")
    W, H = boundary(gds)
    pins = pins_from_layout(gds)
    # antenna areas from the flow's extraction; a fill cell has no device and is not extracted
    pex = tech.BUILD / cell / "pex" / f"{cell}.pex.spice"
    if s["kind"] != "fill" and not pex.exists():
        raise FlowError(cell, pex, "no extraction, so no antenna areas (run the flow's pex step first)")
    ant = antenna(pex, cell) if s["kind"] != "fill" else {}
    ins, outs = specmod.ports(s)
    bias = s["pins"].get("bias")
    bias_out = s["pins"].get("bias_out", False)
    L = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;", f"  SIZE {f3(W)} BY {f3(H)} ;",
         "  SYMMETRY X Y ;", "  SITE UxelDoubleSite ;"]
    for net in sorted(pins):
        if net in ("VDD", "VSS"):
            direction, use = "INOUT", "POWER" if net == "VDD" else "GROUND"
        elif net == bias:
            direction, use = ("OUTPUT" if bias_out else "INPUT"), "ANALOG"
        elif net in outs:
            direction, use = "OUTPUT", "SIGNAL"
        elif net in ins:
            direction, use = "INPUT", "SIGNAL"
        else:
            direction, use = "INOUT", "ANALOG"
        L += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in ("VDD", "VSS"):
            L.append("    SHAPE ABUTMENT ;")
        else:
            ga, da = ant.get(net, (0.0, 0.0))
            lay = sorted(pins[net])[0][0]
            if ga > 0:
                L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {ga:.4f} LAYER {lay} ;"]
            if da > 0:
                L.append(f"    ANTENNADIFFAREA {da:.4f} LAYER {lay} ;")
        L.append("    PORT")
        for layer in ("Metal1", "Metal2"):
            rects = sorted(r for lay, r in pins[net] if lay == layer)
            if rects:
                L.append(f"      LAYER {layer} ;")
                L += [f"        RECT {' '.join(f3(v) for v in r)} ;" for r in rects]
        L += ["    END", f"  END {net}"]
    L.append("  OBS")
    for layer, boxes in obstructions(gds, pins):
        if boxes:
            L.append(f"    LAYER {layer} ;")
            L += [f"      RECT {' '.join(f3(v) for v in b)} ;" for b in boxes]
    L += ["  END", f"END {cell}", ""]
    return "\n".join(L)


HEADER = """# Uxel library LEF: generated by `make lef` (uxel/lef.py) from the built layouts; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE UxelDoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END UxelDoubleSite

"""


def write(cells=None, out=LEF):
    cells = cells or tech.cell_names()
    text = HEADER + "\n".join(macro(c) for c in cells) + "END LIBRARY\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out


# ---- reading and checking ---------------------------------------------------------------

def parse(path):
    """{macro: {"size": (w, h), "pins": {net: {"use": str, "direction": str, "rects": [(layer, (x1, y1, x2, y2))]}}}}"""
    macros, cur, pin, layer, in_obs = {}, None, None, None, False
    for raw in Path(path).read_text().splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], {"size": None, "pins": {}})
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = cur["pins"].setdefault(t[1], {"use": None, "direction": None, "rects": []})
        elif t[0] == "USE" and pin is not None:
            pin["use"] = t[1]
        elif t[0] == "DIRECTION" and pin is not None:
            pin["direction"] = t[1]
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin is not None and not in_obs:
            pin["rects"].append((layer, tuple(float(v) for v in t[1:5])))
        elif t[0] == "END" and len(t) > 1 and pin is not None and t[1] in cur["pins"]:
            pin = None
        elif t[0] == "OBS":
            in_obs = True
        elif t[0] == "END" and len(t) > 1 and t[1] in macros:
            cur, in_obs = None, False
    return macros


def check_lef(path=LEF, cells=None):
    """Problems found (empty = clean): check_lef_text's terms, and every checked macro's pins and SIZE against
    the built layout (build/<cell>/<cell>.gds). The block flow and `make test` run this whole check."""
    probs = check_lef_text(path, cells)
    macros = parse(path)
    for cell in _checked(macros, cells):
        m = macros.get(cell)
        if m is None or m["size"] is None:
            continue                    # a problem of check_lef_text already
        W, H = m["size"][0], tech.CELL_H
        gds = tech.BUILD / cell / f"{cell}.gds"
        lay_pins = pins_from_layout(gds)
        for net, p in m["pins"].items():
            want = sorted(lay_pins.get(net, []))
            have = sorted((lay, tuple(round(v, 3) for v in r)) for lay, r in p["rects"])
            if have != want:
                probs.append(f"{cell}: pin {net} in LEF {have} differs from the layout's pin shapes {want}")
        for net in lay_pins:
            if net not in m["pins"]:
                probs.append(f"{cell}: layout pin {net} missing from LEF")
        if (round(W, 3), H) != boundary(gds):
            probs.append(f"{cell}: LEF SIZE {W} x {H} differs from the layout boundary {boundary(gds)}")
    return probs


def _checked(macros, cells):
    """The macros to check: cells, or by default every cell of the library and every macro of the file, so that
    a LEF that lost a cell, or holds none, is a problem and not an empty list."""
    return cells or sorted(set(tech.cell_names()) | set(macros))


def check_lef_text(path=LEF, cells=None):
    """The terms read from the LEF and the specs alone (empty = clean): every cell there with a SIZE, rail
    polarity, the bias pin on its track and off the rails, every pin of the spec present. Not the comparison with
    the layout: check_lef adds it."""
    probs = []
    macros = parse(path)
    if not macros:
        return [f"{path}: no MACRO read"]
    H = tech.CELL_H
    for cell in _checked(macros, cells):
        m = macros.get(cell)
        if m is None:
            probs.append(f"{cell}: not in {path}")
            continue
        if m["size"] is None:
            probs.append(f"{cell}: no SIZE in {path}")
            continue
        W, _ = m["size"]
        rails = {0.0: "VSS", tech.ROW_H: "VDD", H: "VSS"}
        for y, want in rails.items():
            owners = [n for n, p in m["pins"].items() for lay, r in p["rects"]
                      if lay == "Metal1" and r[1] <= y - 0.2 and r[3] >= y + 0.2 and r[0] <= 0 and r[2] >= W]
            if owners != [want]:
                probs.append(f"{cell}: rail at y={y:g} is {owners or 'missing'}, must be {want}")
        s = specmod.load(cell)
        bias = s["pins"].get("bias")
        ins, outs = specmod.ports(s)
        # a pin the spec names must be in the LEF: the layout comparison below sees only the pins both hold
        for net in ins + outs + ([bias] if bias else []) + ["VDD", "VSS"]:
            if net not in m["pins"]:
                probs.append(f"{cell}: pin {net} of its spec missing from LEF")
        if bias:
            p = m["pins"].get(bias)
            if not p:
                probs.append(f"{cell}: bias pin {bias} missing")
            elif not p["rects"]:
                probs.append(f"{cell}: bias pin {bias} has no RECT")
            else:
                for lay, (x1, y1, x2, y2) in p["rects"]:
                    if lay != "Metal2" or abs((x1 + x2) / 2 - tech.BIAS_TRACK_X) > 1e-6:
                        probs.append(f"{cell}: bias pin {bias} {lay} x {x1}..{x2} is not on the Metal2 track "
                                     f"x = {tech.BIAS_TRACK_X}")
                    for y in rails:
                        if y1 < y + tech.RAIL_W / 2 and y2 > y - tech.RAIL_W / 2:
                            probs.append(f"{cell}: bias pin {bias} y {y1}..{y2} overlaps the rail at y={y:g}")
    return probs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--check":
        probs = check_lef()
        for p in probs:
            print(f"LEF: {p}")
        print(f"LEF check: {len(probs)} problems in {LEF}")
        return 1 if probs else 0
    out = write()
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
