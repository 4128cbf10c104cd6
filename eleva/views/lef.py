import gdstk

from ..errors import GeometryError
from ..tech.layers import LAYERS

ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
USES = {"VDD": "POWER", "VNW": "POWER", "VSS": "GROUND", "VSUB": "GROUND"}


def text(made, top):
    """LEF of the top cell of the GDS cells that gds.cells gave, as one macro."""
    if top not in made:
        raise GeometryError("top", top, "the name of one of the GDS cells given")

    # Flattened copies, in whole nanometres
    polygons = {}
    for polygon in made[top].get_polygons():
        points = tuple((round(x * 1000), round(y * 1000)) for x, y in polygon.points)
        polygons.setdefault((polygon.layer, polygon.datatype), set()).add(points)
    labels = set()
    for label in made[top].get_labels():
        labels.add((label.text, label.layer, label.texttype, round(label.origin[0] * 1000), round(label.origin[1] * 1000)))

    pins = _pins(top, polygons, labels)
    x0, y0, x1, y1 = _bbox(polygons)

    lines = [
        f"# {top}, written by eleva",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {top}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {top} {_um(0)} {_um(0)} ;",
        f"  ORIGIN {_um(-x0)} {_um(-y0)} ;",
        f"  SIZE {_um(x1 - x0)} BY {_um(y1 - y0)} ;",
    ]

    # PINS
    for name in sorted(pins):
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {USES.get(name, 'SIGNAL')} ;", "    PORT"]
        for metal in ROUTING:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                lines += _geometry(_shapes(pins[name][metal], []), "        ")
        lines += ["    END", f"  END {name}"]

    # OBSTRUCTIONS
    obstruction = []
    for metal in ROUTING:
        drawn = polygons.get(LAYERS[f"{metal}.drawing"], set())
        taken = set().union(*(pin.get(metal, set()) for pin in pins.values()))
        shapes = _shapes(drawn, taken)
        if shapes:
            obstruction += [f"    LAYER {metal} ;", *_geometry(shapes, "      ")]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {top}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _pins(top, polygons, labels):
    """Pin name -> metal -> polygons, each found under a label on that metal."""
    metals = {LAYERS[f"{metal}.drawing"][0]: metal for metal in ROUTING}
    pins = {}
    for name, layer, texttype, x, y in sorted(labels):
        metal = metals.get(layer)
        if metal is None or texttype not in {LAYERS[f"{metal}.{purpose}"][1] for purpose in ("label", "pin", "drawing")}:
            continue
        found = _under(polygons.get(LAYERS[f"{metal}.pin"], ()), x, y)
        found = found or _under(polygons.get(LAYERS[f"{metal}.drawing"], ()), x, y)
        if not found:
            raise GeometryError("label", f"{name} on {metal} at ({_um(x)}, {_um(y)})", f"a point inside a {metal} shape")
        pins.setdefault(name, {}).setdefault(metal, set()).update(found)
    if not pins:
        raise GeometryError("labels", top, "at least one port labelled on metal")
    return pins


def _under(candidates, x, y):
    return {points for points in candidates if gdstk.Polygon(points).contain((x, y))}


def _bbox(polygons):
    corners = [point for shapes in polygons.values() for points in shapes for point in points]
    xs, ys = [x for x, _ in corners], [y for _, y in corners]
    return min(xs), min(ys), max(xs), max(ys)


def _shapes(keep, cut):
    """Area of keep outside cut as rectangles, then any other polygons, in a fixed order."""
    if not keep:
        return []
    pieces = gdstk.boolean([gdstk.Polygon(p) for p in sorted(keep)], [gdstk.Polygon(p) for p in sorted(cut)], "not")
    rects, others = [], []
    for piece in pieces:
        points = [(round(x), round(y)) for x, y in piece.points]
        if _rectilinear(points):
            rects += _slabs(points)
        elif piece.area() > 0:
            others.append(tuple(points))
    return sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2])) + sorted(others)


def _rectilinear(points):
    return all(a[0] == b[0] or a[1] == b[1] for a, b in zip(points, points[1:] + points[:1]))


def _slabs(points):
    """Cut a rectilinear polygon into horizontal bands, joining bands stacked with equal x extent."""
    edges = [(a[0], min(a[1], b[1]), max(a[1], b[1])) for a, b in zip(points, points[1:] + points[:1]) if a[0] == b[0] and a[1] != b[1]]
    heights = sorted({y for _, y in points})
    rects, open_ = [], {}
    for low, high in zip(heights, heights[1:]):
        middle = (low + high) / 2
        crossings = sorted(x for x, bottom, top in edges if bottom < middle < top)

        # Even-odd spans; gdstk joins a hole to its outline by a doubled edge, so touching spans are merged
        spans = []
        for left, right in zip(crossings[::2], crossings[1::2]):
            if spans and spans[-1][1] == left:
                spans[-1] = (spans[-1][0], right)
            elif left < right:
                spans.append((left, right))

        for span in [s for s in open_ if s not in spans]:
            rects.append((span[0], open_.pop(span), span[1], low))
        for span in spans:
            open_.setdefault(span, low)
    for span, bottom in open_.items():
        rects.append((span[0], bottom, span[1], heights[-1]))
    return rects


def _geometry(shapes, indent):
    lines = []
    for shape in shapes:
        if isinstance(shape[0], tuple):
            lines.append(f"{indent}POLYGON {' '.join(f'{_um(x)} {_um(y)}' for x, y in shape)} ;")
        else:
            lines.append(f"{indent}RECT {' '.join(map(_um, shape))} ;")
    return lines


def _um(value):
    """Whole nanometres as micrometres with three decimals, exactly."""
    whole, part = divmod(abs(value), 1000)
    return f"{'-' if value < 0 else ''}{whole}.{part:03d}"
