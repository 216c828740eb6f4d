from .common_centroid_pair import common_centroid_pair
from .current_mirror import current_mirror
from .guard_ring import guard_ring
from .mos_row import mos_row
from .resistor_string import resistor_string
from .segment_bank import segment_bank
from .switch_resistor import switch_resistor

__all__ = ["common_centroid_pair", "current_mirror", "guard_ring", "mos_row", "resistor_string", "segment_bank",
           "switch_resistor"]
