from .cells import Cascode, Decap, GuardRing, Mirror, Pair, Pocket, ResArray, Unit
from .errors import GeometryError

__all__ = ["Cascode", "Decap", "GeometryError", "GuardRing", "Mirror", "Pair", "Pocket", "ResArray", "Unit"]
