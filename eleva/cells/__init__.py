from .mirror import Mirror
from .ring import GuardRing
from .unit import Unit
