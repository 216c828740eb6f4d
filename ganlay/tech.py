import json
import os
import re
import sys
from functools import lru_cache
from pathlib import Path

from .errors import KitError

KIT = "ihp-sg13g2"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return path


def klayout_tech():
    return kit_root() / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layers():
    """Layer name (such as 'Metal1.pin') to (layer, datatype), from the kit's layer properties."""
    path = klayout_tech() / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"layer properties not found: {path}")
    text = path.read_text()
    found = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        found.setdefault(name, (int(layer), int(datatype)))
    if "Metal1.drawing" not in found:
        raise KitError(f"no Metal1 layer in {path}")
    return found


def layer(name):
    table = layers()
    if name not in table:
        raise KitError(f"the kit has no layer {name}")
    return table[name]


@lru_cache(maxsize=None)
def rules():
    """Design-rule values in um, keyed by the kit's rule names (such as 'Cnt_a')."""
    path = klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"technology parameters not found: {path}")
    return json.loads(path.read_text())["techParams"]


def rule(name):
    table = rules()
    if table.get(name) is None:
        raise KitError(f"the kit states no rule {name}")
    return float(table[name])


def grid():
    return rule("grid")


def dbu():
    return 0.001


def load_device_library():
    """Register the kit's SG13_dev PCell library, which klayout -zz does through KLAYOUT_PATH."""
    import klayout.db as db

    if db.Library.library_by_name("SG13_dev") is not None:
        return
    python = klayout_tech() / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import sg13g2_pycell_lib  # noqa: F401

    if db.Library.library_by_name("SG13_dev") is None:
        raise KitError("the SG13_dev PCell library did not load")
