import dataclasses

from ..cells.cell import check_name
from ..cells.decap import Decap
from ..cells.resarray import ResArray
from ..cells.unit import Unit
from ..errors import GeometryError
from .netlist import DIFFUSION_UM, DiffResistor, Fet, Netlist
from .reference import count

PORTS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "IB"]
NPN_A_UM2 = 0.73 * 40e-9     # NPN share of 40 nA/um^2 of grounded n+ at 0.5 V forward bias, ff_hot
NPN_IDEALITY = 1.377         # 42.5 mV a factor e at 85 C


def need(field, value, kind):
    if not isinstance(value, kind):
        raise GeometryError(field, value, f"a {kind.__name__}")


@dataclasses.dataclass(frozen=True)
class ReplicaLoopStage:
    """Current-reuse stage whose PMOS gates and n-wells follow a loop around a stacked PMOS replica.

    Per side an NMOS group and a PMOS group share one current. Both gates are AC-coupled from the
    input. The pocket that holds the NMOS takes its DC from the load's centre tap and each NMOS gate
    from the tap on its own drain's side, so the stage sets its own output common mode. The reference branch sinks its current
    through strings of PMOS units that match the core's, and the two-stage loop (A, then B) moves
    vgp until the strings carry it, which sets the core's current as a multiple of the branch."""

    nmos: Unit = Unit(w=5, l=0.35)
    nmos_units: int = 2                        # a side
    pmos: Unit = Unit(w=1.5, l=0.35)
    pmos_units: int = 8                        # a side
    strings: int = 4
    string_units: int = 16
    coupling_n: Decap = Decap(w=8, l=8, name="coupling_n")
    coupling_p: Decap = Decap(w=7, l=7, name="coupling_p")
    gate_bias: ResArray = ResArray(width=0.35, unit_l=87.5, segments=4, name="gate_bias")
    load: ResArray = ResArray(width=0.35, unit_l=7, segments=4, taps=(1, 2, 3), name="load")
    stage_a: Unit = Unit(w=0.42, l=0.35)
    stage_a_load: ResArray = ResArray(width=0.35, unit_l=84, segments=1, name="stage_a_load")
    stage_b: Unit = Unit(w=2, l=0.5)
    stage_b_load: ResArray = ResArray(width=0.35, unit_l=55, segments=4, name="stage_b_load")
    loop_cap: Decap = Decap(w=30, l=30, m=4, name="loop_cap")
    well_cap: Decap = Decap(w=10, l=10, name="well_cap")
    branch_tt: float = 0.22e-6                 # branch current at tt
    reference_xhigh_l: float = 13              # the reference resistor: res_xhigh_po W 0.35 of this length
    reference_nd: tuple = (0.42, 1113)         # in series with res_generic_nd of this W and L
    reference_r_tt: tuple = (95674, 305629)    # both parts' ohms at tt and 27 C, from ngspice
    name: str = None
    loop_break: bool = False                   # ports Y and YB in place of the loop's inner node

    def __post_init__(self):
        for field in ("nmos", "pmos", "stage_a", "stage_b"):
            need(field, getattr(self, field), Unit)
        for field in ("coupling_n", "coupling_p", "loop_cap", "well_cap"):
            need(field, getattr(self, field), Decap)
        for field in ("gate_bias", "load", "stage_a_load", "stage_b_load"):
            need(field, getattr(self, field), ResArray)
        count("nmos_units", self.nmos_units, 1, 16)
        count("pmos_units", self.pmos_units, 1, 32)
        count("strings", self.strings, 1, 16)
        count("string_units", self.string_units, 1, 32)
        if self.load.segments != 4 or self.load.taps != (1, 2, 3):
            raise GeometryError("load", self.load, "four segments with taps (1, 2, 3): each side's tap and the centre")
        if not (isinstance(self.reference_nd, tuple) and len(self.reference_nd) == 2):
            raise GeometryError("reference_nd", self.reference_nd, "a (w, l) pair of res_generic_nd in um")
        try:
            DiffResistor(*self.reference_nd)
        except GeometryError as error:
            raise GeometryError("reference_nd", self.reference_nd, error.legal)
        if not (isinstance(self.reference_r_tt, tuple) and len(self.reference_r_tt) == 2
                and all(isinstance(r, (int, float)) and r > 0 for r in self.reference_r_tt)):
            raise GeometryError("reference_r_tt", self.reference_r_tt, "two resistances in ohms, res_xhigh_po first")
        for field, low, high in (("branch_tt", 0.05e-6, 2e-6), ("reference_xhigh_l", 0.5, 1000)):
            value = getattr(self, field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise GeometryError(field, value, f"from {low:g} to {high:g}")
        check_name(self.name)
        Fet("nfet_01v8_lvt", self.nmos)
        Fet("pfet_01v8_lvt", self.pmos)
        Fet("nfet_01v8_lvt", self.stage_a)
        Fet("nfet_01v8_lvt", self.stage_b)

    @property
    def cell_name(self):
        return self.name or ("ifamp_stage_open" if self.loop_break else "ifamp_stage")

    def ports(self):
        return [*PORTS, "Y", "YB"] if self.loop_break else PORTS

    @property
    def grounded_nplus_um2(self):
        """n+ at ground in the pocket: the NMOS sources and stage A's source."""
        return DIFFUSION_UM * (2 * self.nmos_units * self.nmos.w + self.stage_a.w)

    def netlist(self):
        n = Netlist(self.cell_name, self.ports())
        nmos, pmos = Fet("nfet_01v8_lvt", self.nmos), Fet("pfet_01v8_lvt", self.pmos)
        y, yb = ("Y", "YB") if self.loop_break else ("y", "y")

        n.section("REPLICA STRINGS, GATES AND WELLS ON VGP")
        for k in range(self.strings):
            nodes = ["VDD", *(f"r{k}_{j}" for j in range(1, self.string_units)), "IB"]
            for j in range(self.string_units):
                n.fet(f"R{k}_{j}", pmos, nodes[j + 1], "vgp", nodes[j], "vgp")
        n.cell("CX", self.loop_cap, ["IB", "VSS"])

        n.section("LOOP")
        n.fet("A", Fet("nfet_01v8_lvt", self.stage_a), y, "IB", "VSS", "ct")
        n.cell("RA", self.stage_a_load, ["VDD", y, "VSS"])
        n.fet("B", Fet("nfet_01v8_lvt", self.stage_b), "vgp", yb, "VSS", "VSS")
        n.cell("RB", self.stage_b_load, ["VDD", "vgp", "VSS"])
        n.cell("CW", self.well_cap, ["vgp", "VSS"])

        # The MIM's met3 bottom plate goes on the input, which is driven, so that its parasitic
        # loads the previous stage rather than dividing the signal at the gate.
        n.section("COUPLING")
        n.cell("CN1", self.coupling_n, ["gn1", "INP"])
        n.cell("CP1", self.coupling_p, ["gp1", "INP"])
        n.cell("CN2", self.coupling_n, ["gn2", "INN"])
        n.cell("CP2", self.coupling_p, ["gp2", "INN"])

        # Each NMOS gate takes its DC from the tap on its own drain's side, which cuts the stage's DC
        # differential gain and so the output offset that mismatch leaves.
        n.section("GATE BIAS")
        n.cell("BN1", self.gate_bias, ["gn1", "tn", "VSS"])
        n.cell("BN2", self.gate_bias, ["gn2", "tp", "VSS"])
        n.cell("BP1", self.gate_bias, ["gp1", "vgp", "VSS"])
        n.cell("BP2", self.gate_bias, ["gp2", "vgp", "VSS"])

        n.section("CORE")
        n.units("N1", nmos, self.nmos_units, "OUTN", "gn1", "VSS", "ct")
        n.units("N2", nmos, self.nmos_units, "OUTP", "gn2", "VSS", "ct")
        n.units("P1", pmos, self.pmos_units, "OUTN", "gp1", "VDD", "vgp")
        n.units("P2", pmos, self.pmos_units, "OUTP", "gp2", "VDD", "vgp")

        n.section("LOAD WITH CENTRE TAP AND A TAP A SIDE")
        n.cell("L", self.load, ["OUTP", "OUTN", "VSS", "tp", "ct", "tn"])
        return n

    def spice_text(self):
        return self.netlist().spice_text()

    def bench_text(self):
        coupling = self.coupling_n.capacitance_f + self.coupling_p.capacitance_f
        return "\n".join([
            f"* bench parameters of {self.cell_name}, written by eleva",
            f".param ib_tt = {self.branch_tt:g}",
            "* the reference's resistor, for the stand-in's constant-gm law",
            f".param ref_xhigh_l = {self.reference_xhigh_l:g}",
            f".param ref_nd_w = {self.reference_nd[0]:g}",
            f".param ref_nd_l = {self.reference_nd[1]:g}",
            ".param ref_nd_on = 1",
            f".param ref_rx_tt = {self.reference_r_tt[0]:g}",
            f".param ref_rn_tt = {self.reference_r_tt[1]:g}",
            "* coupling bottom plates, 10 % on each input",
            f".param cbottom = {0.1 * coupling:.4g}",
            "* collector current of the pocket's parasitic NPN at 0.5 V of body bias",
            f".param npn_a = {NPN_A_UM2 * self.grounded_nplus_um2:.4g}",
            f".param npn_n = {NPN_IDEALITY}",
            ""])


CANDIDATES = {"chosen": ReplicaLoopStage, "replica_loop": ReplicaLoopStage}


def candidate(kind, **fields):
    if kind not in CANDIDATES:
        raise GeometryError("candidate", kind, f"one of {', '.join(sorted(CANDIDATES))}")
    return CANDIDATES[kind](**{key: value for key, value in fields.items() if value is not None})
