"""Read and validate a cell's spec.toml (the datasheet's promises)."""
import tomllib
from pathlib import Path

from uxel.tech import FlowError, CELLS

KINDS = ("cml", "analog", "fill")   # analog: no logic bench; pex + [checks] extra only


def read_toml(path, who):
    """A spec file's table; FlowError naming who, the file and the cause when it is missing or malformed."""
    path = Path(path)
    if not path.exists():
        raise FlowError(who, path, f"{path.name} missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise FlowError(who, path, f"malformed TOML: {e}") from None


def load(cell, path=None):
    path = Path(path or CELLS / cell / "spec.toml")
    s = read_toml(path, cell)
    kind = s.get("kind")
    if kind not in KINDS:
        raise FlowError(cell, path, f"'kind' must be one of {KINDS}, got {kind!r}")
    pins = s.get("pins", {})
    for key in ("cml_in", "cml_out", "cmos_in", "cmos_out"):
        v = pins.get(key, [])
        if not isinstance(v, list) or not all(isinstance(x, str) for x in v):
            raise FlowError(cell, path, f"[pins] {key} must be a list of names")
        pins[key] = v
    s["pins"] = pins
    if kind == "cml":
        need = [("tail", "current_ua"), ("delay", "max_ps")]
        if pins["cml_out"]:
            need.append(("swing", "min_diff_mv"))
        for sect, key in need:
            v = s.get(sect, {}).get(key)
            if not isinstance(v, (int, float)) or v <= 0:
                raise FlowError(cell, path, f"[{sect}] {key} must be a positive number, got {v!r}")
        if not pins["cml_out"] and not pins["cmos_out"]:
            raise FlowError(cell, path, "a cml cell needs at least one output in [pins]")
    for entry in s.get("checks", {}).get("extra", []):
        if not isinstance(entry, str) or ":" not in entry:
            raise FlowError(cell, path, f"[checks] extra entries are 'module:function', got {entry!r}")
    for entry in s.get("datasheet", {}).get("from", []):
        if not isinstance(entry, str) or entry.count(":") != 1:
            raise FlowError(cell, path, f"[datasheet] from entries are 'cell:step', got {entry!r}")
    s["path"] = Path(path)
    return s


def extra_checks(s):
    """[checks] extra = ["uxel.module:function", ...]: family checks run after the simulations."""
    return list(s.get("checks", {}).get("extra", []))


def ports(s):
    """Signal port names of the cell, as in the schematic (CML pin X -> XP, XN)."""
    p = s["pins"]
    ins = [x + sfx for x in p["cml_in"] for sfx in ("P", "N")] + p["cmos_in"]
    outs = [x + sfx for x in p["cml_out"] for sfx in ("P", "N")] + p["cmos_out"]
    return ins, outs
