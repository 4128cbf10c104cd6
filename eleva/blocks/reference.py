import dataclasses

from ..cells.cell import check_name
from ..cells.decap import Decap
from ..cells.resarray import ResArray
from ..cells.unit import Unit
from ..errors import GeometryError
from .netlist import DiffResistor, Fet, Netlist


def count(field, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise GeometryError(field, value, f"a whole number from {low} to {high}")


@dataclasses.dataclass(frozen=True)
class ReferenceCore:
    """Beta multiplier with a PMOS K pair whose n-wells sit on the gate net, and sinking branches.

    M1 is the K pair's diode and M2 its K times wider partner, whose source meets the resistor from
    VDD. M3 and M4 mirror M2's current back into M1. M5 copies M1's current onto a branch net of its
    own, where a diode of MB units sets the gate of every branch output."""

    m1_units: int = 2
    k: int = 8
    pmos: Unit = Unit(w=10, l=2)
    resistor: ResArray = ResArray(width=0.35, unit_l=18, segments=2, name="reference_res")
    ndiff: DiffResistor = None                 # in series with the resistor, for a flat coefficient
    nmos: Unit = Unit(w=20, l=4)
    feed_units: int = 8
    branch: Unit = Unit(w=25, l=10)
    branch_diode_units: int = 2
    branches: int = 4
    vload: float = 0.4                         # branch outputs held here in the benches
    name: str = None

    def __post_init__(self):
        count("m1_units", self.m1_units, 1, 16)
        count("k", self.k, 2, 32)
        count("feed_units", self.feed_units, 1, 64)
        count("branch_diode_units", self.branch_diode_units, 1, 16)
        count("branches", self.branches, 1, 4)
        for field in ("pmos", "nmos", "branch"):
            if not isinstance(getattr(self, field), Unit):
                raise GeometryError(field, getattr(self, field), "a Unit(w, l)")
        if not isinstance(self.resistor, ResArray):
            raise GeometryError("resistor", self.resistor, "a ResArray")
        if self.ndiff is not None and not isinstance(self.ndiff, DiffResistor):
            raise GeometryError("ndiff", self.ndiff, "a DiffResistor or None")
        check_name(self.name)
        if isinstance(self.vload, bool) or not isinstance(self.vload, (int, float)) or not 0.1 <= self.vload <= 0.5:
            raise GeometryError("vload", self.vload, "a branch load voltage from 0.1 to 0.5 V")
        Fet("pfet_01v8_lvt", self.pmos)
        Fet("nfet_01v8_lvt", self.nmos)
        Fet("nfet_01v8_lvt", self.branch)

    @property
    def cell_name(self):
        return self.name or "bias"

    def ports(self):
        return ["VDD", "VSS", *(f"B{k}" for k in range(1, self.branches + 1))]

    def netlist(self):
        n = Netlist(self.cell_name, self.ports())
        p, nm, b = Fet("pfet_01v8_lvt", self.pmos), Fet("nfet_01v8_lvt", self.nmos), Fet("nfet_01v8_lvt", self.branch)

        n.section("K PAIR, N-WELLS ON THE GATE NET")
        n.units("M1", p, self.m1_units, "pg", "pg", "VDD", "pg")
        n.units("M2", p, self.k * self.m1_units, "ng", "pg", "ps", "pg")

        n.section("CORE RESISTOR")
        if self.ndiff is None:
            n.cell("R", self.resistor, ["ps", "VDD", "VSS"])
        else:
            n.cell("R", self.resistor, ["ps", "rm", "VSS"])
            n.resistor("RN", self.ndiff, "rm", "VDD", "VSS")

        n.section("CORE MIRROR")
        n.fet("M3", nm, "ng", "ng", "VSS", "VSS")
        n.fet("M4", nm, "pg", "ng", "VSS", "VSS")

        n.section("BRANCH NET")
        n.units("M5", p, self.feed_units, "nb", "pg", "VDD", "pg")
        n.units("MB", b, self.branch_diode_units, "nb", "nb", "VSS", "VSS")
        for k in range(1, self.branches + 1):
            n.fet(f"B{k}", b, f"B{k}", "nb", "VSS", "VSS")

        n.section("START-UP")
        n.cell("RPU", ResArray(width=0.35, unit_l=87.5, segments=5, name="startup_res"), ["VDD", "st", "VSS"])
        n.fet("MPD", Fet("nfet_01v8_lvt", Unit(w=10, l=2.5)), "st", "nb", "VSS", "VSS")
        n.fet("MS", Fet("nfet_01v8_lvt", Unit(w=10, l=0.5)), "pg", "st", "VSS", "VSS")
        n.cell("CS", Decap(w=6, l=6, name="startup_cap"), ["VDD", "st"])
        n.fet("MN", Fet("nfet_03v3_nvt", Unit(w=4, l=0.9)), "VDD", "st", "ng", "VSS")
        n.fet("MNB", Fet("nfet_03v3_nvt", Unit(w=10, l=0.9)), "VDD", "st", "nb", "VSS")
        return n

    def spice_text(self):
        return self.netlist().spice_text()

    def bench_text(self):
        return f"* bench parameters of {self.cell_name}, written by eleva\n.param vload = {self.vload}\n"
