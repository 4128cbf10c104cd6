from .cells import GuardRing, Mirror, Unit
from .errors import GeometryError

__all__ = ["GeometryError", "GuardRing", "Mirror", "Unit"]
