"""Every figure of one run of a PGA bench, read from its log and data files as signoff and the post scripts read them."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import stability  # noqa: E402
import thd  # noqa: E402
import wake  # noqa: E402
from ganlay import measure  # noqa: E402

CODES = stability.CODES
STEPS = ("000-001", "001-011", "011-111")
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# figures and items of each bench, in the order the deck prints them
ITEMS = {
    "ac": {"gain_db": CODES, "bw_mhz": CODES, "step_db": STEPS, "rout_kohm": CODES, "gain_re": CODES},
    "thd": {"thd_db": CODES + tuple(f"{code} offset" for code in CODES)},
    "op": {"idd_ua": CODES, "vocm_v": CODES, "vod_mv": CODES, "vbias_v": CODES, "ipd_na": CODES},
    "noise": {"vn_nv": ("000",)},
    "wake": {"settle_ns": CODES},
    "stability": {"pm_deg": CODES, "fc_mhz": CODES},
}


class Row:
    __slots__ = ("figure", "item", "value", "status", "detail")

    def __init__(self, figure, item, value=None, status="ok", detail=""):
        self.figure, self.item, self.value, self.status, self.detail = figure, item, value, status, detail

    def as_list(self):
        return [self.figure, self.item, self.value, self.status, self.detail]


def echoed(log, bench):
    """Values printed as 'name = number' for each figure of the bench, in order; a word that is not a number fails."""
    found = {figure: [] for figure in ITEMS[bench]}
    for name, word in ECHO.findall(log):
        if name in found:
            try:
                value = float(word)
            except ValueError:
                raise measure.MeasureError(f"{name} is printed as {word!r}") from None
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is printed as {word!r}")
            found[name].append(value)
    for figure, items in ITEMS[bench].items():
        if len(found[figure]) != len(items):
            raise measure.MeasureError(f"{len(found[figure])} values of {figure} printed, not {len(items)}")
    return found


def read(bench, folder):
    """Rows of every figure of one run; raises MeasureError where the run can give none."""
    folder = Path(folder)
    log = measure.run_log(folder)
    if failure := stability.FAILURE.search(log):
        raise measure.MeasureError(f"ngspice: {failure.group(0).strip()}")
    if notes := measure.fallbacks(log):
        raise measure.MeasureError(f"fallback: {notes[0]}")

    if bench in ("ac", "op", "noise"):
        found = echoed(log, bench)
        return [Row(figure, item, value) for figure, items in ITEMS[bench].items() for item, value in zip(items, found[figure])]
    if bench == "thd":
        rows = []
        for item, (_, _, record, periods) in zip(ITEMS["thd"]["thd_db"], thd.records(folder)):
            amplitudes = measure.harmonics(record, periods)
            rows.append(Row("thd_db", item, measure.thd_db(record, periods), detail=" ".join(f"{value:.6g}" for value in amplitudes)))
        return rows
    if bench == "wake":
        rows = []
        for item, (_, _, result) in zip(CODES, wake.figures(folder)):
            if result.settled:
                rows.append(Row("settle_ns", item, result.time * 1e9))
            else:
                rows.append(Row("settle_ns", item, status=f"unsettled: last tenth {result.diff_db:.3g} dB, {result.cm_v * 1e3:.3g} mV off"))
        return rows
    if bench == "stability":
        margins = stability.figures(folder)
        return [Row("pm_deg", code, margin.degrees) for code, margin in margins] + \
            [Row("fc_mhz", code, margin.frequency / 1e6) for code, margin in margins]
    raise measure.MeasureError(f"no bench {bench!r}")


def rows(bench, folder):
    """Rows of every figure of one run, each with no value and the reason where the run gives none."""
    if bench not in ITEMS:
        raise measure.MeasureError(f"no bench {bench!r}")
    try:
        return read(bench, folder)
    except measure.MeasureError as error:
        return [Row(figure, item, status=str(error)) for figure, items in ITEMS[bench].items() for item in items]
