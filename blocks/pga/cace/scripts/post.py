import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "benches" / "pga"))

import figures  # noqa: E402

# cace reads a value in base units and shows it in the unit of its spec
SCALE = {"rout_kohm": 1e3, "vod_mv": 1e-3, "bw_mhz": 1e6, "fc_mhz": 1e6, "idd_ua": 1e-6, "ipd_na": 1e-9, "vn_nv": 1e-9, "settle_ns": 1e-9}


def postprocess(results, conditions):
    """Every figure of the run in the folder that cace gives, from the log as signoff reads it; written to figures.json too."""
    folder = Path(conditions["simpath"])
    bench = conditions["filename"].removesuffix("_mismatch")

    # cace keeps ngspice's two streams apart, and writes neither when it is empty
    text = ""
    for name in ("ngspice_stdout.out", "ngspice_stderr.out"):
        if (folder / name).is_file():
            text += (folder / name).read_text(errors="replace")
    (folder / "run.log").write_text(text)

    rows = figures.rows(bench, folder)
    (folder / "figures.json").write_text(json.dumps({"bench": bench, "rows": [row.as_list() for row in rows]}, indent=1) + "\n")
    found = {figure: [] for figure in figures.ITEMS[bench]}
    for row in rows:
        if row.value is not None:
            found[row.figure].append(row.value * SCALE.get(row.figure, 1))
    return found
