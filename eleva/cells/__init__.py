from .decap import Decap
from .mirror import Mirror
from .pocket import Pocket
from .resarray import ResArray
from .ring import GuardRing
from .unit import Unit
