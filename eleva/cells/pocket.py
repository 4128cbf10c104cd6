import dataclasses
from decimal import Decimal

from .cell import check_name
from .resarray import Passive, sized

# The junction is the kit's isolated p-well to deep n-well diode from models_diodes.spice.
# diode_pw2nd_05v5 is not used because it is n+ diffusion in p-well. Magic extracts neither
# for a pocket, only the pwell over dnwell overlap capacitance.
MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn"
MIN_SIDE = 3.0       # dnwell.1 in klayout/drc/sky130A_mr.drc (dnwell.2 in Magic's sky130A.tech)
MAX_SIDE = 1000.0


def plain(value):
    """A Decimal without exponent or trailing zeros."""
    return format(value.normalize(), "f")


@dataclasses.dataclass(frozen=True)
class Pocket(Passive):
    pwell_w: float
    pwell_l: float
    name: str = None

    kind = "pocket"

    def __post_init__(self):
        sized("pwell_w", self.pwell_w, MIN_SIDE, MAX_SIDE)
        sized("pwell_l", self.pwell_l, MIN_SIDE, MAX_SIDE)
        check_name(self.name)

    @property
    def sides_nm(self):
        return round(self.pwell_w * 1000), round(self.pwell_l * 1000)

    @property
    def area_um2(self):
        w, l = self.sides_nm
        return w * l / 1e6

    @property
    def perimeter_um(self):
        w, l = self.sides_nm
        return 2 * (w + l) / 1000

    def ports(self):
        return ["PWELL", "DNW"]

    def elements(self):
        # area in um^2 and perim in um, the units Magic writes for the kit's diodes (area*1E12, perim*1E6)
        w, l = self.sides_nm
        area = plain(Decimal(w * l).scaleb(-6))
        perimeter = plain(Decimal(2 * (w + l)).scaleb(-3))
        return [f"XD1 PWELL DNW {MODEL} area={area} perim={perimeter}"]
