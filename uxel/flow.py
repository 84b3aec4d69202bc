"""Chains the steps for every cell, cells in parallel on all cores.

  python -m uxel.flow build [CELL ...]   schematic netlist + layout  (make cell)
  python -m uxel.flow check [CELL ...]   build, then DRC (alone and abutted), the guard rings' closure, LVS,
                                         extraction, tt/ss simulation
  python -m uxel.flow bench              check everything and print seconds per cell per step

Results go to build/<cell>/status.json; a failing cell prints one line naming the cell, the file and the
cause (or where the report is) and never stops the other cells.
"""
import argparse
import importlib
import json
import os
import resource
import sys
import time
import traceback
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, wait
from pathlib import Path

from uxel import drc, layout, lvs, pex, proc, ring, schematic, sim, spec, tech, unmet
from uxel.tech import FlowError

STEPS = ["spec", "netlist", "layout", "drc", "abut", "ring", "lvs", "pex", "sim_tt", "sim_ss"]


def verdict(cell, step, detail):
    """A step's result as pass or fail: a dict carries its own verdict in "ok", a string names the file the
    step wrote (and passes when that file exists); anything else (a dict without "ok", None) is a step that
    said nothing and fails."""
    if isinstance(detail, dict):
        if "ok" not in detail or detail["ok"] not in (True, False):
            raise FlowError(cell, tech.BUILD / cell, f"step {step} returned no verdict (ok = {detail.get('ok')!r})")
        return bool(detail["ok"])
    if isinstance(detail, str) and detail:
        if not Path(detail).is_file():
            raise FlowError(cell, detail, f"step {step} returned this file, which does not exist")
        return True
    raise FlowError(cell, tech.BUILD / cell, f"step {step} returned {detail!r}, neither a verdict nor a file")


def missed_only(detail):
    """True for a failed check whose every failure is a figure it measured and found outside its promise (a
    family check's `misses`, with its `fails` there and empty): the check decided, and the figure is a row of the
    unmet list (`make unmet`), not a check that could not run or decide. Anything else that failed is a fault."""
    return (isinstance(detail, dict) and detail.get("ok") is False and bool(detail.get("misses"))
            and detail.get("fails") == [])


def unmet_only(rec):
    """A step's record that failed only on figures not met (missed_only), as Cell.step writes it."""
    return not rec.get("ok") and rec.get("unmet") is True


class Cell:
    def __init__(self, name):
        self.name = name
        self.dir = tech.BUILD / name
        self.dir.mkdir(parents=True, exist_ok=True)
        self.status = {}
        self.spec = None

    @property
    def gds(self):
        return self.dir / f"{self.name}.gds"

    @property
    def spice(self):
        return self.dir / f"{self.name}.spice"

    @property
    def pex(self):
        return self.dir / "pex" / f"{self.name}.pex.spice"

    def step(self, name, fn):
        t0 = time.time()
        m = proc.metered()
        try:
            with m:
                detail = fn()
            ok = verdict(self.name, name, detail)
            rec = {"ok": ok, "detail": detail}
            if not ok:
                rec["error"] = f"{self.name}: " + detail.get("why", "check failed")
                if missed_only(detail):
                    rec["unmet"] = True
        except FlowError as e:
            rec = {"ok": False, "error": str(e)}
        except Exception as e:  # a bug of ours: keep the other cells going, say where
            tb = traceback.extract_tb(e.__traceback__)[-1]
            rec = {"ok": False, "error": f"{self.name}: {tb.filename}:{tb.lineno}: {type(e).__name__}: {e}"}
        rec["seconds"] = round(time.time() - t0, 2)
        rec["cpu"] = round(m.cpu, 2)      # CPU seconds of the step's tools and Python (uxel.proc)
        self.status[name] = rec
        return rec["ok"]

    def save(self):
        (self.dir / "status.json").write_text(json.dumps(self.status, indent=1, default=str))


def _drc_verdicts(name, batch):
    """[(ok, violations, why)] for the cell alone and abutted, from a DRC batch's result (drc.run_batch: its
    cells, report, or error). A marker that no array owns fails every cell of the batch."""
    if "error" in batch or name not in batch["cells"]:
        err = batch.get("error") or f"{name}: not in the DRC batch"
        return [(False, {}, err), (False, {}, err)]
    alone, abut = batch["cells"][name]
    stray = batch["cells"].get(None, ({}, {}))[0]
    more = f" and {sum(stray.values())} markers of no cell {sorted(stray)}" if stray else ""
    out = []
    for v, what in ((alone, "DRC (cell alone)"), (abut, "abutment DRC")):
        out.append((not v and not stray, v,
                    f"{name}: {what}: {sum(v.values())} violations {sorted(v)}{more}, report {batch['report']}"))
    return out


def _drc_one(c):
    """The kit DRC of one cell alone and abutted (a batch of one): the two step details."""
    res, lyrdb = drc.run_batch({c.name: c.gds}, c.dir / "abut" / "drc")
    known = unmet.drc_alone_known().get(c.name)
    out = []
    for ok, v, why in _drc_verdicts(c.name, {"cells": res, "report": str(lyrdb)}):
        d = {"ok": ok, "violations": v, "why": why}
        # alone, rules that targets.toml lists as broken by this cell alone: a row of the unmet list (as in
        # _drc_steps)
        if not ok and not out and known and v and None not in res and set(v) <= known[1]:
            d.update(misses=[why], fails=[])
        out.append(d)
    return out


def _lvs(c):
    if c.spec["kind"] == "fill":
        gds, net, top = lvs.fill_context(c.name, c.gds, c.spice, c.dir / "lvs_ctx")
        r = lvs.run_lvs(c.name, gds, net, c.dir / "lvs", top=top)
    else:
        r = lvs.run_lvs(c.name, c.gds, c.spice, c.dir / "lvs")
    return r


def _sim(c, corner):
    load = c.spec.get("bench", {}).get("load", "self")
    load_pex = None if load == "self" else tech.BUILD / load / "pex" / f"{load}.pex.spice"
    if load_pex is not None and not load_pex.exists():
        raise FlowError(c.name, load_pex, f"load cell {load} has no extraction (build it first)")
    r = sim.check(c.name, c.spec, c.pex, corner, c.dir / f"sim_{corner}", load_pex)
    r["why"] = f"sim {corner}: {'; '.join(r['fails'])}, report {c.dir / f'sim_{corner}' / 'result.json'}"
    return r


def extra_step_name(entry):
    return "x_" + entry.split(":")[1]


def checks_of(s):
    """The check steps a whole flow run gives a cell of spec s (check_cell): DRC alone and abutted, LVS, and for
    a cell that is not a fill the closure of its guard rings (uxel.ring), the tt and ss simulation of a CML cell
    and the family checks of [checks] extra.
    The datasheet and the overview say 'not run' for any of them that a status lacks."""
    if s["kind"] == "fill":
        return ["drc", "abut", "lvs"]
    return (["drc", "abut", "ring", "lvs"] + ([f"sim_{c}" for c in tech.CORNERS] if s["kind"] == "cml" else [])
            + [extra_step_name(e) for e in spec.extra_checks(s)])


def _extra(c, entry):
    """A family check named in spec.toml [checks] extra: fn(cell) -> dict(ok=..., why=..., numbers...)."""
    mod, fn = entry.split(":")
    f = getattr(importlib.import_module(mod), fn, None)
    if f is None:
        raise FlowError(c.name, c.spec["path"], f"[checks] extra: {entry} not found")
    return f(c)


def build_cell(name):
    c = Cell(name)

    def _spec():
        c.spec = spec.load(name)
        return {"ok": True, "kind": c.spec["kind"]}

    ok = c.step("spec", _spec)
    ok = c.step("netlist", lambda: str(schematic.netlist(name))) and ok
    ok = c.step("layout", lambda: str(layout.build(name))) and ok
    return c, ok


CHECKS = ("drc", "abut", "ring", "lvs", "pex", "sim")


def load_built(name):
    """The cell as _build_only left it (build/<cell>/status.json): (Cell, every build step ok)."""
    c = Cell(name)
    st = json.loads((c.dir / "status.json").read_text())
    c.status = {k: st[k] for k in ("spec", "netlist", "layout") if k in st}
    ok = len(c.status) == 3 and all(v.get("ok") for v in c.status.values())
    if ok:
        c.spec = spec.load(name)
    return c, ok


def check_cell(name, steps=CHECKS, built=False):
    """The checks (all by default) for one cell after building it (or, built=True, on the build that
    _build_only left); returns (name, status dict)."""
    c, ok = load_built(name) if built else build_cell(name)
    if ok and "ring" in steps and c.spec["kind"] != "fill":
        c.step("ring", lambda: ring.check(c))
    if ok:
        def extracted_chain():
            if "lvs" in steps:
                c.step("lvs", lambda: _lvs(c))
            if c.spec["kind"] == "fill" or not ({"pex", "sim"} & set(steps)):
                return
            if c.step("pex", lambda: str(pex.extract(name, c.gds, c.dir / "pex"))) and "sim" in steps:
                if c.spec["kind"] == "cml":
                    for corner in tech.CORNERS:
                        c.step(f"sim_{corner}", lambda corner=corner: _sim(c, corner))
                for entry in spec.extra_checks(c.spec):
                    c.step(extra_step_name(entry), lambda entry=entry: _extra(c, entry))

        with ThreadPoolExecutor(3) as ex:
            futs = [ex.submit(extracted_chain)]
            if {"drc", "abut"} & set(steps):
                def drc_steps():
                    both = {}

                    def run_both():
                        both["r"] = _drc_one(c)
                        return both["r"][0]

                    def abut_result():
                        if "r" not in both:
                            raise FlowError(c.name, c.dir / "abut", "DRC did not run (see the drc step)")
                        return both["r"][1]
                    c.step("drc", run_both)
                    c.step("abut", abut_result)
                futs.append(ex.submit(drc_steps))
            for f in futs:
                f.result()
    c.save()
    return name, c.status


def process_cpu():
    """CPU seconds of this process and of every child it has waited for (user + system)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def jobs():
    return int(os.environ.get("UXEL_JOBS", tech.cores()))


def needs(name):
    """Cells whose extraction this cell's checks read: its bench load, and the cells named by the `needs`
    attribute of its family checks (e.g. the selector check reads the other selector cells)."""
    try:
        s = spec.load(name)
    except FlowError:
        return set()
    out = {s.get("bench", {}).get("load", "self")}
    for entry in spec.extra_checks(s):
        mod, fn = entry.split(":")
        try:
            out |= set(getattr(getattr(importlib.import_module(mod), fn), "needs", ()))
        except (ImportError, AttributeError):
            pass            # reported by the check step itself
    return out - {"self", name}


def order(names):
    """{cell: the cells of names it must run after}: a cell starts once the cells whose extractions it reads
    are done (the others it reads from build/ if up to date, or builds them itself)."""
    return {n: needs(n) & set(names) for n in names}


def run_many(fn, names, quiet=False, after=None, report=None, **kw):
    """fn(name, **kw) for every name in worker processes; a name starts once all of after[name] are done.
    report(name, status) is called as each finishes (default: one line per cell, unless quiet)."""
    report = report or (None if quiet else report_line)
    results = {}
    if not names:
        return results
    after = after or {}
    waiting = list(names)
    with ProcessPoolExecutor(max(1, min(jobs(), len(names)))) as ex:
        futs = {}

        def submit_ready():
            ready = [n for n in waiting if not (after.get(n, set()) - set(results))]
            if not ready and not futs and waiting:
                ready = list(waiting)          # a cycle in the needs: run them anyway
            for n in ready:
                waiting.remove(n)
                futs[ex.submit(fn, n, **kw)] = n

        submit_ready()
        while futs:
            done, _ = wait(futs, return_when=FIRST_COMPLETED)
            for f in done:
                n = futs.pop(f)
                try:
                    name, st = f.result()
                except Exception as e:  # the worker itself died
                    name, st = n, {"flow": {"ok": False, "error": f"{n}: worker died: {e}"}}
                results[name] = st
                if report is not None:
                    report(name, st)
            submit_ready()
    return results


DRC_BATCH = "(drc batch)"
DRC_DIR = tech.BUILD / "drc_batch"


def _job(name, steps):
    """A worker's job in check_all: the one DRC run of every built cell, or one cell's other checks."""
    if name != DRC_BATCH:
        return check_cell(name, steps, built=True)
    t0, c0 = time.time(), process_cpu()
    cells = dict(steps)         # here: {cell: GDS} of the built cells, read before the other checks start
    try:
        res, lyrdb = drc.run_batch(cells, DRC_DIR)
        out = {"cells": res, "report": str(lyrdb)}
    except FlowError as e:
        out = {"error": str(e)}
    except Exception as e:  # a bug of ours: every cell's DRC step says where
        tb = traceback.extract_tb(e.__traceback__)[-1]
        out = {"error": f"DRC batch: {tb.filename}:{tb.lineno}: {type(e).__name__}: {e}"}
    out.update(cpu=round(process_cpu() - c0, 2), seconds=round(time.time() - t0, 2), n=len(cells))
    return name, out


def _drc_steps(name, batch):
    """The drc and abut step records of one cell from the batch's result; the run's cost is shared equally
    and counted once, in the drc step."""
    share = {"seconds": round(batch["seconds"] / max(1, batch["n"]), 2),
             "cpu": round(batch["cpu"] / max(1, batch["n"]), 2), "batch": batch["n"]}
    recs = []
    known = unmet.drc_alone_known().get(name)
    stray = batch.get("cells", {}).get(None)
    for ok, v, why in _drc_verdicts(name, batch):
        rec = {"ok": ok, "detail": {"violations": v, "report": batch.get("report")}, **share}
        if not ok:
            rec["error"] = why
            # alone, a rule that targets.toml lists as broken by this cell alone (kind drc): a row of the
            # unmet list while every rule reported is one of them; any other rule, or a stray marker, fails
            if not recs and known and v and not stray and set(v) <= known[1]:
                rec["unmet"], rec["unmet_row"] = True, known[0]
        recs.append(rec)
        share = dict(share, seconds=0.0, cpu=0.0)
    return tuple(recs)


def check_all(names, steps=CHECKS, quiet=False):
    """Every check of every cell. With DRC among the steps and more than one cell, the kit DRC runs once on
    all the built cells (drc.run_batch, beside the other checks in the same pool of workers) instead of
    once per cell: its start-up and rule set cost as much for one small cell as for all of them."""
    if not ({"drc", "abut"} & set(steps)) or len(names) < 2:
        return run_many(check_cell, names, quiet=quiet, after=order(names), steps=steps)
    run_many(_build_only, names, quiet=True)
    # the built cells, read here: once the checks run, each cell's job rewrites its status.json, and a read
    # beside that write could see it half written
    built = {}
    for n in names:
        try:
            c, ok = load_built(n)
        except (OSError, ValueError):
            ok = False
        if ok:
            built[n] = str(c.gds)
    rest = tuple(s for s in steps if s not in ("drc", "abut"))
    held, batch = {}, {}

    def report(name, st):
        if name == DRC_BATCH:
            batch.update(st)
            if not quiet:
                bad = sorted(n for n, (a, b) in st.get("cells", {}).items() if a or b)
                print(f"{'FAIL' if 'error' in st or bad else 'ok  '} kit DRC of {st['n']} cells in one run "
                      f"({st['cpu']:.0f} CPU-s)" + (f": {st['error']}" if "error" in st else
                                                    f": violations in {' '.join(map(str, bad))}" if bad else ""),
                      flush=True, file=sys.__stdout__)
            for n in list(held):
                report(n, held.pop(n))
            return
        if not batch:
            held[name] = st           # its DRC is still running: said once the batch is done
            return
        if "layout" in st and st["layout"].get("ok"):
            st["drc"], st["abut"] = _drc_steps(name, batch)
            d = tech.BUILD / name
            (d / "status.json").write_text(json.dumps(st, indent=1, default=str))
        if not quiet:
            report_line(name, st)

    after = order(names)
    after[DRC_BATCH] = set()
    kw = {n: rest for n in names}
    kw[DRC_BATCH] = built
    res = run_many(_job_kw, [DRC_BATCH] + list(names), quiet=quiet, after=after, report=report, steps=kw)
    res.pop(DRC_BATCH, None)
    return res


def _job_kw(name, steps):
    return _job(name, steps[name])


def report_line(name, st):
    if isinstance(st, tuple):
        st = st[1]
    bad = [s for s in st.values() if not s.get("ok")]
    t = sum(s.get("seconds", 0) for s in st.values())
    for s in bad:
        print(f"{'UNMET' if unmet_only(s) else 'FAIL'} {s.get('error')}", flush=True, file=sys.__stdout__)
    if not bad:
        print(f"ok   {name} ({t:.0f} s of steps)", flush=True, file=sys.__stdout__)


def _build_only(name):
    c, ok = build_cell(name)
    c.save()
    return name, c.status


def main(argv=None):
    ap = argparse.ArgumentParser(prog="uxel.flow")
    ap.add_argument("what", choices=["build", "check", "bench"])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--steps", default=",".join(CHECKS), help=f"comma list of {CHECKS}")
    a = ap.parse_intermixed_args(argv)
    steps = tuple(x for x in a.steps.split(",") if x)
    bad = [x for x in steps if x not in CHECKS]
    if bad:
        print(f"FAIL --steps: unknown step {bad[0]} (known: {', '.join(CHECKS)})")
        return 2
    try:
        tech.kit()
    except FlowError as e:
        print(f"FAIL {e}")
        return 2
    names = a.cells or tech.cell_names()
    unknown = [n for n in names if not (tech.CELLS / n).is_dir()]
    if unknown:
        print(f"FAIL {unknown[0]}: {tech.CELLS / unknown[0]}: no such cell")
        return 2
    t0 = time.time()
    print(f"uxel: {a.what} {len(names)} cells on {jobs()} cores", flush=True)
    if a.what == "build":
        res = run_many(_build_only, names)
    else:
        res = check_all(names, steps)
    wall = time.time() - t0
    for n in names:
        if n not in res:
            res[n] = {"flow": {"ok": False, "error": f"{n}: the flow returned no result for this cell"}}
    if a.what != "build" and set(steps) == set(CHECKS):
        from uxel import datasheet
        for n in names:
            try:
                datasheet.render(n)
            except Exception as e:      # a datasheet that does not render fails its cell
                err = f"{n}: datasheet: {type(e).__name__}: {e}"
                print(f"FAIL {err}", flush=True)
                res[n]["datasheet"] = {"ok": False, "error": err}
    if a.what == "bench":
        print_bench(res, wall)
    # a cell whose only failures are figures not met (unmet_only) is built and checked: its figures are rows of
    # the unmet list, printed by `make unmet`; any other failure fails the run
    failed = [n for n, st in res.items() if any(not s.get("ok") and not unmet_only(s) for s in st.values())]
    short = [n for n, st in res.items() if n not in failed and any(unmet_only(s) for s in st.values())]
    left = [x for x in CHECKS if x not in steps] if a.what != "build" else []
    print(f"uxel: {len(names) - len(failed) - len(short)} of {len(names)} cells clean in {wall:.0f} s"
          + (f" in the steps run ({', '.join(steps)}); not run: {', '.join(left)}, no datasheet rendered"
             if left else "")
          + (f"; failing: {' '.join(sorted(failed))}" if failed else "")
          + (f"; promises not met (make unmet): {' '.join(sorted(short))}" if short else ""), flush=True)
    return 1 if failed else 0


def print_bench(res, wall):
    """CPU seconds per cell per step (each tool's own, uxel.proc) and, in a second table, wall seconds."""
    cols = [s for s in STEPS if any(s in st for st in res.values())]
    fam = sorted({k for st in res.values() for k in st if k.startswith("x_")})
    for what, key in (("CPU seconds", "cpu"), ("wall seconds", "seconds")):
        print(f"{what} per cell per step (drc: the cell's share of the one DRC run of all cells)")
        print(f"{'cell':22s}" + "".join(f"{c:>8s}" for c in cols) + f"{'family':>8s}{'sum':>8s}")
        for n in sorted(res):
            st = res[n]
            v = [st[c].get(key, 0) if c in st else None for c in cols]
            f = sum(st[k].get(key, 0) for k in fam if k in st)
            print(f"{n:22s}" + "".join(f"{x:8.1f}" if x is not None else f"{'-':>8s}" for x in v)
                  + f"{f:8.1f}{sum(x or 0 for x in v) + f:8.1f}")
    print(f"wall time {wall:.1f} s for {len(res)} cells on {jobs()} cores")


if __name__ == "__main__":
    sys.exit(main())
