"""SKY130 layout generators for the 3.3 V and 5 V devices."""

from .cell import Box, Cell, Port
from .devices import mim_cap, mosfet, via_stack
from .guard_ring import guard_ring
from .mim_array import mim_array
from .tech import GeneratorError

__all__ = ["Box", "Cell", "Port", "GeneratorError", "guard_ring", "mim_array", "mim_cap", "mosfet",
           "via_stack"]
