import dataclasses

from ..draw import Drawing, nm
from ..errors import GeometryError
from ..tech.legal import check_device
from ..tech.rules import rule
from .cell import Cell, Device, check_name
from .unit import Unit

MODELS = {"nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt"}
DUMMY = -1

# ROW GEOMETRY (nm)
STRIP = 360          # source or drain diffusion between two gates
BREAK = 270          # difftap.3 between islands
GATE_CONTACT = 300   # gate contact above the diffusion, licon.14 plus margin
BUS_HEIGHT = 300
BUS_PITCH = 500
VSS_TOP = -900
VSS_HEIGHT = 400
NPC_GROW = 100       # npc around poly contacts, as Magic grows it
LVTN_GROW = 180      # lvtn past the row's diffusion
LI_OVER = 85         # li past a contact along its strip, li.5 and a grid step


@dataclasses.dataclass(frozen=True)
class Finger:
    branch: int          # DUMMY or the ratio entry it belongs to
    x: int               # left edge of the gate
    left: str            # net of the diffusion on its left
    right: str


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
        if self.device not in MODELS:
            raise GeometryError("device", self.device, f"the mirror draws {', '.join(MODELS)} so far")
        ratio = tuple(self.ratio) if isinstance(self.ratio, (tuple, list)) else None
        if not ratio or len(ratio) < 2 or any(isinstance(n, bool) or not isinstance(n, int) or n < 1 for n in ratio):
            raise GeometryError("ratio", self.ratio, "an input and at least one output, each a whole number of units of at least 1")
        object.__setattr__(self, "ratio", ratio)
        if self.unit.nf != 1:
            raise GeometryError("unit.nf", self.unit.nf, "the mirror draws one finger a unit so far")
        if self.placement != "centroid":
            raise GeometryError("placement", self.placement, "'centroid' (one row, common centroid)")
        if self.rows != 1:
            raise GeometryError("rows", self.rows, "1 (two rows are not drawn yet)")
        check_name(self.name)

    # PORTS AND DEVICES

    def branch_net(self, branch):
        return "IN" if branch == 0 else f"OUT{branch}"

    def ports(self):
        return ["IN", *(f"OUT{k}" for k in range(1, len(self.ratio))), "VSS", "VSUB"]

    def order(self):
        """Branch of each unit along the row, common centroid about the row's middle."""
        halves = [count // 2 for count in self.ratio]
        left = []
        while any(halves):
            for branch, remaining in enumerate(halves):
                take = min(2, remaining)
                left += [branch] * take
                halves[branch] -= take
        middle = []
        for branch in [k for k, count in enumerate(self.ratio) if count % 2]:
            if len(middle) % 2:
                middle.insert(0, branch)
            else:
                middle.append(branch)
        return left + middle + left[::-1]

    def fingers(self):
        sequence = self.order()
        if self.dummies:
            sequence = [DUMMY, *sequence, DUMMY]
        length = nm(self.unit.l)
        fingers, x, open_net = [], 0, None
        for branch in sequence:
            drain = "VSS" if branch == DUMMY else self.branch_net(branch)
            if branch == DUMMY:
                shared, left, right = open_net == "VSS", "VSS", "VSS"
            elif open_net == "VSS":
                shared, left, right = True, "VSS", drain
            elif open_net == drain:
                shared, left, right = True, drain, "VSS"
            else:
                shared, left, right = False, drain, "VSS"
            if open_net is not None and not shared:
                x += STRIP + BREAK
            fingers.append(Finger(branch, x + STRIP, left, right))
            x += STRIP + length
            open_net = right
        return fingers

    def devices(self):
        model, w, l = MODELS[self.device], self.unit.w, self.unit.l
        found = []
        for branch, count in enumerate(self.ratio):
            net = self.branch_net(branch)
            found += [Device(f"{net}_{k}", model, net, "IN", "VSS", "VSUB", w, l) for k in range(1, count + 1)]
        dummies = sum(finger.branch == DUMMY for finger in self.fingers())
        found += [Device(f"DUMMY_{k}", model, "VSS", "VSS", "VSS", "VSUB", w, l) for k in range(1, dummies + 1)]
        return found

    # LAYOUT

    def drawing(self):
        d = Drawing()
        width, length = nm(self.unit.w), nm(self.unit.l)
        fingers = self.fingers()
        licon, mcon, via = rule("licon.1"), rule("mcon.1"), rule("via.1a_a")
        strip_metal = via + 2 * rule("via.4a") + 10
        drain_nets = [self.branch_net(k) for k in range(len(self.ratio))]

        # Strips: (x of left edge, net), merged where two fingers share one
        strips = {}
        for finger in fingers:
            strips[finger.x - STRIP] = finger.left
            strips[finger.x + length] = finger.right

        # Diffusion islands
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
        d.rect("nsdm.drawing", row_left - grow, -grow, row_right + grow, width + grow)
        d.rect("lvtn.drawing", row_left - LVTN_GROW, -LVTN_GROW, row_right + LVTN_GROW, width + LVTN_GROW)

        # Strip contacts: licon, li, mcon, met1
        margin = rule("licon.5c")
        strip_metal_span = {}
        for left, net in strips.items():
            centre = left + STRIP // 2
            low, high = d.cuts_along_y("licon1.drawing", centre, margin, width - margin, licon, rule("licon.2"))
            li_low, li_high = low - LI_OVER, high + LI_OVER
            d.box("li1.drawing", centre, (li_low + li_high) // 2, licon, li_high - li_low)
            mlow, mhigh = d.cuts_along_y("mcon.drawing", centre, li_low, li_high, mcon, rule("ct.2"))
            strip_metal_span[left] = (mlow - rule("m1.5"), mhigh + rule("m1.5"))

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

        # Dummy gates tie down to VSS
        dummy_low = -(GATE_CONTACT + licon)
        for finger in dummies:
            centre = finger.x + length // 2
            d.rect("poly.drawing", finger.x, dummy_low - rule("licon.8a"), finger.x + length, width + rule("poly.8"))
            gate_contact(d, centre, dummy_low, length)
            d.rect("npc.drawing", centre - licon // 2 - NPC_GROW, dummy_low - NPC_GROW,
                   centre + licon // 2 + NPC_GROW, dummy_low + licon + NPC_GROW)
            d.box("li1.drawing", centre, dummy_low + licon // 2, licon, licon + 2 * LI_OVER)
            d.box("mcon.drawing", centre, dummy_low + licon // 2, mcon, mcon)
            d.rect("met1.drawing", finger.x - STRIP // 2 - strip_metal // 2, VSS_TOP - 100,
                   finger.x + length + STRIP // 2 + strip_metal // 2, dummy_low + licon + rule("m1.5"))

        # Drain buses on met2 above the gates
        bus_base = bus_high + 400
        bus_of = {net: bus_base + index * BUS_PITCH for index, net in enumerate(drain_nets)}
        for left, net in sorted(strips.items()):
            centre = left + STRIP // 2
            low, high = strip_metal_span[left]
            if net == "VSS":
                d.rect("met1.drawing", centre - strip_metal // 2, VSS_TOP - 100, centre + strip_metal // 2, high)
                continue
            bus = bus_of[net]
            via_centre = bus + BUS_HEIGHT // 2
            d.rect("met1.drawing", centre - strip_metal // 2, low, centre + strip_metal // 2, via_centre + via // 2 + rule("via.5a"))
            d.box("via.drawing", centre, via_centre, via, via)
            if net == "IN":
                d.box("mcon.drawing", centre, (bus_low + bus_high) // 2, mcon, mcon)
        for net in drain_nets:
            centres = [left + STRIP // 2 for left, strip_net in strips.items() if strip_net == net]
            x0, x1 = min(centres) - 200, max(centres) + 200
            d.rect("met2.drawing", x0, bus_of[net], x1, bus_of[net] + BUS_HEIGHT)
            d.pin("met2", net, x0, bus_of[net], x1, bus_of[net] + BUS_HEIGHT)

        # Source bus
        d.rect("met1.drawing", row_left, VSS_TOP - VSS_HEIGHT, row_right, VSS_TOP)
        d.pin("met1", "VSS", row_left, VSS_TOP - VSS_HEIGHT, row_right, VSS_TOP)
        return d


def gate_contact(d, centre, low, length):
    """Poly contact on a gate finger, on a wider poly head where the finger is too narrow to hold it."""
    licon, over = rule("licon.1"), rule("licon.8a")
    head = licon + 2 * rule("licon.8")
    if head > length:
        d.box("poly.drawing", centre, low - over + (licon + 2 * over) // 2, head, licon + 2 * over)
    d.box("licon1.drawing", centre, low + licon // 2, licon, licon)
