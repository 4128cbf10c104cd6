import dataclasses

from ..draw import Drawing, nm
from ..errors import GeometryError
from ..tech.legal import check_device
from ..tech.rules import rule
from .cell import Cell, Device, check_name
from .mirror import BUS_HEIGHT, STRIP, Polarity
from .row import PAD, TIE_GAP, Side, Style, column, draw_row, gates
from .unit import Unit

DEVICES = {"nfet_03v3_nvt": Polarity("sky130_fd_pr__nfet_03v3_nvt", "S", "VSUB", "nsdm.drawing", "psdm.drawing", False)}
NETS = {"A": ("G", "D")}
THICK_BREAK = 300    # diffusion spacing of thick-oxide devices, diff/tap.15a
HVI_GROW = 330       # thick-oxide marker past the diffusion
LVID_GROW = 100      # native marker past the diffusion, as Magic grows it


@dataclasses.dataclass(frozen=True)
class Cascode(Cell):
    device: str = "nfet_03v3_nvt"
    unit: Unit = None
    m: int = 1
    dummies: bool = True
    name: str = None

    kind = "cascode"

    def __post_init__(self):
        if self.device not in DEVICES:
            raise GeometryError("device", self.device, f"the cascode draws {', '.join(DEVICES)}")
        if not isinstance(self.unit, Unit):
            raise GeometryError("unit", self.unit, "a Unit(w, l, nf)")
        check_device(self.device, self.unit.w / self.unit.nf, self.unit.l)
        if self.unit.nf != 1:
            raise GeometryError("unit.nf", self.unit.nf, "the cascode draws one finger a unit so far")
        if isinstance(self.m, bool) or not isinstance(self.m, int) or not 1 <= self.m <= 64:
            raise GeometryError("m", self.m, "a whole number of units from 1 to 64")
        if not isinstance(self.dummies, bool):
            raise GeometryError("dummies", self.dummies, "True or False")
        check_name(self.name)

    @property
    def polarity(self):
        return DEVICES[self.device]

    def ports(self):
        return ["D", "G", "S", self.polarity.body]

    def devices(self):
        p, w, l = self.polarity, self.unit.w, self.unit.l
        found, dummy = [], 0
        for g in self._gates():
            if g.letter is None:
                dummy += 1
                found.append(Device(f"DUMMY_{dummy}", p.model, g.gate, g.gate, g.gate, p.body, w, l))
        units = [Device(f"U_{k}", p.model, "D", "G", "S", p.body, w, l) for k in range(1, self.m + 1)]
        return units + found

    def _gates(self):
        return gates(["A"] * self.m, NETS, "S", self.dummies, THICK_BREAK, nm(self.unit.l))

    def draw(self):
        width, length = nm(self.unit.w), nm(self.unit.l)
        placed = self._gates()
        left = placed[0].x - STRIP
        reach = {"G": left - TIE_GAP}
        style = Style(self.polarity.implant, Side("G", ("D",)), Side(None, ("S",)))
        made = draw_row(placed, width, length, style, reach)
        d = Drawing()
        d.merge(made.drawing)
        x0, y0, x1, y1 = d.bbox(["diff.drawing"])
        d.rect("hvi.drawing", x0 - HVI_GROW, y0 - HVI_GROW, x1 + HVI_GROW, y1 + HVI_GROW)
        d.rect("areaid.lvNative", x0 - LVID_GROW, y0 - LVID_GROW, x1 + LVID_GROW, y1 + LVID_GROW)

        low, high = made.gate_bus["top"]
        centre = (low + high) // 2
        column(d, reach["G"], centre - PAD // 2, centre + PAD // 2, [(low, high)])
        half = rule("mcon.1") // 2 + rule("m1.5")
        d.pin("met1", "G", reach["G"] - half, centre - PAD // 2, reach["G"] + half, centre + PAD // 2)
        for net, side in (("D", "top"), ("S", "bottom")):
            x0, x1 = made.spans[side, net]
            y0 = made.tracks[side, net]
            d.pin("met2", net, x0, y0, x1, y0 + BUS_HEIGHT)
        return d
