import dataclasses

from ..errors import GeometryError
from ..tech.legal import check_device, on_grid
from ..cells.cell import check_name
from ..cells.unit import Unit
from ..views.spice import number

MODELS = {
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "nfet_03v3_nvt": "sky130_fd_pr__nfet_03v3_nvt",
}
DIFFUSION_UM = 0.29      # source and drain extension past the gate, for ad, as, pd and ps


@dataclasses.dataclass(frozen=True)
class Fet:
    """One transistor unit of a block netlist."""

    device: str
    unit: Unit

    def __post_init__(self):
        if self.device not in MODELS:
            raise GeometryError("device", self.device, f"blocks use {', '.join(MODELS)}")
        if not isinstance(self.unit, Unit):
            raise GeometryError("unit", self.unit, "a Unit(w, l, nf)")
        if self.unit.nf != 1:
            raise GeometryError("unit.nf", self.unit.nf, "one finger a unit; a wider device is several units")
        check_device(self.device, self.unit.w, self.unit.l)

    def line(self, name, drain, gate, source, body):
        w, l = self.unit.w, self.unit.l
        area, perimeter = number(DIFFUSION_UM * w), number(2 * (w + DIFFUSION_UM))
        return (f"X{name} {drain} {gate} {source} {body} {MODELS[self.device]} w={number(w)} l={number(l)}"
                f" ad={area} as={area} pd={perimeter} ps={perimeter}")


@dataclasses.dataclass(frozen=True)
class DiffResistor:
    """An res_generic_nd strip, whose positive coefficient cancels res_xhigh_po's negative one."""

    w: float
    l: float

    MODEL = "sky130_fd_pr__res_generic_nd"

    def __post_init__(self):
        for field, value, low, high in (("w", self.w, 0.42, 5.0), ("l", self.l, 1.0, 2000.0)):
            nanometres = on_grid(field, value)
            if not round(low * 1000) <= nanometres <= round(high * 1000):
                raise GeometryError(field, value, f"res_generic_nd takes {field} from {low} to {high} um")

    def line(self, name, a, b, body):
        return f"X{name} {a} {b} {body} {self.MODEL} w={number(self.w)} l={number(self.l)}"


class Netlist:
    """A block's subcircuit built line by line from typed parts, with the subcircuits they need."""

    def __init__(self, name, ports):
        check_name(name)
        self.name, self.ports = name, list(ports)
        self.lines, self.parts, self.names = [], {}, set()

    def _name(self, name):
        if name in self.names:
            raise GeometryError("instance", name, "a name used once in a block")
        self.names.add(name)

    def section(self, title):
        self.lines.append(f"* {title}")

    def fet(self, name, part, drain, gate, source, body):
        self._name(name)
        self.lines.append(part.line(name, drain, gate, source, body))

    def resistor(self, name, part, a, b, body):
        self._name(name)
        self.lines.append(part.line(name, a, b, body))

    def units(self, prefix, part, count, drain, gate, source, body):
        """count units of one device in parallel, each its own instance."""
        for k in range(count):
            self.fet(f"{prefix}_{k}", part, drain, gate, source, body)

    def cell(self, name, part, nets):
        """An instance of a typed primitive or block, whose definition is written ahead of this one."""
        self._name(name)
        if len(nets) != len(part.ports()):
            raise GeometryError("nets", nets, f"{part.cell_name} has ports {' '.join(part.ports())}")
        known = self.parts.get(part.cell_name)
        if known is not None and definition_of(known) != definition_of(part):
            raise GeometryError("name", part.cell_name, "two different parts under one name in a block")
        self.parts[part.cell_name] = part
        self.lines.append(f"X{name} {' '.join(nets)} {part.cell_name}")

    def definition(self):
        body = [f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}"]
        return "\n\n".join([*(definition_of(part) for _, part in sorted(self.parts.items())), "\n".join(body)])

    def spice_text(self):
        return f"* {self.name}, written by eleva\n\n{self.definition()}\n"


def definition_of(part):
    """The subcircuit text of a primitive or a block, without its file header."""
    if isinstance(part, Netlist):
        return part.definition()
    return part.spice_text().split("\n\n", 1)[1].rstrip("\n")
