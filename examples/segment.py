# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r examples/segment.py -rd out=segment
import os
import sys

sys.path.insert(0, os.environ.get("GANLAY_ROOT", "."))

from ganlay import build  # noqa: E402
from ganlay.primitives import switch_resistor  # noqa: E402

name = globals().get("out", "segment")
layout = build.new_layout()
segment = switch_resistor(layout, "segment", res_w=1.0, res_l=6.0, switch_w=0.5, switch_l=0.45, ring="p")
layout.write(f"{name}.gds")
with open(f"{name}.spice", "w") as spice:
    spice.write(segment.spice)
print(f"{segment.name}: ports {' '.join(segment.ports)}, {name}.gds and {name}.spice written")
