"""Helpers shared by the damaged-copy tests: read a built cell, write a damaged copy, um -> dbu, and a
flow-like cell object for a damaged copy."""
import types

import klayout.db as db

from uxel import pex, spec


def load(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


def save(ly, path):
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(path), opt)
    return path


def um(v):
    return int(round(v * 1000))


def scratch_cell(name, d, gds):
    """A flow-like cell object for a damaged copy: its extraction and results live in the scratch folder d."""
    d.mkdir(parents=True, exist_ok=True)
    c = types.SimpleNamespace(name=name, dir=d, gds=gds, spice=None, spec=spec.load(name))
    c.pex = pex.extract(name, gds, d / "pex")
    return c


def start(jobs):
    """The damaged copies of one test module built and checked side by side (each job is Magic, LVS and ngspice
    processes): jobs is {name: fn}; returns {name: Future}. Each test reads its own job's result, so a failure
    (or a crash, which is not a catch) lands in that test."""
    from concurrent.futures import ThreadPoolExecutor
    ex = ThreadPoolExecutor(max(1, len(jobs)))
    futs = {k: ex.submit(fn) for k, fn in jobs.items()}
    ex.shutdown(wait=False)
    return futs
