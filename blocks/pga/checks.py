import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cells.catalog import Entry, Row  # noqa: E402

# the pga's own rows and rings in build/gds/pga.gds, held by python3 -m ganlay.layout_check --gds --top pga;
# the placed cells carry no text, so each rail is the block's net that the top cell labels
CATALOG = [
    Entry("pga_current_sources", "mos_row", {}, ring="n", dummies=(Row("pmos", 17, "vdd"),)),
    Entry("pga_current_sources_lower", "mos_row", {}, ring="n", dummies=(Row("pmos", 17, "vdd"),)),
    Entry("pga_compensation", "mos_row", {}, dummies=(Row("nmos", 20, "vss"),)),
    Entry("pga_cascodes", "mos_row", {}, dummies=(Row("nmos", 22, "vss"),)),
    Entry("pga_input_pair", "common_centroid_pair", {}, dummies=(Row("nmos", 18, "vss"),)),
    Entry("pga_bank", "segment_bank", {}, ring="p",
          dummies=(Row("nmos", 9, "vss"), Row("nmos", 10, "vss"), Row("nmos", 10, "vss"), Row("rhigh", 10, "vss"))),
    Entry("pga_mirrors", "mos_row", {}, dummies=(Row("nmos", 10, "vss"),)),
    Entry("pga_feedback", "mos_row", {}, dummies=(Row("nmos", 24, "vss"),)),
    Entry("pga_bias", "mos_row", {}, dummies=(Row("nmos", 8, "vss"),)),
    Entry("pga_bias_lower", "mos_row", {}, dummies=(Row("nmos", 8, "vss"),)),
    Entry("pga_pull_downs", "mos_row", {}, dummies=(Row("nmos", 10, "vss"),)),
    Entry("pga_stack", "mos_row", {}, dummies=(Row("nmos", 3, "vss"),)),
    Entry("pga_loads", "resistor_string", {}, dummies=(Row("rhigh", 4, "vss"),)),
    Entry("pga_logic_p", "mos_row", {}, dummies=(Row("pmos", 13, "vdd"),)),
    Entry("pga_logic_n", "mos_row", {}, dummies=(Row("nmos", 15, "vss"),)),
]
