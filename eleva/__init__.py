from .cells import Decap, GuardRing, Mirror, Pocket, ResArray, Unit
from .errors import GeometryError

__all__ = ["Decap", "GeometryError", "GuardRing", "Mirror", "Pocket", "ResArray", "Unit"]
