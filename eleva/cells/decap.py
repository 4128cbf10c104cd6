import dataclasses

from ..views.spice import number
from .cell import check_name
from .resarray import Passive, sized, whole

MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIN_SIDE = 1.0        # capm.1 in klayout/drc/sky130A_mr.drc and Magic's sky130A.tech
MAX_SIDE = 30.0       # wmax and lmax of the MIM generator in magic/sky130A.tcl
AREA_F_UM2 = 2e-15    # sw_cap_mim_ca, combined/continuous/parameters_cap_nom.spice
GROW_UM = 0.15        # sw_cap_mim_dw, 1.5e-07 m added to w and to l by the model


@dataclasses.dataclass(frozen=True)
class Decap(Passive):
    w: float
    l: float
    m: int = 1
    name: str = None

    kind = "decap"

    def __post_init__(self):
        sized("w", self.w, MIN_SIDE, MAX_SIDE)
        sized("l", self.l, MIN_SIDE, MAX_SIDE)
        whole("m", self.m, "a whole number of units, at least 1")
        check_name(self.name)

    @property
    def capacitance_f(self):
        """Nominal capacitance of all m units, by the model's own formula."""
        return self.m * AREA_F_UM2 * (self.w + GROW_UM) * (self.l + GROW_UM)

    def ports(self):
        return ["TOP", "BOT"]

    def elements(self):
        # c0 is the capm top plate and c1 the met3 bottom plate, as Magic extracts them
        size = f"w={number(self.w)} l={number(self.l)}"
        return [f"XC{k} TOP BOT {MODEL} {size}" for k in range(1, self.m + 1)]
