from .cascode import Cascode
from .decap import Decap
from .mirror import Mirror
from .pair import Pair
from .pocket import Pocket
from .resarray import ResArray
from .ring import GuardRing
from .unit import Unit
