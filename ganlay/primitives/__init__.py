from .guard_ring import guard_ring
from .resistor_string import resistor_string
from .switch_resistor import switch_resistor

__all__ = ["guard_ring", "resistor_string", "switch_resistor"]
