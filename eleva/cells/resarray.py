import dataclasses
import hashlib
from pathlib import Path

from ..errors import GeometryError
from ..tech.legal import on_grid, shown
from ..views.spice import number
from . import cell
from .cell import Cell, check_name

# res_xhigh_po_* wrappers of rescap/sky130_fd_pr__model__res.model.spice, by width in nm
MODELS = {
    350: "sky130_fd_pr__res_xhigh_po_0p35",
    690: "sky130_fd_pr__res_xhigh_po_0p69",
    1410: "sky130_fd_pr__res_xhigh_po_1p41",
    2850: "sky130_fd_pr__res_xhigh_po_2p85",
    5730: "sky130_fd_pr__res_xhigh_po_5p73",
}
SHEET_OHM = 2000.0   # sw_sky130_fd_pr__res_xhigh_po_rs, combined/continuous/parameters_res_nom.spice
MIN_L = 0.5          # lmin of every res_xhigh_po_* in magic/sky130A.tcl, L_MIN_PO of the KLayout pcell
MAX_L = 100.0        # generator limit, the kit gives none


class Passive(Cell):
    """A kit passive written as its SPICE view only, until its layout is drawn."""

    def elements(self):
        raise NotImplementedError

    def spice_text(self):
        lines = [f".subckt {self.cell_name} {' '.join(self.ports())}", *self.elements(), ".ends"]
        return f"* {self.cell_name}, written by eleva\n\n" + "\n".join(lines) + "\n"

    def write(self, folder="build/"):
        """Write NAME.spice into folder and return its path in a list."""
        text = self.spice_text()

        # No GDS cell is made yet, so the SPICE text's digest holds the name for this run
        fingerprint = hashlib.sha256(text.encode()).hexdigest()
        if cell._WRITTEN.get(self.cell_name, fingerprint) != fingerprint:
            raise GeometryError("name", self.cell_name, "a different cell was already written under this name in this run")

        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.cell_name}.spice"
        cell._replace(path, text)
        cell._WRITTEN[self.cell_name] = fingerprint
        return [path]


def sized(field, value, low, high):
    """Return value in nm, or raise GeometryError unless it is on grid and from low to high um."""
    nanometres = on_grid(field, value)
    if not round(low * 1000) <= nanometres <= round(high * 1000):
        raise GeometryError(field, value, f"from {shown(low)} to {shown(high)} um")
    return nanometres


def whole(field, value, legal):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise GeometryError(field, value, legal)


@dataclasses.dataclass(frozen=True)
class ResArray(Passive):
    width: float
    unit_l: float
    segments: int
    placement: str = "series"
    dummies: bool = True
    taps: tuple = ()
    name: str = None

    kind = "res_array"

    def __post_init__(self):
        if on_grid("width", self.width) not in MODELS:
            widths = ", ".join(shown(width / 1000) for width in MODELS)
            raise GeometryError("width", self.width, f"one of the res_xhigh_po widths {widths} um")
        sized("unit_l", self.unit_l, MIN_L, MAX_L)
        whole("segments", self.segments, "a whole number of segments, at least 1")
        if self.placement != "series":
            raise GeometryError("placement", self.placement, "'series' (one chain of segments from A to B)")
        if not isinstance(self.dummies, bool):
            raise GeometryError("dummies", self.dummies, "True or False")

        taps = tuple(self.taps) if isinstance(self.taps, (tuple, list)) else None
        legal = f"segment numbers from 1 to {self.segments - 1}, each after the one before"
        if self.segments == 1:
            legal = "none, a single segment has no tap"
        if taps is None or any(isinstance(k, bool) or not isinstance(k, int) for k in taps):
            raise GeometryError("taps", self.taps, legal)
        if any(not 1 <= k < self.segments for k in taps) or list(taps) != sorted(set(taps)):
            raise GeometryError("taps", self.taps, legal)
        object.__setattr__(self, "taps", taps)
        check_name(self.name)

    @property
    def model(self):
        return MODELS[on_grid("width", self.width)]

    @property
    def total_l(self):
        return on_grid("unit_l", self.unit_l) * self.segments / 1000

    @property
    def resistance_ohm(self):
        """Body resistance at the nominal sheet value and the drawn size.

        The figure leaves out the heads and the model's narrower effective width and reads low. One
        10 um segment simulates 22 % higher at width 0.35 and 2 % higher at 5.73 (ngspice, tt).
        """
        return SHEET_OHM * on_grid("unit_l", self.unit_l) * self.segments / on_grid("width", self.width)

    def ports(self):
        return ["A", "B", "SUB", *(f"T{index}" for index in range(1, len(self.taps) + 1))]

    def net(self, k):
        """Net after segment k, A before the first and B after the last."""
        if k == 0:
            return "A"
        if k == self.segments:
            return "B"
        if k in self.taps:
            return f"T{self.taps.index(k) + 1}"
        return f"N{k}"

    def elements(self):
        # Dummies are drawn in the layout only and have no instance here
        length = number(self.unit_l)
        return [f"XR{k} {self.net(k - 1)} {self.net(k)} SUB {self.model} l={length}" for k in range(1, self.segments + 1)]
