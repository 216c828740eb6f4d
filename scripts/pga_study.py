import argparse
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ganlay import measure  # noqa: E402

ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SAMPLE = re.compile(r"_sample_\d+$")


class Group(NamedTuple):
    name: str
    heading: str
    bench: str
    figure: str
    printed: int  # values the run prints under the figure
    first: int
    count: int
    largest: bool  # the cell holds only the largest of its values
    form: str


# thd prints the four centred codes, then the four with the offset
GROUPS = (
    Group("steps", "steps (dB)", "ac", "step_db", 3, 0, 3, False, ".3f"),
    Group("bandwidth", "bandwidth 000 / 001 / 011 / 111 (MHz)", "ac", "bw_mhz", 4, 0, 4, False, ".1f"),
    Group("thd_centred", "THD centred (dB)", "thd", "thd_db", 8, 0, 4, False, ".2f"),
    Group("thd_offset", "THD with the offset (dB)", "thd", "thd_db", 8, 4, 4, False, ".2f"),
    Group("noise", "noise (nV/rtHz)", "noise", "vn_nv", 1, 0, 1, False, ".2f"),
    Group("supply", "largest supply (uA)", "op", "idd_ua", 4, 0, 4, True, ".1f"),
    Group("wake", "longest wake (ns)", "wake", "settle_ns", 4, 0, 4, True, ".1f"),
    Group("phase_margin", "phase margin (deg)", "stability", "pm_deg", 4, 0, 4, False, ".2f"),
)


def binding_rows(limits):
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    return [row for row in rows if not row.get("stretch") and not row.get("samples")]


def configuration(path):
    """the binding rows that the configuration adds to the locked ones, and the names of its command benches"""
    text = tomllib.loads(Path(path).read_text())
    rows = [row for row in text.get("spec", []) if not row.get("stretch") and not row.get("samples")]
    return rows, {bench["name"] for bench in text.get("bench", []) if "command" in bench}


def printed(folder, command=False):
    """what a run printed its figures into: the deck's log and its post script's, or a command's output"""
    if command:
        path = folder / "command.log"
        if not path.is_file():
            raise measure.MeasureError(f"command output not found: {path}")
        return path.read_text(errors="replace")
    text = measure.run_log(folder)
    if (folder / "post.log").is_file():
        text += (folder / "post.log").read_text(errors="replace")
    return text


def echoed(folder, name, command=False):
    """every value printed under name by the run; None for a word that is not a number"""
    text = printed(folder, command)
    found = []
    for key, word in ECHO.findall(text):
        if key == name:
            try:
                found.append(float(word))
            except ValueError:
                found.append(None)
    return found


def corners(folders):
    """the nominal corners among run folders, and how many Monte Carlo sample folders (CORNER_sample_N) were left out"""
    names = {path.name for path in folders if path.is_dir()}
    samples = {name for name in names if SAMPLE.search(name)}
    return sorted(names - samples), len(samples)


def sample_note(count):
    if count:
        print(f"note: {count} Monte Carlo sample{'' if count == 1 else 's'} left out")


def fell_back(*folders):
    """the first fallback note of the runs' logs, "" when every one converged by plain Newton iteration"""
    return next((note for folder in folders for note in measure.fallbacks(measure.run_log(folder))), "")


def figures(out, row, corner, commands=()):
    """the values of a row at a corner, and the first fallback note of the run that gave them"""
    bench, name = row["figure"].split(".")
    folder = Path(out) / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        return None, ""

    # a command's own ngspice log is run.log too, so every bench is searched for a fallback
    note = fell_back(folder)
    try:
        values = echoed(folder, name, bench in commands)
    except measure.MeasureError:
        return None, note
    return values or None, note


def margin(row, values):
    """distance of the worst value inside the limit; negative is a miss"""
    if any(value is None or math.isnan(value) for value in values):
        return None
    spans = []
    if "min" in row:
        spans.append(min(values) - row["min"])
    if "max" in row:
        spans.append(row["max"] - max(values))
    return min(spans)


def worst(row, values):
    if any(value is None or math.isnan(value) for value in values):
        return "unreadable"
    low = [min(values) - row["min"]] if "min" in row else []
    high = [row["max"] - max(values)] if "max" in row else []
    return min(values) if low and (not high or low[0] <= high[0]) else max(values)


def drive_table(out):
    """the ac bench beside ac_drive at every corner that ran both"""
    spec = Path(out) / "spec"
    names, samples = corners((spec / "ac_drive").glob("*"))
    if not names:
        print("miss: every corner: no drive run in the folder")
        return 1
    print("| corner | steps, pins at vdd (dB) | steps, pins at 3.0 V (dB) | bandwidth, pins at vdd (MHz) "
          "| bandwidth, pins at 3.0 V (MHz) | largest change (dB, MHz) | switch gates below vdd (mV) |")
    print("|---" * 7 + "|")
    misses = []
    for corner in names:
        if note := fell_back(spec / "ac" / corner, spec / "ac_drive" / corner):
            print(f"| {corner} |" + " fallback |" * 6)
            misses.append((corner, note))
            continue
        plain = {name: echoed(spec / "ac" / corner, name) for name in ("step_db", "bw_mhz")}
        drive = {name: echoed(spec / "ac_drive" / corner, name) for name in ("step_db", "bw_mhz", "gate_drop_mv")}
        change = [max(abs(a - b) for a, b in zip(plain[name], drive[name])) for name in ("step_db", "bw_mhz")]
        print(f"| {corner} | " + " | ".join([
            " / ".join(f"{value:.4f}" for value in plain["step_db"]),
            " / ".join(f"{value:.4f}" for value in drive["step_db"]),
            " / ".join(f"{value:.2f}" for value in plain["bw_mhz"]),
            " / ".join(f"{value:.2f}" for value in drive["bw_mhz"]),
            f"{change[0]:.2g}, {change[1]:.2g}",
            f"{max(drive['gate_drop_mv']):.2g}"]) + " |")

    print()
    sample_note(samples)
    if not misses:
        print("no miss")
    for corner, note in misses:
        print(f"miss: {corner} drive: {note}")
    return 1 if misses else 0


def code_cell(folder, group, command):
    """the text of a group at a corner, and what kept it from being read ("" when nothing did)"""
    try:
        note = fell_back(folder)
        values = echoed(folder, group.figure, command)
    except measure.MeasureError:
        return "no value", "no value"
    if note:
        return "fallback", note
    if len(values) != group.printed:
        return "no value", f"{len(values)} values of {group.figure}, not {group.printed}"

    values = values[group.first:group.first + group.count]
    unread = any(value is None or math.isnan(value) for value in values)
    if group.largest:
        return ("unreadable", "unreadable") if unread else (format(max(values), group.form), "")
    text = " / ".join("unsettled" if value is None else format(value, group.form) for value in values)
    return text, "unreadable" if unread else ""


def codes_table(out, commands):
    """every group of figures at every corner of a folder, code by code"""
    spec = Path(out) / "spec"
    names, samples = corners(spec.glob("*/*"))
    if not names:
        print("miss: every corner: no run in the folder")
        return 1
    print("| corner | " + " | ".join(group.heading for group in GROUPS) + " |")
    print("|---" * (len(GROUPS) + 1) + "|")
    gaps = []
    for corner in names:
        cells = []
        for group in GROUPS:
            text, gap = code_cell(spec / group.bench / corner, group, group.bench in commands)
            cells.append(text)
            if gap:
                gaps.append((corner, group.name, gap))
        print(f"| {corner} | " + " | ".join(cells) + " |")

    print()
    sample_note(samples)
    if not gaps:
        print("no gap")
    for corner, name, what in gaps:
        print(f"miss: {corner} {name}: {what}")
    return 1 if gaps else 0


def main():
    parser = argparse.ArgumentParser(description="table of the PGA crossing study from a signoff sim folder")
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "pga.limits.toml"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "pga.toml"),
                        help="configuration whose own binding rows and command benches are added")
    parser.add_argument("--drive", action="store_true", help="compare the ac and ac_drive benches instead")
    parser.add_argument("--codes", action="store_true", help="every figure of every code at each corner instead")
    arguments = parser.parse_args()
    if arguments.drive:
        return drive_table(arguments.out)
    added, commands = configuration(arguments.config)
    if arguments.codes:
        return codes_table(arguments.out, commands)

    rows = binding_rows(arguments.limits) + added
    names, samples = corners((Path(arguments.out) / "spec").glob("*/*"))
    if not names:
        print("miss: every corner: no run in the folder")
        return 1
    print("| corner | " + " | ".join(f"{row['name']} ({row['unit']})" for row in rows) + " |")
    print("|---" * (len(rows) + 1) + "|")
    misses = []
    for corner in names:
        cells = []
        for row in rows:
            values, note = figures(arguments.out, row, corner, commands)
            if values is None:
                cells.append("no value")
                misses.append((corner, row["name"], "no value", None))
                continue
            if note:
                cells.append("fallback")
                misses.append((corner, row["name"], note, None))
                continue
            text = " / ".join("unsettled" if value is None else f"{value:.4g}" for value in values)
            span = margin(row, values)
            if span is None or span < 0:
                misses.append((corner, row["name"], f"worst {worst(row, values)}", span))
            cells.append(text)
        print(f"| {corner} | " + " | ".join(cells) + " |")

    print()
    sample_note(samples)
    if not misses:
        print("no miss")
    for corner, name, what, span in misses:
        print(f"miss: {corner} {name}: {what}" + ("" if span is None else f", margin {span:.4g}"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
