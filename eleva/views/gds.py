import datetime
import os
import tempfile

import gdstk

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


def library(cell):
    made = {}
    _collect(cell, made)
    lib = gdstk.Library(name="eleva", unit=1e-6, precision=1e-9)
    for name in sorted(made):
        lib.add(made[name])
    return lib


def _collect(cell, made):
    for foreign in cell.foreign_cells():
        made[foreign.name] = foreign
    for sub in cell.subcells():
        _collect(sub, made)
    drawing = cell.drawing()
    top = cell_of(cell.cell_name, drawing)
    for placement in sorted(drawing.placements):
        top.add(gdstk.Reference(made[placement.cell], (placement.x / 1000, placement.y / 1000)))
    made[cell.cell_name] = top


def data(cell):
    """GDS bytes of the cell and every cell it places."""
    handle, path = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    try:
        library(cell).write_gds(path, timestamp=TIMESTAMP)
        with open(path, "rb") as file:
            return file.read()
    finally:
        os.unlink(path)
