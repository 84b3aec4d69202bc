"""Technology facts for IHP SG13G2 as Uxel uses them, and the kit/tool lookup.

Everything here is plain Python (no klayout import) so that every step can use it.
Lengths are in micrometres unless a name ends in _nm.
"""
import os
import sys
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = ROOT / "build"

KIT_NAME = "ihp-sg13g2"

# ---- grid and frame -------------------------------------------------------
DBU = 0.001
SITE_W = 0.48            # kit CoreSite width
ROW_H = 3.78             # kit CoreSite height
CELL_H = 2 * ROW_H       # UxelDoubleSite height: 7.56
RAIL_W = 0.44            # Metal1 rail width, centred on the row edge
M1_PITCH = 0.42          # Metal1 horizontal tracks, offset 0
M2_PITCH = 0.48          # Metal2 vertical tracks, offset 0 (= the site grid)
BIAS_TRACK_X = 3 * M2_PITCH   # VBN: Metal2 track at x = 1.44 um from the cell's left edge
# What a kit neighbour brings across a cell's left/right edge (uxel/kitedge.py measures every cell of
# sg13g2_stdcell; tests/test_kit_edges.py checks these against that measurement and the kit's rule values):
KIT_NWELL_REACH = 0.30   # NWell past the boundary (most kit cells 0.24; sg13g2_dlhq_1, sg13g2_slgcp_1 0.30)
KIT_PSD_REACH = 0.16     # pSD over PMOS past the boundary (sg13g2_buf_2, _buf_8, _decap_4, _slgcp_1)
NW_F = 0.24              # the kit's NW.f: NWell space to a substrate tie in P+Activ
NW_D = 0.31              # the kit's NW.d: NWell space to external N+Activ
PSD_B = 0.31             # the kit's pSD.b: pSD space
# Keep-outs from the left/right edges for shapes of ours outside our own NWell (rail taps aside):
EDGE_KEEPOUT = round(KIT_NWELL_REACH + NW_F, 3)   # P+Activ (guard rings): 0.54
N_KEEPOUT = round(KIT_NWELL_REACH + NW_D, 3)      # N+Activ: 0.61
PSD_KEEPOUT = round(KIT_PSD_REACH + PSD_B, 3)     # pSD not merged with the neighbour's: 0.47 (a ring's pSD
#                                                   is 0.03 outside its Activ, at EDGE_KEEPOUT - 0.03 = 0.51)

# ---- GDS layers (layer, datatype) ------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4),
    "Substrate": (40, 0), "TEXT": (63, 0),
}

# ---- corners (kit corner names) -------------------------------------------
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "vdd": 1.20, "temp": 25},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 125},
}


class FlowError(Exception):
    """An error that names the cell, the file and the cause on one line."""

    def __init__(self, cell, path, cause):
        self.cell, self.path, self.cause = cell, str(path), cause
        super().__init__(f"{cell}: {path}: {cause}")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit():
    """Path of the SG13G2 kit; raises FlowError when it is missing or PDK names another kit."""
    pdk = os.environ.get("PDK")
    if pdk and pdk != KIT_NAME:
        raise FlowError("-", "$PDK", f"PDK is set to '{pdk}', Uxel needs '{KIT_NAME}'")
    k = pdk_root() / KIT_NAME
    if not (k / "libs.tech").is_dir():
        raise FlowError("-", k, f"kit {KIT_NAME} not found (set PDK_ROOT)")
    return k


def kit_tech():
    return kit() / "libs.tech"


# rppd (the kit's xschem symbol formula, b = 0): head resistance 70 ohm um / w plus 260 ohm/sq over (w + 0.006)
RSH_RPPD = 260.0


def rppd_r(w, l):
    """The kit's rppd value (ohm) for width w and length l in um."""
    return 70.0 / w + RSH_RPPD * l / (w + 0.006)


def rppd_l(w, r):
    """rppd length (um, on the 0.01 um grid) giving about r ohm at width w."""
    return round((r - 70.0 / w) * (w + 0.006) / RSH_RPPD, 2)


def site_ceil(x):
    """Sites (0.48 um) needed to hold x um."""
    import math
    return int(math.ceil(x / SITE_W - 1e-9))


def cores():
    """Cores this process may run on (respects taskset/cgroup affinity, unlike os.cpu_count())."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 2


def kit_env():
    """Environment for every kit tool call (the kit's scripts read $PDK)."""
    env = dict(os.environ)
    env["PDK"] = KIT_NAME
    env["PDK_ROOT"] = str(pdk_root())
    env["KLAYOUT_PATH"] = str(kit_tech() / "klayout")
    return env


def kit_python():
    """The Python that the kit's run_drc.py / run_lvs.py want (has klayout and docopt)."""
    p = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    if not Path(p).exists():
        raise FlowError("-", p, "kit Python ($PYTHON_EXE) not found")
    return p


def tool(name):
    p = shutil.which(name)
    if not p:
        raise FlowError("-", name, f"tool '{name}' not on PATH")
    return p


def stdcell_gds():
    return kit() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


_NARROWED = []     # the UXEL_CELLS value already announced on stderr (said once per process)


def cell_names():
    """Every cell (a folder under cells/ with a layout.py). UXEL_CELLS="a b" narrows it for a quick run on
    one's own machine: every narrowed call says so on stderr (once per process), a name that is not a cell
    stops the run, and the test suite refuses it under CI (tests/conftest.py)."""
    names = sorted(p.name for p in CELLS.iterdir() if (p / "layout.py").exists())
    only = os.environ.get("UXEL_CELLS", "").split()
    if not only:
        return names
    unknown = [n for n in only if n not in names]
    if unknown:
        raise FlowError(unknown[0], CELLS / unknown[0], "UXEL_CELLS names a cell that is not in cells/")
    if _NARROWED != only:
        _NARROWED[:] = only
        left = [n for n in names if n not in only]
        print(f"uxel: WARNING: UXEL_CELLS narrows this run to {len(only)} of {len(names)} cells; "
              f"not checked: {' '.join(left) or 'none'}", file=sys.stderr, flush=True)
    return [n for n in names if n in only]
