"""Read and validate block/constraints.toml: the demonstration block's timing constraints, stated once."""
import re

from uxel import tech
from uxel.spec import read_toml
from uxel.tech import FlowError

# the kinds of limit OpenSTA judges (report_check_types) and the title of each one's section in its report
LIMIT_KINDS = {"max_slew": "max slew", "max_capacitance": "max capacitance", "max_fanout": "max fanout"}

# (key in the result, table, key in the table, kind); kind: "pos" a positive number, "num" a number, "count" a
# whole number above 0, "cell" a kit cell name
FIELDS = [("period_ns", "clock", "period_ns", "pos"), ("io_delay_ns", "io", "delay_ns", "num"),
          ("driving_cell", "io", "driving_cell", "cell"), ("load_pf", "io", "load_pf", "num"),
          ("max_fanout", "limits", "max_fanout", "count"), ("max_transition_ns", "limits", "max_transition_ns", "pos"),
          ("max_capacitance_pf", "limits", "max_capacitance_pf", "pos"),
          ("derate_early", "derate", "early", "pos"), ("derate_late", "derate", "late", "pos"),
          ("corners", "slack", "corners", "corners"), ("setup_min_ns", "slack", "setup_min_ns", "num"),
          ("hold_min_ns", "slack", "hold_min_ns", "num")]


def rc_dir():
    """The kit's OpenRCX rulesets."""
    return tech.kit_tech() / "librelane" / "openrcx"


def load(root=tech.ROOT):
    """{period_ns, io_delay_ns, driving_cell, load_pf, max_fanout, max_transition_ns, max_capacitance_pf,
    derate_early, derate_late, corners, setup_min_ns, hold_min_ns, rc: {corner: ruleset file name}, path};
    FlowError naming the file and the cause when it is missing or malformed."""
    path = root / "block" / "constraints.toml"
    d = read_toml(path, "block")
    c = {}
    for key, table, k, kind in FIELDS:
        try:
            v = d[table][k]
        except (KeyError, TypeError):
            raise FlowError("block", path, f"missing [{table}] {k}") from None
        bad = None
        if kind in ("pos", "num", "count") and (isinstance(v, bool) or not isinstance(v, (int, float))):
            bad = "must be a number"
        elif kind == "pos" and v <= 0:
            bad = "must be positive"
        elif kind == "count" and (not isinstance(v, int) or v < 1):
            bad = "must be a whole number above 0"
        elif kind == "cell" and not (isinstance(v, str) and re.fullmatch(r"sg13g2_\w+", v)):
            bad = "must name a kit cell (sg13g2_...)"
        elif kind == "corners" and (not isinstance(v, list) or not v or not all(x in tech.CORNERS for x in v)):
            raise FlowError("block", path, f"[slack] corners must list corners of {sorted(tech.CORNERS)}, got {v!r}")
        if bad:
            raise FlowError("block", path, f"[{table}] {k} {bad}, got {v!r}")
        c[key] = v
    rc = d.get("rc")
    if not isinstance(rc, dict):
        raise FlowError("block", path, "missing [rc] (the OpenRCX ruleset of each timed corner)")
    for corner in c["corners"]:
        f = rc.get(corner)
        if not isinstance(f, str) or not re.fullmatch(r"[\w.+-]+\.rules", f):
            raise FlowError("block", path, f"[rc] {corner} must name an OpenRCX ruleset file (*.rules), got {f!r}")
    extra = sorted(set(rc) - set(c["corners"]))
    if extra:
        raise FlowError("block", path, f"[rc] names corners that are not timed: {extra}")
    c["rc"] = {k: rc[k] for k in c["corners"]}
    c["path"] = path
    return c


def rc_rules(c):
    """{corner: path of its ruleset in the kit}; FlowError when a file is not in the kit."""
    res = {}
    for corner, f in c["rc"].items():
        p = rc_dir() / f
        if not p.is_file():
            raise FlowError("block", c["path"], f"[rc] {corner}: {f} is not in the kit ({rc_dir()})")
        res[corner] = p
    return res
