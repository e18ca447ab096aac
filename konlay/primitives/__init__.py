from .cc_pair import Pair, Unit, cc_pair, pattern
from .guard_ring import guard_ring

__all__ = ["Pair", "Unit", "cc_pair", "pattern", "guard_ring"]
