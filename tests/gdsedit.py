"""GDS helpers shared by the damaged-copy tests: read a built cell, write a damaged copy, um -> dbu."""
import klayout.db as db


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
