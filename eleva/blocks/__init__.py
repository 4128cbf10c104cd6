from .netlist import DiffResistor, Fet, Netlist
from .reference import ReferenceCore
