import datetime
import hashlib
import os
import tempfile

import gdstk

from ..errors import GeometryError
from ..tech.layers import LAYERS

# Fixed so that the same parameters give the same bytes
TIMESTAMP = datetime.datetime(2026, 1, 1)


def cell_of(name, drawing):
    cell = gdstk.Cell(name)
    for rect in sorted(drawing.rects):
        layer, datatype = LAYERS[rect.layer]
        cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000), layer=layer, datatype=datatype))
    for label in sorted(drawing.labels):
        layer, texttype = LAYERS[label.layer]
        cell.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000), layer=layer, texttype=texttype))
    for layer, datatype, points in sorted(drawing.copied):
        cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    for text, layer, texttype, x, y in sorted(drawing.copied_labels):
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    return cell


def library(made):
    lib = gdstk.Library(name="eleva", unit=1e-6, precision=1e-9)
    for name in sorted(made):
        lib.add(made[name])
    return lib


def cells(cell):
    """Every GDS cell that the cell's file holds, by name."""
    made = {}
    _collect(cell, made)
    return made


def _collect(cell, made):
    for foreign in cell.foreign_cells():
        _add(made, foreign)
    for sub in cell.subcells():
        _collect(sub, made)
    drawing = cell.drawing()
    top = cell_of(cell.cell_name, drawing)
    for placement in sorted(drawing.placements):
        top.add(gdstk.Reference(made[placement.cell], (placement.x / 1000, placement.y / 1000)))
    _add(made, top)


def _add(made, cell):
    if cell.name in made and digest(made[cell.name]) != digest(cell):
        raise GeometryError("name", cell.name, "a name of its own, not one that a cell it holds already has")
    made[cell.name] = cell


def digest(cell):
    """Content of a GDS cell in whole nanometres, so that a cell read back from its file matches."""
    def point(xy):
        return round(xy[0] * 1000), round(xy[1] * 1000)

    items = [("polygon", p.layer, p.datatype, tuple(map(point, p.points))) for p in cell.polygons]
    items += [("label", l.text, l.layer, l.texttype, point(l.origin)) for l in cell.labels]
    items += [("reference", r.cell.name if isinstance(r.cell, gdstk.Cell) else str(r.cell), point(r.origin)) for r in cell.references]
    return hashlib.sha256(repr(sorted(items)).encode()).hexdigest()


def data(made):
    """GDS bytes of the cells that gds.cells gave."""
    handle, path = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    try:
        library(made).write_gds(path, timestamp=TIMESTAMP)
        with open(path, "rb") as file:
            return file.read()
    finally:
        os.unlink(path)
