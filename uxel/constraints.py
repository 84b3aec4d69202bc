"""Read and validate block/constraints.toml: the demonstration block's timing constraints, stated once."""
from uxel import tech
from uxel.spec import read_toml
from uxel.tech import FlowError


def load(root=tech.ROOT):
    """{period_ns, io_delay_ns, corners, setup_min_ns, hold_min_ns, path}; FlowError naming the file and the
    cause when it is missing or malformed."""
    path = root / "block" / "constraints.toml"
    d = read_toml(path, "block")
    try:
        c = {"period_ns": d["clock"]["period_ns"], "io_delay_ns": d["io"]["delay_ns"],
             "corners": d["slack"]["corners"], "setup_min_ns": d["slack"]["setup_min_ns"],
             "hold_min_ns": d["slack"]["hold_min_ns"]}
    except (KeyError, TypeError) as e:
        raise FlowError("block", path, f"missing {e}") from None
    for k, v in c.items():
        if k != "corners" and (isinstance(v, bool) or not isinstance(v, (int, float))):
            raise FlowError("block", path, f"{k} must be a number, got {v!r}")
    if c["period_ns"] <= 0:
        raise FlowError("block", path, f"period_ns must be positive, got {c['period_ns']!r}")
    if not isinstance(c["corners"], list) or not c["corners"] or not all(x in tech.CORNERS for x in c["corners"]):
        raise FlowError("block", path, f"[slack] corners must list corners of {sorted(tech.CORNERS)}, "
                        f"got {c['corners']!r}")
    c["path"] = path
    return c
