import contextlib
import dataclasses
import os
import re
import sys
from pathlib import Path

import gdstk

from ..draw import Drawing, nm
from ..errors import GeometryError
from ..tech.legal import on_grid
from ..tech.rules import rule
from .cell import Cell, check_name

KINDS = {"ptap": ("psdm.drawing", "VSUB"), "ntap": ("nsdm.drawing", "VNW")}
DIFF, NSDM = (65, 20), (93, 44)
TAP = 410            # ring width, licon.7 on both sides of a 0.17 um contact
METAL = 330
CORNER_CLEAR = 200   # keeps side contacts off the corner contacts
GDS_HEADER = bytes((0, 6, 0, 2))


@dataclasses.dataclass(frozen=True)
class Foreign:
    top: str
    cells: tuple
    bbox: tuple
    n_diffusion: bool    # holds n+ diffusion, which an n-tap ring's n-well would swallow
    pins: tuple          # (layer, datatype, points) on pin purposes
    labels: tuple        # (text, layer, texttype, x, y)
    spice: str
    ports: tuple


@dataclasses.dataclass(frozen=True)
class GuardRing(Cell):
    kind: str = "ptap"
    around: object = None
    spacing: float = 0.5
    name: str = None
    cell: str = None

    def __post_init__(self):
        if self.kind not in KINDS:
            raise GeometryError("kind", self.kind, ", ".join(KINDS))
        check_name(self.name)
        if on_grid("spacing", self.spacing) < 270:
            raise GeometryError("spacing", self.spacing, "at least 0.27 um")
        if isinstance(self.around, Path):
            object.__setattr__(self, "around", str(self.around))
        if isinstance(self.around, Cell):
            foreign = None
        elif isinstance(self.around, str):
            foreign = _read(self.around, self.cell)
        else:
            raise GeometryError("around", self.around, "a cell or the path of a GDS file")
        object.__setattr__(self, "_foreign", foreign)
        if self.kind == "ntap" and self._n_diffusion():
            raise GeometryError("around", self.inner_name, "a cell without n+ diffusion; an n-tap ring floods its inside with n-well for PMOS")

    def _n_diffusion(self):
        if self._foreign:
            return self._foreign.n_diffusion
        rects = self.around.drawing().rects
        return _overlap([r for r in rects if r.layer == "diff.drawing"], [r for r in rects if r.layer == "nsdm.drawing"])

    @property
    def inner_name(self):
        return self._foreign.top if self._foreign else self.around.cell_name

    @property
    def cell_name(self):
        return self.name or f"{self.inner_name}_{self.kind}"

    @property
    def net(self):
        return KINDS[self.kind][1]

    def inner_ports(self):
        return list(self._foreign.ports) if self._foreign else self.around.ports()

    def ports(self):
        inner = self.inner_ports()
        return inner if self.net in inner else [*inner, self.net]

    def devices(self):
        return []

    def subcells(self):
        return [] if self._foreign else [self.around]

    def foreign_cells(self):
        return list(self._foreign.cells) if self._foreign else []

    def foreign_spice(self):
        return [self._foreign.spice] if self._foreign and self._foreign.spice else []

    def instances(self):
        if self._foreign and not self._foreign.spice:
            return []
        return [(self.inner_name, self.inner_name, self.inner_ports())]

    # LAYOUT

    def draw(self):
        d = Drawing()
        if self._foreign:
            x0, y0, x1, y1 = self._foreign.bbox
            d.copied += self._foreign.pins
            d.copied_labels += self._foreign.labels
        else:
            inner = self.around.drawing()
            x0, y0, x1, y1 = inner.bbox()
            for label in inner.labels:
                d.labels.append(label)
            for rect in inner.rects:
                if rect.layer.endswith(".pin"):
                    d.rect(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1)
        d.place(self.inner_name)

        gap = nm(self.spacing)
        left, bottom, right, top = x0 - gap - TAP, y0 - gap - TAP, x1 + gap + TAP, y1 + gap + TAP
        implant, _ = KINDS[self.kind]
        sides = [(left, bottom, right, bottom + TAP), (left, top - TAP, right, top),
                 (left, bottom, left + TAP, top), (right - TAP, bottom, right, top)]
        grow = rule("nsd.5a")
        for sx0, sy0, sx1, sy1 in sides:
            d.rect("tap.drawing", sx0, sy0, sx1, sy1)
            d.rect(implant, sx0 - grow, sy0 - grow, sx1 + grow, sy1 + grow)
            cx, cy = (sx0 + sx1) // 2, (sy0 + sy1) // 2
            inset = (TAP - METAL) // 2
            d.rect("li1.drawing", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            d.rect("met1.drawing", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            if sx1 - sx0 > sy1 - sy0:
                d.cuts_along_x("licon1.drawing", cy, sx0 + 120, sx1 - 120, rule("licon.1"), rule("licon.2"))
                d.cuts_along_x("mcon.drawing", cy, sx0 + 120, sx1 - 120, rule("mcon.1"), rule("ct.2"))
            else:
                d.cuts_along_y("licon1.drawing", cx, sy0 + TAP + CORNER_CLEAR, sy1 - TAP - CORNER_CLEAR, rule("licon.1"), rule("licon.2"))
                d.cuts_along_y("mcon.drawing", cx, sy0 + TAP + CORNER_CLEAR, sy1 - TAP - CORNER_CLEAR, rule("mcon.1"), rule("ct.2"))
        if self.kind == "ntap":
            well = rule("diff/tap.10")
            d.rect("nwell.drawing", left - well, bottom - well, right + well, top + well)
        inset = (TAP - METAL) // 2
        d.pin("met1", self.net, left + inset, bottom + inset, right - inset, bottom + TAP - inset)
        return d


def _read(path, wanted):
    file = Path(path)
    if not file.is_file():
        raise GeometryError("around", path, "no such GDS file")
    raw = file.read_bytes()
    if raw[:4] != GDS_HEADER:
        raise GeometryError("around", path, "not a GDS file (no GDS header record)")
    try:
        with _quiet_stderr():
            library = gdstk.read_gds(str(file))
    except Exception:
        raise GeometryError("around", path, "not a readable GDS file") from None
    tops = library.top_level()
    if wanted is not None:
        chosen = [cell for cell in library.cells if cell.name == wanted]
        if not chosen:
            raise GeometryError("cell", wanted, f"a cell of {path}")
        top = chosen[0]
    elif not tops:
        raise GeometryError("around", path, "a GDS file with one top cell; it holds none")
    elif len(tops) > 1:
        raise GeometryError("around", path, f"a GDS file with one top cell; it holds {', '.join(sorted(c.name for c in tops))} (choose one with --cell)")
    else:
        top = tops[0]
    box = top.bounding_box()
    if box is None:
        raise GeometryError("around", path, f"a GDS file whose cell {top.name} holds shapes")
    (bx0, by0), (bx1, by1) = box
    bbox = (_floor(bx0), _floor(by0), -_floor(-bx1), -_floor(-by1))

    pins = tuple((p.layer, p.datatype, tuple(map(tuple, p.points))) for p in top.polygons if p.datatype == 16)
    labels = tuple((l.text, l.layer, l.texttype, l.origin[0], l.origin[1]) for l in top.labels)
    spice_file = file.with_suffix(".spice")
    spice, ports = "", tuple(sorted({l[0] for l in labels}))
    if spice_file.is_file():
        text = spice_file.read_text()
        found = re.search(rf"^\.subckt\s+{re.escape(top.name)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
        if found:
            spice = "\n".join(line for line in text.strip().splitlines() if not line.startswith("*")).strip()
            ports = tuple(found.group(1).replace("\n+", " ").split())
    flat = top.copy(f"{top.name}_flat").flatten()
    diffusion = [p for p in flat.polygons if (p.layer, p.datatype) == DIFF]
    implant = [p for p in flat.polygons if (p.layer, p.datatype) == NSDM]
    n_diffusion = bool(diffusion and implant and gdstk.boolean(diffusion, implant, "and"))
    return Foreign(top.name, tuple(library.cells), bbox, n_diffusion, pins, labels, spice, ports)


def _overlap(first, second):
    return any(a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1 for a in first for b in second)


@contextlib.contextmanager
def _quiet_stderr():
    """gdstk reports read errors on the C stream as well as by raising."""
    sys.stderr.flush()
    saved = os.dup(2)
    with open(os.devnull, "w") as sink:
        os.dup2(sink.fileno(), 2)
        try:
            yield
        finally:
            os.dup2(saved, 2)
            os.close(saved)


def _floor(value_um):
    nanometres = int(value_um * 1000 // 1)
    return nanometres - nanometres % 5
