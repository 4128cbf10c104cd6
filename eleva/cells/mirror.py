import dataclasses

from ..draw import Drawing, nm
from ..errors import GeometryError
from ..tech.legal import check_device
from ..tech.rules import rule
from .cell import Cell, Device, check_name
from .unit import Unit

DUMMY = -1


@dataclasses.dataclass(frozen=True)
class Polarity:
    model: str
    source: str          # source net, also the dummies' net
    body: str
    implant: str
    tap_implant: str
    well: bool           # drawn in an n-well


DEVICES = {
    "nfet_01v8_lvt": Polarity("sky130_fd_pr__nfet_01v8_lvt", "VSS", "VSUB", "nsdm.drawing", "psdm.drawing", False),
    "pfet_01v8_lvt": Polarity("sky130_fd_pr__pfet_01v8_lvt", "VDD", "VNW", "psdm.drawing", "nsdm.drawing", True),
}

# ROW GEOMETRY (nm)
STRIP = 360          # source or drain diffusion between two gates
BREAK = 270          # difftap.3 between islands
GATE_CONTACT = 300   # gate contact above the diffusion, licon.14 plus margin
BUS_HEIGHT = 300
BUS_END = 200        # met2 bus past its outermost via
BUS_PITCH = 500
SOURCE_TOP = -900
SOURCE_HEIGHT = 400
NPC_GROW = 100       # npc around poly contacts, as Magic grows it
LVTN_GROW = 180      # lvtn past the row's diffusion
LI_OVER = 85         # li past a contact along its strip, li.5 and a grid step

# JOINS BETWEEN TWO ROWS (nm)
TAP = 410            # body tap between the rows, as wide as the ring's
TIE_GAP = 400        # gate tie column past the row's last strip
STRAP = 400          # met3 strap joining a net's buses in both rows
STRAP_PITCH = 700


@dataclasses.dataclass(frozen=True)
class Finger:
    branch: int          # DUMMY or the ratio entry it belongs to
    x: int               # left edge of the gate
    left: str            # net of the diffusion on its left
    right: str


@dataclasses.dataclass(frozen=True)
class Row:
    drawing: Drawing
    fingers: tuple
    left: int            # outer edges of the row's strips
    right: int
    gate_bus: tuple      # li gate bus, low and high y
    gate_span: tuple     # its x extent
    buses: dict          # drain net to (x0, x1, y0) of its met2 bus, where the row has strips of it
    tracks: dict         # drain net to the y0 of its bus track, for every drain net


@dataclasses.dataclass(frozen=True)
class Mirror(Cell):
    device: str
    ratio: tuple
    unit: Unit
    dummies: bool = True
    placement: str = "centroid"
    rows: int = 1
    name: str = None

    kind = "mirror"

    def __post_init__(self):
        if not isinstance(self.unit, Unit):
            raise GeometryError("unit", self.unit, "a Unit(w, l, nf)")
        check_device(self.device, self.unit.w / self.unit.nf, self.unit.l)
        if self.device not in DEVICES:
            raise GeometryError("device", self.device, f"the mirror draws {', '.join(DEVICES)}")
        ratio = tuple(self.ratio) if isinstance(self.ratio, (tuple, list)) else None
        if not ratio or len(ratio) < 2 or any(isinstance(n, bool) or not isinstance(n, int) or n < 1 for n in ratio):
            raise GeometryError("ratio", self.ratio, "an input and at least one output, each a whole number of units of at least 1")
        object.__setattr__(self, "ratio", ratio)
        if self.unit.nf != 1:
            raise GeometryError("unit.nf", self.unit.nf, "the mirror draws one finger a unit so far")
        if self.placement != "centroid":
            raise GeometryError("placement", self.placement, "'centroid' (common centroid)")
        if isinstance(self.rows, bool) or self.rows not in (1, 2):
            raise GeometryError("rows", self.rows, "1 or 2")
        check_name(self.name)

    @property
    def polarity(self):
        return DEVICES[self.device]

    # PORTS AND DEVICES

    def branch_net(self, branch):
        return "IN" if branch == 0 else f"OUT{branch}"

    def ports(self):
        return ["IN", *(f"OUT{k}" for k in range(1, len(self.ratio))), self.polarity.source, self.polarity.body]

    def order(self):
        """Branch of each unit along one row, common centroid about the row's middle."""
        return centroid(self.ratio)

    def row_orders(self):
        """Branches of each row from left to right, dummies included.

        In two rows the second is the first turned about the array's centre, which puts the
        centroid of every branch with an even count exactly there. A unit left over from an odd
        count sits in the middle of one row, and a dummy evens the rows out."""
        if self.rows == 1:
            rows = [self.order()]
        else:
            pairs = centroid([count // 2 for count in self.ratio])
            odd = [branch for branch, count in enumerate(self.ratio) if count % 2]
            if len(odd) % 2:
                odd.append(DUMMY)
            rows = [middle(pairs, odd[0::2]), middle(pairs[::-1], odd[1::2], late=True)]
        if self.dummies:
            rows = [[DUMMY, *row, DUMMY] for row in rows]
        return rows

    def fingers(self, sequence=None):
        """Fingers of one row drawn left to right; the first row by default."""
        sequence = self.row_orders()[0] if sequence is None else sequence
        source, length = self.polarity.source, nm(self.unit.l)
        fingers, x, open_net = [], 0, None
        for branch in sequence:
            drain = source if branch == DUMMY else self.branch_net(branch)
            if branch == DUMMY:
                shared, left, right = open_net == source, source, source
            elif open_net == source:
                shared, left, right = True, source, drain
            elif open_net == drain:
                shared, left, right = True, drain, source
            else:
                shared, left, right = False, drain, source
            if open_net is not None and not shared:
                x += STRIP + BREAK
            fingers.append(Finger(branch, x + STRIP, left, right))
            x += STRIP + length
            open_net = right
        return fingers

    def devices(self):
        p, w, l = self.polarity, self.unit.w, self.unit.l
        placed = [branch for row in self.row_orders() for branch in row]
        found = []
        for branch in range(len(self.ratio)):
            net = self.branch_net(branch)
            found += [Device(f"{net}_{k}", p.model, net, "IN", p.source, p.body, w, l) for k in range(1, placed.count(branch) + 1)]
        found += [Device(f"DUMMY_{k}", p.model, p.source, p.source, p.source, p.body, w, l) for k in range(1, placed.count(DUMMY) + 1)]
        return found

    def units(self):
        """Branch and gate centre (x, y in nm, as drawn before the cell is moved to the origin) of every finger."""
        return [(finger.branch, x, y) for finger, x, y in self._placed()]

    # LAYOUT

    def draw(self):
        rows = self._rows()
        d = Drawing()
        for row in rows:
            d.merge(row.drawing)
        if self.polarity.well:
            x0, y0, x1, y1 = d.bbox(["diff.drawing"])
            grow = rule("diff/tap.8")
            d.rect("nwell.drawing", x0 - grow, y0 - grow, x1 + grow, y1 + grow)

        first = rows[0]
        if len(rows) == 2:
            self._tap(d, first.left, first.right)
        source = self.polarity.source
        source_low = SOURCE_TOP - SOURCE_HEIGHT
        if len(rows) == 1:
            for net, (x0, x1, y0) in first.buses.items():
                d.pin("met2", net, x0, y0, x1, y0 + BUS_HEIGHT)
        else:
            for net, (x0, x1, y0) in self._join(d, rows).items():
                d.pin("met2", net, x0, y0, x1, y0 + BUS_HEIGHT)
        d.pin("met1", source, first.left, source_low, first.right, SOURCE_TOP)
        return d

    def _rows(self):
        orders = self.row_orders()
        first = self._row(self.fingers(orders[0]))
        if len(orders) == 1:
            return [first]

        # The second row is drawn in the first row's frame, then turned about the shared source bus
        second = self._row(self.fingers(orders[1][::-1]))
        twice_x = self._twice_x(first.fingers, second.fingers)
        twice_y = 2 * SOURCE_TOP - SOURCE_HEIGHT
        low, high = second.gate_bus
        buses = {net: (twice_x - x1, twice_x - x0, twice_y - y0 - BUS_HEIGHT) for net, (x0, x1, y0) in second.buses.items()}
        tracks = {net: twice_y - y0 - BUS_HEIGHT for net, y0 in second.tracks.items()}
        turned = Row(second.drawing.turned(twice_x, twice_y), second.fingers, twice_x - second.right,
                     twice_x - second.left, (twice_y - high, twice_y - low),
                     (twice_x - second.gate_span[1], twice_x - second.gate_span[0]), buses, tracks)
        return [first, turned]

    def _twice_x(self, first, second):
        """Twice the x about which the second row turns, so that both rows share one centre."""
        length = nm(self.unit.l)
        edges = sum(f[0].x - STRIP + f[-1].x + length + STRIP for f in (first, second))
        return edges // 10 * 5

    def _placed(self):
        orders = self.row_orders()
        length, width = nm(self.unit.l), nm(self.unit.w)
        first = self.fingers(orders[0])
        found = [(f, f.x + length // 2, width // 2) for f in first]
        if len(orders) == 2:
            second = self.fingers(orders[1][::-1])
            twice_x, twice_y = self._twice_x(first, second), 2 * SOURCE_TOP - SOURCE_HEIGHT
            found += [(f, twice_x - f.x - length // 2, twice_y - width // 2) for f in second]
        return found

    def _join(self, d, rows):
        """Tie each row's gate bus to IN and join every drain net's buses with a met3 strap; returns the first row's buses."""
        licon, mcon, via, via2 = rule("licon.1"), rule("mcon.1"), rule("via.1a_a"), rule("via2.1a_a")
        nets = [self.branch_net(k) for k in range(len(self.ratio))]
        tie = max(row.right for row in rows) + TIE_GAP
        straps = {net: tie + STRAP_PITCH * (index + 1) for index, net in enumerate(nets)}
        first = {}
        for index, row in enumerate(rows):
            bus_y = row.tracks
            for net in nets:
                y0 = bus_y[net]
                x0 = row.buses[net][0] if net in row.buses else (tie if net == "IN" else straps[net]) - BUS_END
                x1 = straps[net] + STRAP // 2
                d.rect("met2.drawing", x0, y0, x1, y0 + BUS_HEIGHT)
                if index == 0:
                    first[net] = (x0, x1, y0)

            # Gate tie: li bus carried past the row, mcon, met1 up to IN's bus
            low, high = row.gate_bus
            centre = (low + high) // 2
            d.rect("li1.drawing", row.gate_span[1] - STRIP, low, tie + licon // 2 + rule("li.5") + 5, high)
            d.box("mcon.drawing", tie, centre, mcon, mcon)
            bus_centre = bus_y["IN"] + BUS_HEIGHT // 2
            reach = via // 2 + rule("via.5a")
            y0, y1 = sorted((centre, bus_centre))
            d.rect("met1.drawing", tie - 130, y0 - reach, tie + 130, y1 + reach)
            d.box("via.drawing", tie, bus_centre, via, via)
            for net in nets:
                d.box("via2.drawing", straps[net], bus_y[net] + BUS_HEIGHT // 2, via2, via2)

        for net in nets:
            ys = [row.tracks[net] + BUS_HEIGHT // 2 for row in rows]
            d.rect("met3.drawing", straps[net] - STRAP // 2, min(ys) - STRAP // 2, straps[net] + STRAP // 2, max(ys) + STRAP // 2)
        return first

    def _tap(self, d, x0, x1):
        """Body tap under the shared source bus, so that no diffusion of a tall array lies 15 um from a tap (LU.2)."""
        centre = SOURCE_TOP - SOURCE_HEIGHT // 2
        y0, y1 = centre - TAP // 2, centre + TAP // 2
        grow, inset = rule("nsd.5a"), (TAP - rule("licon.1")) // 2 - rule("li.5")
        d.rect("tap.drawing", x0, y0, x1, y1)
        d.rect(self.polarity.tap_implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        d.rect("li1.drawing", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        d.cuts_along_x("licon1.drawing", centre, x0 + 120, x1 - 120, rule("licon.1"), rule("licon.2"))

    def _row(self, fingers):
        """One row of fingers with its contacts, gate bus, source bus and drain buses."""
        d = Drawing()
        p = self.polarity
        width, length = nm(self.unit.w), nm(self.unit.l)
        licon, mcon, via = rule("licon.1"), rule("mcon.1"), rule("via.1a_a")
        strip_metal = via + 2 * rule("via.4a") + 10
        drain_nets = [self.branch_net(k) for k in range(len(self.ratio))]

        strips, row_left, row_right, strip_metal_span = diffusion(d, fingers, width, length, p.implant)

        # Gates
        gate_licon_low = width + GATE_CONTACT
        gate_licon_high = gate_licon_low + licon
        real = [f for f in fingers if f.branch != DUMMY]
        dummies = [f for f in fingers if f.branch == DUMMY]
        for finger in real:
            centre = finger.x + length // 2
            d.rect("poly.drawing", finger.x, -rule("poly.8"), finger.x + length, gate_licon_high + rule("licon.8a"))
            gate_contact(d, centre, gate_licon_low, length)

        # Gate bus on li, joined to the input's drains by mcon
        bus_low, bus_high = gate_licon_low - rule("li.5") - 5, gate_licon_high + rule("li.5") + 5
        real_left = min(f.x for f in real) - STRIP
        real_right = max(f.x for f in real) + length + STRIP
        d.rect("li1.drawing", real_left, bus_low, real_right, bus_high)
        d.rect("npc.drawing", real_left, gate_licon_low - NPC_GROW, real_right, gate_licon_high + NPC_GROW)

        # Dummy gates tie down to the source
        dummy_low = -(GATE_CONTACT + licon)
        for finger in dummies:
            centre = finger.x + length // 2
            d.rect("poly.drawing", finger.x, dummy_low - rule("licon.8a"), finger.x + length, width + rule("poly.8"))
            gate_contact(d, centre, dummy_low, length)
            d.rect("npc.drawing", centre - licon // 2 - NPC_GROW, dummy_low - NPC_GROW,
                   centre + licon // 2 + NPC_GROW, dummy_low + licon + NPC_GROW)
            d.box("li1.drawing", centre, dummy_low + licon // 2, licon, licon + 2 * LI_OVER)
            d.box("mcon.drawing", centre, dummy_low + licon // 2, mcon, mcon)
            d.rect("met1.drawing", finger.x - STRIP // 2 - strip_metal // 2, SOURCE_TOP - 100,
                   finger.x + length + STRIP // 2 + strip_metal // 2, dummy_low + licon + rule("m1.5"))

        # Drain buses on met2 above the gates
        bus_base = bus_high + 400
        bus_of = {net: bus_base + index * BUS_PITCH for index, net in enumerate(drain_nets)}
        for left, net in sorted(strips.items()):
            centre = left + STRIP // 2
            low, high = strip_metal_span[left]
            if net == p.source:
                d.rect("met1.drawing", centre - strip_metal // 2, SOURCE_TOP - 100, centre + strip_metal // 2, high)
                continue
            bus = bus_of[net]
            via_centre = bus + BUS_HEIGHT // 2
            d.rect("met1.drawing", centre - strip_metal // 2, low, centre + strip_metal // 2, via_centre + via // 2 + rule("via.5a"))
            d.box("via.drawing", centre, via_centre, via, via)
            if net == "IN":
                d.box("mcon.drawing", centre, (bus_low + bus_high) // 2, mcon, mcon)
        buses = {}
        for net in drain_nets:
            centres = [left + STRIP // 2 for left, strip_net in strips.items() if strip_net == net]
            if centres:
                x0, x1 = min(centres) - BUS_END, max(centres) + BUS_END
                d.rect("met2.drawing", x0, bus_of[net], x1, bus_of[net] + BUS_HEIGHT)
                buses[net] = (x0, x1, bus_of[net])

        # Source bus
        d.rect("met1.drawing", row_left, SOURCE_TOP - SOURCE_HEIGHT, row_right, SOURCE_TOP)
        return Row(d, tuple(fingers), row_left, row_right, (bus_low, bus_high), (real_left, real_right), buses, bus_of)


def centroid(counts):
    """One row of units, common centroid about its middle: pairs from the ends inwards, odd units in the middle."""
    halves = [count // 2 for count in counts]
    left = []
    while any(halves):
        for branch, remaining in enumerate(halves):
            take = min(2, remaining)
            left += [branch] * take
            halves[branch] -= take
    odd = []
    for branch in [k for k, count in enumerate(counts) if count % 2]:
        if len(odd) % 2:
            odd.insert(0, branch)
        else:
            odd.append(branch)
    return left + odd + left[::-1]


def middle(sequence, extra, late=False):
    """The sequence with the extra units placed about its middle, after its middle unit where late."""
    split = len(sequence) - len(sequence) // 2 if late else len(sequence) // 2
    placed = []
    for branch in extra:
        if len(placed) % 2:
            placed.insert(0, branch)
        else:
            placed.append(branch)
    return [*sequence[:split], *placed, *sequence[split:]]


def diffusion(d, fingers, width, length, implant):
    """Islands of a row of fingers, their implant and lvtn, and the contacted strips between the gates.

    Returns the strips (left edge to net), the row's outer edges and each strip's met1 span."""

    # Strips, merged where two fingers share one
    strips = {}
    for finger in fingers:
        strips[finger.x - STRIP] = finger.left
        strips[finger.x + length] = finger.right

    # Islands
    island_start, island_end = None, None
    for finger in fingers:
        if finger.x - STRIP != island_end:
            if island_start is not None:
                d.rect("diff.drawing", island_start, 0, island_end + STRIP, width)
            island_start = finger.x - STRIP
        island_end = finger.x + length
    d.rect("diff.drawing", island_start, 0, island_end + STRIP, width)
    edges = sorted(strips)
    row_left, row_right = edges[0], edges[-1] + STRIP
    grow = rule("nsd.5a")
    d.rect(implant, row_left - grow, -grow, row_right + grow, width + grow)
    d.rect("lvtn.drawing", row_left - LVTN_GROW, -LVTN_GROW, row_right + LVTN_GROW, width + LVTN_GROW)

    # Strip contacts: licon, li, mcon, met1
    licon, mcon = rule("licon.1"), rule("mcon.1")
    metal_span = {}
    for left in strips:
        centre = left + STRIP // 2
        low, high = d.cuts_along_y("licon1.drawing", centre, rule("licon.5c"), width - rule("licon.5c"), licon, rule("licon.2"))
        li_low, li_high = low - LI_OVER, high + LI_OVER
        d.box("li1.drawing", centre, (li_low + li_high) // 2, licon, li_high - li_low)
        mlow, mhigh = d.cuts_along_y("mcon.drawing", centre, li_low, li_high, mcon, rule("ct.2"))
        metal_span[left] = (mlow - rule("m1.5"), mhigh + rule("m1.5"))
    return strips, row_left, row_right, metal_span


def gate_contact(d, centre, low, length):
    """Poly contact on a gate finger, on a wider poly head where the finger is too narrow to hold it."""
    licon, over = rule("licon.1"), rule("licon.8a")
    head = licon + 2 * rule("licon.8")
    if head > length:
        d.box("poly.drawing", centre, low - over + (licon + 2 * over) // 2, head, licon + 2 * over)
    d.box("licon1.drawing", centre, low + licon // 2, licon, licon)
