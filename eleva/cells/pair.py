import dataclasses

from ..draw import Drawing, nm
from ..errors import GeometryError
from ..tech.legal import check_device
from ..tech.rules import rule
from .cell import Cell, Device, check_name
from .mirror import BREAK, BUS_HEIGHT, DEVICES, STRAP, STRAP_PITCH, STRIP
from .row import PAD, TIE_GAP, Side, Style, column, draw_row, gates, track_base
from .unit import Unit

NETS = {"A": ("GA", "DA"), "B": ("GB", "DB")}
ROW_GAP = 600        # between the facing met2 tracks of two rows
MOST = 64            # units a side


@dataclasses.dataclass(frozen=True)
class Pair(Cell):
    device: str
    unit: Unit
    m: int = None
    placement: str = "ABBA"
    dummies: bool = True
    allow_offset: bool = False
    name: str = None

    kind = "pair"

    def __post_init__(self):
        if not isinstance(self.unit, Unit):
            raise GeometryError("unit", self.unit, "a Unit(w, l, nf)")
        if self.device not in DEVICES:
            raise GeometryError("device", self.device, f"the pair draws {', '.join(DEVICES)}")
        check_device(self.device, self.unit.w / self.unit.nf, self.unit.l)
        if self.unit.nf != 1:
            raise GeometryError("unit.nf", self.unit.nf, "the pair draws one finger a unit so far")
        rows = self.placement.split("/") if isinstance(self.placement, str) else []
        if not rows or len(rows) > 2 or any(not row or set(row) - {"A", "B"} for row in rows):
            raise GeometryError("placement", self.placement, "one or two rows of A and B joined by '/', such as ABBA or ABBA/BAAB")
        if len({len(row) for row in rows}) != 1:
            raise GeometryError("placement", self.placement, "rows of equal length")
        count = self.placement.count("A")
        if count != self.placement.count("B"):
            raise GeometryError("placement", self.placement, "as many units of A as of B")
        m = count if self.m is None else self.m
        if isinstance(m, bool) or not isinstance(m, int) or m < count or m % count or m > MOST:
            raise GeometryError("m", self.m, f"a whole multiple of {count}, the units a side in {self.placement}, up to {MOST}")
        object.__setattr__(self, "m", m)
        for flag in ("dummies", "allow_offset"):
            if not isinstance(getattr(self, flag), bool):
                raise GeometryError(flag, getattr(self, flag), "True or False")
        check_name(self.name)
        offset = self.offset_um()
        if offset > 0 and not self.allow_offset:
            raise GeometryError("placement", self.placement,
                                f"a common-centroid string; its centroids of A and B lie {offset:.3f} um apart "
                                "(give allow_offset=True to draw it anyway)")

    @property
    def polarity(self):
        return DEVICES[self.device]

    def row_letters(self):
        repeat = self.m // self.placement.count("A")
        return [row * repeat for row in self.placement.split("/")]

    # PORTS AND DEVICES

    def ports(self):
        return ["GA", "GB", "DA", "DB", "TAIL", self.polarity.body]

    def devices(self):
        p, w, l = self.polarity, self.unit.w, self.unit.l
        found, counts, dummy = [], {"A": 0, "B": 0}, 0
        for row in self._row_gates():
            for g in row:
                if g.letter is None:
                    dummy += 1
                    found.append(Device(f"DUMMY_{dummy}", p.model, g.gate, g.gate, g.gate, p.body, w, l))
                    continue
                counts[g.letter] += 1
                gate, drain = NETS[g.letter]
                found.append(Device(f"{g.letter}_{counts[g.letter]}", p.model, drain, gate, "TAIL", p.body, w, l))
        return sorted(found, key=lambda device: (device.name.startswith("DUMMY"), device.name[0], int(device.name.split("_")[1])))

    def units(self):
        """Letter and gate centre (x, y in nm, as drawn before the cell is moved to the origin) of every unit."""
        length, width = nm(self.unit.l), nm(self.unit.w)
        found = []
        for index, row in enumerate(self._row_gates()):
            found += [(g.letter, g.x + length // 2, self._row_y(index) + width // 2) for g in row if g.letter]
        return found

    def offset_um(self):
        """Distance between the centroids of A and B."""
        placed = self.units()
        centres = {}
        for letter in "AB":
            points = [(x, y) for name, x, y in placed if name == letter]
            centres[letter] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        (ax, ay), (bx, by) = centres["A"], centres["B"]
        return round(((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5) / 1000

    # LAYOUT

    def _style(self):
        return Style(self.polarity.implant, Side("GA", ("DA", "TAIL")), Side("GB", ("DB", "TAIL")))

    def _row_gates(self):
        return [gates(letters, NETS, "TAIL", self.dummies, BREAK, nm(self.unit.l)) for letters in self.row_letters()]

    def _row_y(self, index):
        """y of the second row's diffusion, below the first with its tracks facing the first's."""
        if index == 0:
            return 0
        width = nm(self.unit.w)
        lowest = track_base(width, "bottom", 1)
        highest = track_base(width, "top", 1) + BUS_HEIGHT
        return lowest - ROW_GAP - highest

    def draw(self):
        width, length = nm(self.unit.w), nm(self.unit.l)
        rows = self._row_gates()
        left = min(row[0].x for row in rows) - STRIP
        right = max(row[-1].x for row in rows) + length + STRIP
        reach = {"GA": left - TIE_GAP, "GB": right + TIE_GAP}
        d = Drawing()
        drawn = []
        for index, row in enumerate(rows):
            made = draw_row(row, width, length, self._style(), reach)
            dy = self._row_y(index)
            d.merge(made.drawing.moved(0, dy))
            drawn.append((made, dy))
        if self.polarity.well:
            x0, y0, x1, y1 = d.bbox(["diff.drawing"])
            grow = rule("diff/tap.8")
            d.rect("nwell.drawing", x0 - grow, y0 - grow, x1 + grow, y1 + grow)

        # Gate columns, A to the left and B to the right, so both sides carry equal wire
        for net, side in (("GA", "top"), ("GB", "bottom")):
            buses = [(low + dy, high + dy) for made, dy in drawn for s, (low, high) in made.gate_bus.items() if s == side]
            if not buses:
                continue
            ys = [(low + high) // 2 for low, high in buses]
            y_low, y_high = min(ys) - PAD // 2, max(ys) + PAD // 2
            column(d, reach[net], y_low, y_high, buses)
            half = rule("mcon.1") // 2 + rule("m1.5")
            d.pin("met1", net, reach[net] - half, max(ys) - PAD // 2, reach[net] + half, max(ys) + PAD // 2)

        if len(drawn) == 1:
            self._pins(d, drawn)
            return d

        # Two rows: each drain and the tail joined by a met3 strap beside the array, where both rows hold it
        straps = {"DA": reach["GA"] - STRAP_PITCH, "DB": reach["GB"] + STRAP_PITCH, "TAIL": reach["GB"] + 2 * STRAP_PITCH}
        via2 = rule("via2.1a_a")
        for net, x in straps.items():
            if sum(any(track_net == net for _, track_net in made.tracks) for made, _ in drawn) < 2:
                continue
            centres = []
            for made, dy in drawn:
                for (side, track_net), y0 in made.tracks.items():
                    if track_net != net:
                        continue
                    x0, x1 = made.spans[side, net]
                    x0, x1 = min(x0, x - STRAP // 2), max(x1, x + STRAP // 2)
                    d.rect("met2.drawing", x0, y0 + dy, x1, y0 + dy + BUS_HEIGHT)
                    centre = y0 + dy + BUS_HEIGHT // 2
                    d.box("via2.drawing", x, centre, via2, via2)
                    centres.append(centre)
            d.rect("met3.drawing", x - STRAP // 2, min(centres) - STRAP // 2, x + STRAP // 2, max(centres) + STRAP // 2)
        self._pins(d, drawn)
        return d

    def _pins(self, d, drawn):
        """Drain and tail labels on the first row that holds each track."""
        for net, side in (("DA", "top"), ("DB", "bottom"), ("TAIL", "top")):
            made, dy = next((made, dy) for made, dy in drawn if (side, net) in made.tracks)
            x0, x1 = made.spans[side, net]
            y0 = made.tracks[side, net] + dy
            d.pin("met2", net, x0, y0, x1, y0 + BUS_HEIGHT)
