from .guard_ring import guard_ring
from .switch_resistor import switch_resistor

__all__ = ["guard_ring", "switch_resistor"]
