"""The Uxel double-height cell frame, used by every cell's layout.py (run under `klayout -zz`).

Frame facts (all cells):
  * height 7.56 um = two kit rows; width a whole number of 0.48 um sites;
  * Metal1 rails 0.44 um (Metal1 + Metal1.pin) centred on y = 0 (VSS), 3.78 (VDD), 7.56 (VSS);
  * p-tap under both VSS rails across the full width, as in the kit's cells (Activ +/-0.15, pSD +/-0.18,
    0.07 past the cell edge, contacts at x = 0.16 + 0.48k);
  * cells with PMOS carry the kit's NWell band (1.75..5.81, 0.24 past the edges) with an n-tap under VDD
    (Frame(..., nwell=True)), or only its top-row half 3.39..5.81 (nwell="top": PMOS in the top row, the
    bottom row free for full-size NMOS pairs and guard rings);
    NMOS-only cells carry no NWell; fill cells also carry the kit's pSD over the PMOS band of each row, edge to
    edge, as the kit's fill cells do;
  * left/right edges: outside our own NWell, P+Activ (guard rings) stays tech.EDGE_KEEPOUT (0.54 um) and N+Activ
    tech.N_KEEPOUT (0.61 um) from the edge, clear of the furthest NWell any kit neighbour brings across (0.30
    past its boundary) by NW.f and NW.d; a ring's pSD (0.51) is then pSD.b clear of a neighbour's pSD (0.16);
  * guard ring: a closed p+ tap ring tied to VSS around each differential pair (bottom side = rail tap);
  * VBN: Metal2 pin on the track x = 1.44 um, inside the bottom row, never over a rail.
Coordinates here are micrometres; shapes are stored in nm (dbu 0.001).
"""
try:
    import pya as db  # inside klayout
except ImportError:  # pragma: no cover
    import klayout.db as db

from uxel import tech

UM = 1000


def nm(v):
    return int(round(v * UM))


class Dev:
    """A placed kit PCell MOSFET: where its source/drain strips and gates are (um)."""

    def __init__(self, x, y, w_finger, l, ng, pitch, sd0):
        self.x, self.y, self.wf, self.l, self.ng = x, y, w_finger, l, ng
        self.pitch = pitch
        # strip k (0..ng) lies at x + sd0 + k*pitch, 0.16 wide; even k = source, odd k = drain
        self.strips = [x + sd0 + k * pitch for k in range(ng + 1)]
        self.gates = [x + 0.34 + k * pitch for k in range(ng)]   # left edge of each gate poly
        self.width = sd0 * 2 + 0.16 + ng * pitch
        self.top = y + w_finger

    def strip_cx(self, k):
        return self.strips[k] + 0.08

    @property
    def sources(self):
        return list(range(0, self.ng + 1, 2))

    @property
    def drains(self):
        return list(range(1, self.ng + 1, 2))


class Frame:
    def __init__(self, name, sites, nwell=False):
        """nwell: False (NMOS-only cell), True (the kit's band in both rows) or "top" (top row only)."""
        self.name = name
        self.sites = int(sites)
        self.W = self.sites * tech.SITE_W
        self.H = tech.CELL_H
        self.ly = db.Layout()
        self.ly.dbu = tech.DBU
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.li = {k: self.ly.layer(*v) for k, v in tech.L.items()}
        self._rails()
        if nwell:
            self._nwell(top_only=(nwell == "top"))
        self.box("prBoundary", 0, 0, self.W, self.H)

    # ---- primitives -------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(db.Text(s, db.Trans(nm(x), nm(y))))

    def pin(self, net, layer, x1, y1, x2, y2):
        """Pin: drawn metal, the same box on .pin, and the label on .text (what the kit LVS reads)."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.text(layer + ".text", net, (x1 + x2) / 2, (y1 + y2) / 2)

    def cont_row(self, x1, x2, yc, layer_under=None, pitch=0.36):
        """Contacts (0.16) centred on yc between x1..x2 (contact centres kept 0.15 inside)."""
        n = max(1, int((x2 - x1 - 0.30) // pitch) + 1)
        span = (n - 1) * pitch
        x0 = (x1 + x2) / 2 - span / 2
        for i in range(n):
            cx = x0 + i * pitch
            self.box("Cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)

    def cont_col(self, xc, y1, y2, pitch=0.36):
        n = max(1, int((y2 - y1 - 0.30) // pitch) + 1)
        span = (n - 1) * pitch
        y0 = (y1 + y2) / 2 - span / 2
        for i in range(n):
            cy = y0 + i * pitch
            self.box("Cont", xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)

    def via1(self, x, y, m1=True, m2=True):
        """Via1 (0.19) centred at x, y with 0.05 Metal1/Metal2 pads around it."""
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if m1:
            self.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        if m2:
            self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        """Via2 (0.19) centred at x, y with 0.05 Metal2/Metal3 pads around it."""
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def m2v(self, x, y1, y2):
        """Metal2 vertical wire 0.20 wide centred on x."""
        self.box("Metal2", x - 0.10, y1, x + 0.10, y2)

    def m2h(self, y, x1, x2):
        self.box("Metal2", x1, y - 0.10, x2, y + 0.10)

    # ---- frame ------------------------------------------------------------
    def _rails(self):
        W, H = self.W, self.H
        hw = tech.RAIL_W / 2
        for net, y in (("VSS", 0.0), ("VDD", tech.ROW_H), ("VSS", H)):
            self.box("Metal1", 0, y - hw, W, y + hw)
            self.box("Metal1.pin", 0, y - hw, W, y + hw)
            self.text("Metal1.text", net, W / 2, y)
        # p-taps under both VSS rails, as the kit's cells: their pSD joins a kit neighbour's, whose own tap pSD
        # reaches 0.03 to 0.30 past its edge. A one-site cell carries one too, as the kit's sg13g2_fill_1 does:
        # without it, two neighbours' tap pSD can stand under pSD.b (0.31) apart across it, and sg13g2_fill_1's
        # own (0.22 um2) is left alone under pSD.k (0.25 um2). Alone, its own tap pSD (0.62 x 0.36 um) is
        # under pSD.k in the same way: larger, it would come within pSD.d (0.18) of the N+Activ that the kit's
        # fill cells draw from 0.16 inside their edges and 0.18 above their rail (row uxel_fill_1_alone of
        # `make unmet`).
        for y in (0.0, H):
            self.box("Activ", 0, y - 0.15, W, y + 0.15)
            self.box("pSD", -0.07, y - 0.18, W + 0.07, y + 0.18)
            self._rail_contacts(y)

    def _rail_contacts(self, y):
        k = 0
        while 0.16 + 0.48 * k + 0.16 <= self.W - 0.16 + 1e-9:
            x = 0.16 + 0.48 * k
            self.box("Cont", x, y - 0.08, x + 0.16, y + 0.08)
            k += 1

    def _nwell(self, top_only=False):
        """The kit's NWell band (both rows, mirrored; top_only: the top (MX) row's half, y 3.39..5.81, leaving
        the bottom row to full-size NMOS) and an n-tap under the VDD rail."""
        W, y = self.W, tech.ROW_H
        self.box("NWell", -0.24, 3.39 if top_only else 1.75, W + 0.24, self.H - 1.75)
        self.box("Activ", 0, y - 0.15, W, y + 0.15)
        self._rail_contacts(y)

    # ---- devices ----------------------------------------------------------
    def mos(self, kind, w_finger, l, ng, x, y):
        """Place an SG13_dev nmos/pmos PCell with its Activ lower-left at (x, y). Returns a Dev."""
        pc = self.ly.create_cell(kind, "SG13_dev", {
            "w": f"{w_finger * ng:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)})
        if pc is None:
            raise RuntimeError("SG13_dev PCell library not loaded (run under klayout with KLAYOUT_PATH)")
        self.top.insert(db.CellInstArray(pc.cell_index(), db.Trans(nm(x), nm(y))))
        # strip positions from the PCell's own Metal1 (robust against PCell pitch rules)
        m1 = db.Region(pc.begin_shapes_rec(self.li["Metal1"])).merged()
        xs = sorted(b.bbox().left / UM for b in m1.each())
        pitch = xs[1] - xs[0]
        return Dev(x, y, w_finger, l, ng, pitch, xs[0])

    def gate_bar(self, d, net=None, extend_left=0.0, extend_right=0.0):
        """Poly bar above device d joining all gates, a contact over each gate and a Metal1 line.

        Returns the Metal1 line box (x1, y1, x2, y2)."""
        yb = d.top + 0.18
        gx = [g + d.l / 2 for g in d.gates]
        x1 = gx[0] - 0.15
        x2 = gx[-1] + 0.15
        self.box("GatPoly", min(x1, d.gates[0]), yb, max(x2, d.gates[-1] + d.l), yb + 0.30)
        for cx in gx:
            self.box("Cont", cx - 0.08, yb + 0.07, cx + 0.08, yb + 0.23)
        line = (x1 - extend_left, yb + 0.02, x2 + extend_right, yb + 0.28)
        self.box("Metal1", *line)
        return line

    def strip_via(self, d, k, yc):
        """Via1 on strip k of device d at height yc (Metal1 pad widens the strip locally)."""
        self.via1(d.strip_cx(k), yc)

    def strip_to_rail(self, d, k):
        """Join strip k of d straight down to the bottom VSS rail in Metal1."""
        x = d.strips[k]
        self.box("Metal1", x, tech.RAIL_W / 2 - 0.01, x + 0.16, d.y + 0.01)

    # ---- guard ring ---------------------------------------------------------
    def guard_ring(self, x1, y1, x2, y2, w=0.30):
        """Closed p+ tap ring (Activ, pSD 0.03 over, contacts, Metal1) with outer box x1..x2, y1..y2.

        If y1 is at the bottom rail, the rail tap is the ring's bottom side."""
        ring = db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2))) - \
            db.Region(db.Box(nm(x1 + w), nm(y1 + w), nm(x2 - w), nm(y2 - w)))
        self.top.shapes(self.li["Activ"]).insert(ring)
        self.top.shapes(self.li["pSD"]).insert(ring.sized(30))
        self.top.shapes(self.li["Metal1"]).insert(ring)
        c = w / 2
        self.cont_col(x1 + c, y1 + w, y2 - w)
        self.cont_col(x2 - c, y1 + w, y2 - w)
        self.cont_row(x1 + w, x2 - w, y2 - c)
        if y1 > 0.2:
            self.cont_row(x1 + w, x2 - w, y1 + c)

    # ---- resistors ----------------------------------------------------------
    def rppd_h(self, w, l, x, yc):
        """rppd PCell laid horizontally: body from x to x+l, centred on yc.

        Returns ((xL, yc), (xR, yc)): the centres of its left and right contact heads."""
        pc = self.ly.create_cell("rppd", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": "0"})
        # PCell: body x 0..w, y 0..l; heads y -0.43..-0.13 and l+0.13..l+0.43. Rotate by 270 deg:
        # (px, py) -> (py, -px): body then spans x 0..l, y -w..0.
        t = db.Trans(db.Trans.R270, db.Vector(nm(x), nm(yc + w / 2)))
        self.top.insert(db.CellInstArray(pc.cell_index(), t))
        return (x - 0.28, yc), (x + l + 0.28, yc)

    def bias_pin(self, y1, y2):
        x = tech.BIAS_TRACK_X
        self.pin("VBN", "Metal2", x - 0.10, y1, x + 0.10, y2)

    # ---- output -------------------------------------------------------------
    def write(self, path):
        self.top.flatten(-1, True)
        # the PCells' own TEXT (63/0) labels are documentation only; keep them off the layout
        self.top.shapes(self.li["TEXT"]).clear()
        opt = db.SaveLayoutOptions()
        opt.write_context_info = False
        self.ly.write(str(path), opt)


PSD_BANDS = ((1.76, 3.60), (tech.CELL_H - 3.60, tech.CELL_H - 1.76))   # the kit's pSD over PMOS, both rows


def fill_cell(name, sites, out):
    """Double-height fill: rails, both p-taps, the kit's NWell band with its n-tap under VDD, and the kit's pSD
    over the PMOS band of both rows, 0.07 past each edge, as in the kit's fill cells. A kit neighbour's pSD
    (up to 0.16 past its edge) then joins it; without it, a one-site fill between two such neighbours leaves
    their pSD under pSD.b (0.31) apart."""
    f = Frame(name, sites, nwell=True)
    for y1, y2 in PSD_BANDS:
        f.box("pSD", -0.07, y1, f.W + 0.07, y2)
    f.write(out)
    return f
