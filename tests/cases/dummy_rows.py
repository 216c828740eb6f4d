import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "cells"))
from catalog import Entry, Row  # noqa: E402

CATALOG = [
    Entry("nmos_row", "test", {}, dummies=(Row("nmos", 4),)),
    Entry("nmos_row_short", "test", {}, dummies=(Row("nmos", 4),)),
]
