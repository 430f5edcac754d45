"""SKY130 layout generators for the 3.3 V and 5 V devices."""

from .cell import Box, Cell, Port
from .devices import mim_cap, mosfet, via_stack
from .diff_pair import diff_pair
from .guard_ring import guard_ring
from .mim_array import mim_array
from .mirror import mirror
from .tech import GeneratorError

__all__ = ["Box", "Cell", "Port", "GeneratorError", "diff_pair", "guard_ring", "mim_array", "mim_cap",
           "mirror", "mosfet", "via_stack"]
