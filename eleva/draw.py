import dataclasses

from .tech.layers import LAYERS
from .tech.rules import rule


def nm(value_um):
    return round(value_um * 1000)


@dataclasses.dataclass(frozen=True, order=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")


@dataclasses.dataclass(frozen=True, order=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclasses.dataclass(frozen=True, order=True)
class Placement:
    cell: str
    x: int
    y: int


class Drawing:
    """Shapes of one cell in nm, kept on the 5 nm grid."""

    def __init__(self):
        self.rects = []
        self.labels = []
        self.placements = []
        self.copied = []     # (layer, datatype, points in um) taken from another file
        self.copied_labels = []  # (text, layer, texttype, x um, y um)

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise ValueError(f"{layer} edge at {value} nm is off the 5 nm grid")
        self.rects.append(Rect(layer, x0, y0, x1, y1))

    def box(self, layer, cx, cy, width, height):
        self.rect(layer, cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)

    def pin(self, metal, text, x0, y0, x1, y1):
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        self.labels.append(Label(f"{metal}.label", text, _grid((x0 + x1) // 2), _grid((y0 + y1) // 2)))

    def place(self, cell, x=0, y=0):
        self.placements.append(Placement(cell, x, y))

    def merge(self, other):
        self.rects += other.rects
        self.labels += other.labels
        self.placements += other.placements
        self.copied += other.copied
        self.copied_labels += other.copied_labels

    def turned(self, twice_x, twice_y):
        """A copy turned by 180 degrees about (twice_x / 2, twice_y / 2), in nm."""
        if self.placements or self.copied or self.copied_labels:
            raise ValueError("only drawn shapes and labels can be turned")
        d = Drawing()
        d.rects = [Rect(r.layer, twice_x - r.x1, twice_y - r.y1, twice_x - r.x0, twice_y - r.y0) for r in self.rects]
        d.labels = [Label(l.layer, l.text, twice_x - l.x, twice_y - l.y) for l in self.labels]
        return d

    def moved(self, dx, dy):
        """A copy moved by dx, dy in nm."""
        d = Drawing()
        d.rects = [Rect(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy) for r in self.rects]
        d.labels = [Label(l.layer, l.text, l.x + dx, l.y + dy) for l in self.labels]
        d.placements = [Placement(p.cell, p.x + dx, p.y + dy) for p in self.placements]
        d.copied = [(layer, datatype, tuple((x + dx / 1000, y + dy / 1000) for x, y in points))
                    for layer, datatype, points in self.copied]
        d.copied_labels = [(text, layer, texttype, x + dx / 1000, y + dy / 1000)
                           for text, layer, texttype, x, y in self.copied_labels]
        return d

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if not chosen:
            raise ValueError("the drawing holds no shapes")
        return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                max(r.x1 for r in chosen), max(r.y1 for r in chosen))

    def cuts_along_y(self, layer, cx, y0, y1, size, space):
        """A column of square cuts centred between y0 and y1; returns their span."""
        return self._cuts(layer, cx, y0, y1, size, space, vertical=True)

    def cuts_along_x(self, layer, cy, x0, x1, size, space):
        return self._cuts(layer, cy, x0, x1, size, space, vertical=False)

    def _cuts(self, layer, across, low, high, size, space, vertical):
        count = max(1, (high - low - size) // (size + space) + 1)
        span = count * size + (count - 1) * space
        start = _grid(low + (high - low - span) // 2)
        for index in range(count):
            near = start + index * (size + space)
            if vertical:
                self.rect(layer, across - size // 2, near, across + size // 2, near + size)
            else:
                self.rect(layer, near, across - size // 2, near + size, across + size // 2)
        return start, start + span


def _grid(value):
    return value - value % 5
