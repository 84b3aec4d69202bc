"""Step `ring`: the p+ guard ring around each differential pair and its tail is closed and on VSS.

Which devices a ring must hold is read from the circuit, the same way from the schematic netlist (the
source of truth) and from the layout (a connectivity extraction of the GDS here, apart from the kit's LVS):

  a steering node is a net that is not VDD or VSS, on which two NMOS have a source/drain, with different
  gates and whose other source/drain nets differ from each other and are not VSS (each carries the current
  on: an output, a lower steering level's node, VDD), and which a third NMOS also reaches (the tail, or the
  switch of the level below) or which is a port of the cell (a tail-less pair's T);
  the members are every NMOS with a source/drain on a steering node: the pairs and their tail.

The input inverters, mirrors and latches of the converters (sources on VSS), the series stacks of logic gates
(two devices on an inner node) and the bias cells have no steering node.

Pass: the layout has as many steering nodes and member fingers as the schematic (ng x m), and every member
finger (GatPoly AND Activ, outside NWell and pSD) lies in a hole of one polygon of the merged p+ diffusion
outside NWell (Activ AND pSD, NOT NWell, NOT GatPoly: a gate line across a ring cuts it), a polygon on the VSS
net. A ring with one side missing, or cut anywhere (even one contact pitch), has no hole: its gates are then
named as not enclosed. A cell without a
steering node passes with nothing to enclose, and says so.

A file missing or unreadable, a finger whose source and drain cannot be told apart, or a net that cannot be
probed is no verdict: FlowError naming the file and the cause.
"""
import re
from collections import defaultdict
from itertools import combinations
from pathlib import Path

from uxel import tech
from uxel.tech import FlowError

SUPPLIES = ("VDD", "VSS")
NMOS = re.compile(r"_nmos$", re.I)
# layers the extraction connects (drawn, .text labels), all on the kit's numbers in tech.L
METALS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")


def steering(devices, ports):
    """devices: [(gate, sd_a, sd_b)] of the NMOS (nets by any hashable name; 'VSS'/'VDD' the supplies);
    ports: the cell's port nets. Returns (steering nodes sorted, indexes of the member devices sorted)."""
    on = defaultdict(list)
    for i, (g, a, b) in enumerate(devices):
        if a != b:
            on[a].append(i)
            on[b].append(i)
    nodes = []
    for n, idx in on.items():
        if n in SUPPLIES or (len(idx) < 3 and n not in ports):
            continue

        def other(i):
            g, a, b = devices[i]
            return b if a == n else a
        if any(devices[i][0] != devices[j][0] and other(i) != other(j) and "VSS" not in (other(i), other(j))
               for i, j in combinations(idx, 2)):
            nodes.append(n)
    members = sorted({i for n in nodes for i in on[n]})
    return sorted(nodes, key=str), members


# ---- the schematic ---------------------------------------------------------------------------------------

def schematic_devices(spice, cell):
    """The NMOS of .subckt cell in an LVS netlist (xschem): [(name, gate, drain, source, fingers)] and its
    ports. Fingers = ng x m (1 when not given)."""
    spice = Path(spice)
    if not spice.is_file():
        raise FlowError(cell, spice, "schematic netlist missing (build the cell first)")
    text = re.sub(r"\n\+", " ", spice.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise FlowError(cell, spice, f"no .subckt {cell} ... .ends")
    ports = {p for p in m.group(1).split() if "=" not in p}
    devs = []
    for line in m.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Mm":
            continue
        f = [x for x in words if "=" not in x]
        if len(f) != 6:
            raise FlowError(cell, spice, f"MOS line without its 4 nets and a model: {line.strip()!r}")
        if not NMOS.search(f[5]):
            continue
        par = dict(x.split("=", 1) for x in words if "=" in x)
        try:
            n = int(float(par.get("ng", 1))) * int(float(par.get("m", 1)))
        except ValueError:
            raise FlowError(cell, spice, f"ng or m not a number: {line.strip()!r}") from None
        devs.append((f[0], f[2], f[1], f[3], n))
    return devs, ports


def schematic_pairs(spice, cell):
    """(steering nodes, [(name, fingers)] of the members) in the schematic."""
    devs, ports = schematic_devices(spice, cell)
    nodes, mem = steering([(g, d, s) for _, g, d, s, _ in devs], ports)
    return nodes, [(devs[i][0], devs[i][4]) for i in mem]


# ---- the layout ------------------------------------------------------------------------------------------

def _inner_point(poly):
    """A point inside a (merged, so never empty) polygon: the centre of its first trapezoid."""
    return poly.decompose_trapezoids()[0].bbox().center()


def layout_fingers(gds, cell):
    """Every NMOS gate finger of the layout: [(gate polygon, gate net, (sd net, sd net))] with nets as names
    (a labelled net) or '$<id>', the labelled nets (ports), and the p+ ties outside NWell and GatPoly:
    [(polygon, net)]. The extraction joins Activ (n+ and p+ apart), GatPoly, Cont, Metal1..3 and their vias,
    and reads the labels on the .text layers."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(cell, gds, "layout missing (build the cell first)")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise FlowError(cell, gds, f"unreadable GDS: {str(e).splitlines()[0]}") from None
    top = ly.cell(cell)
    if top is None:
        raise FlowError(cell, gds, f"no cell {cell} in the GDS")
    activ, poly, psd, nwell = (db.Region(top.begin_shapes_rec(ly.layer(*tech.L[n]))).merged()
                               for n in ("Activ", "GatPoly", "pSD", "NWell"))
    ngate = ((poly & activ) - nwell - psd).merged()
    nsd = (activ - poly) - psd
    ptie = ((activ & psd) - nwell - poly).merged()       # p+ diffusion: GatPoly blocks the implant

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    L = {n: l2n.make_layer(ly.layer(*tech.L[n]), n) for n in ("Activ", "GatPoly", "pSD", "Cont") + METALS + VIAS}
    T = {n: l2n.make_text_layer(ly.layer(*tech.L[n + ".text"]), n + "_text") for n in METALS}
    l_nsd = (L["Activ"] - L["GatPoly"]) - L["pSD"]
    l_psd = (L["Activ"] - L["GatPoly"]) & L["pSD"]
    l2n.register(l_nsd, "nsd")
    l2n.register(l_psd, "psd_act")
    for r in (l_nsd, l_psd, L["GatPoly"], L["Cont"]) + tuple(L[n] for n in METALS + VIAS):
        l2n.connect(r)
    for r in (l_nsd, l_psd, L["GatPoly"]):
        l2n.connect(r, L["Cont"])
    l2n.connect(L["Cont"], L["Metal1"])
    for lo, v, hi in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(L[lo], L[v])
        l2n.connect(L[v], L[hi])
    for n in METALS:
        l2n.connect(L[n], T[n])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell) or next(iter(l2n.netlist().each_circuit_top_down()), None)
    if circ is None:
        raise FlowError(cell, gds, "the extraction found no circuit")
    ports = {n.name for n in circ.each_net() if n.name}

    def net_at(layer, p, what):
        net = l2n.probe_net(layer, p)
        if net is None:
            raise FlowError(cell, gds, f"no net under {what} at ({p.x / 1000:.3f}, {p.y / 1000:.3f}) um")
        return net.name or f"${net.cluster_id}"

    fingers = []
    for g in ngate.each():
        gp = _inner_point(g)
        sds = nsd.interacting(db.Region(g)).merged()
        if sds.count() != 2:
            c = g.bbox().center()
            raise FlowError(cell, gds, f"NMOS gate at ({c.x / 1000:.3f}, {c.y / 1000:.3f}) um touches "
                                       f"{sds.count()} n+ regions, not a source and a drain")
        nets = tuple(net_at(l_nsd, _inner_point(s), "a source/drain") for s in sds.each())
        fingers.append((g, net_at(L["GatPoly"], gp, "a gate"), nets))
    ties = [(t, net_at(l_psd, _inner_point(t), "a p+ tie")) for t in ptie.each()]
    return fingers, ports, ties


def _holes(t):
    import klayout.db as db
    return [db.Polygon(list(t.each_point_hole(h))) for h in range(t.holes())]


def check_layout(gds, spice, cell):
    """The verdict for one cell: a dict with ok and why; the steering nodes and member fingers counted in the
    schematic and the layout; the members' names; how many fingers are enclosed; the open ones (where, and
    why); and each ring that holds a member (its outer box and its hole's box, um)."""
    import klayout.db as db
    s_nodes, s_mem = schematic_pairs(spice, cell)
    fingers, ports, ties = layout_fingers(gds, cell)
    devs, where = [], {}
    for g, gate, (a, b) in fingers:
        key = (gate, frozenset((a, b)))
        if key not in where:
            where[key] = len(devs)
            devs.append((gate, a, b, []))
        devs[where[key]][3].append(g)
    l_nodes, l_mem = steering([d[:3] for d in devs], ports)
    mem_fingers = [g for i in l_mem for g in devs[i][3]]
    want = sum(n for _, n in s_mem)
    out = {"schematic_nodes": len(s_nodes), "layout_nodes": len(l_nodes), "schematic_fingers": want,
           "fingers": len(mem_fingers), "members": [m for m, _ in s_mem]}
    if len(l_nodes) != len(s_nodes) or len(mem_fingers) != want:
        raise FlowError(cell, gds, f"the layout has {len(l_nodes)} steering nodes and {len(mem_fingers)} member "
                                   f"fingers, the schematic {len(s_nodes)} and {want}: no verdict on the ring "
                                   "(is the cell LVS clean?)")
    holes = [(h, t, net) for t, net in ties for h in _holes(t)]
    enclosed, open_, rings = 0, [], set()
    def um(b):
        return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
    for g in mem_fingers:
        inside = [(h, t, net) for h, t, net in holes if (db.Region(g) - db.Region(h)).is_empty()]
        on_vss = [(h, t) for h, t, net in inside if net == "VSS"]
        if on_vss:
            enclosed += 1
            rings.add((um(on_vss[0][1].bbox()), um(on_vss[0][0].bbox())))
        else:
            c = g.bbox().center()
            why = (f"in a ring on net {inside[0][2]}, not VSS" if inside else "in no closed p+ ring")
            open_.append(f"gate at ({c.x / 1000:.3f}, {c.y / 1000:.3f}) um {why}")
    # each ring that holds a member: its outer box and its hole's box (um)
    out.update(enclosed=enclosed, open=open_, ok=not open_,
               rings=[{"outer": list(o), "hole": list(h)} for o, h in sorted(rings)])
    if not mem_fingers:
        out["why"] = f"ring: no differential pair in {cell} (schematic and layout): nothing to enclose"
    elif open_:
        out["why"] = (f"ring: {len(open_)} of {len(mem_fingers)} gate fingers of the pairs and tail of {cell} "
                      f"not enclosed by a closed p+ ring on VSS (first: {open_[0]}), layout {gds}")
    else:
        out["why"] = f"ring: the {enclosed} gate fingers of the pairs and tail of {cell} inside a closed p+ ring on VSS"
    return out


def check(c):
    """The flow's step for a built cell c (uxel.flow.Cell)."""
    return check_layout(c.gds, c.spice, c.name)
