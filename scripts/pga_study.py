import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ganlay import measure  # noqa: E402

ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def binding_rows(limits):
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    return [row for row in rows if not row.get("stretch") and not row.get("samples")]


def echoed(folder, name):
    """every value printed under name by the deck and its post script; None for a word that is not a number"""
    text = measure.run_log(folder)
    if (folder / "post.log").is_file():
        text += (folder / "post.log").read_text(errors="replace")
    found = []
    for key, word in ECHO.findall(text):
        if key == name:
            try:
                found.append(float(word))
            except ValueError:
                found.append(None)
    return found


def figures(out, row, corner):
    """the values of a row at a corner, and the first fallback note of the run that gave them"""
    bench, name = row["figure"].split(".")
    folder = Path(out) / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        return None, ""
    fell_back = ""
    if bench in ("op", "wake"):
        fell_back = next(iter(measure.fallbacks(measure.run_log(folder))), "").strip()
    try:
        values = echoed(folder, name)
    except measure.MeasureError:
        return None, fell_back
    return values or None, fell_back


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
    corners = sorted({path.name for path in (spec / "ac_drive").glob("*") if path.is_dir()})
    print("| corner | steps, pins at vdd (dB) | steps, pins at 3.0 V (dB) | bandwidth, pins at vdd (MHz) "
          "| bandwidth, pins at 3.0 V (MHz) | largest change (dB, MHz) | switch gates below vdd (mV) |")
    print("|---" * 7 + "|")
    for corner in corners:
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


def main():
    parser = argparse.ArgumentParser(description="table of the PGA crossing study from a signoff sim folder")
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "pga.limits.toml"))
    parser.add_argument("--drive", action="store_true", help="compare the ac and ac_drive benches instead")
    arguments = parser.parse_args()
    if arguments.drive:
        drive_table(arguments.out)
        return

    rows = binding_rows(arguments.limits)
    corners = sorted({path.name for path in (Path(arguments.out) / "spec").glob("*/*") if path.is_dir()})
    if not corners:
        print("miss: every corner: no run in the folder")
        return 1
    print("| corner | " + " | ".join(f"{row['name']} ({row['unit']})" for row in rows) + " |")
    print("|---" * (len(rows) + 1) + "|")
    misses = []
    for corner in corners:
        cells = []
        for row in rows:
            values, fell_back = figures(arguments.out, row, corner)
            if values is None:
                cells.append("no value")
                misses.append((corner, row["name"], "no value", None))
                continue
            text = " / ".join("unsettled" if value is None else f"{value:.4g}" for value in values)
            if fell_back:
                text += " (fallback)"
                misses.append((corner, row["name"], fell_back, margin(row, values)))
            span = margin(row, values)
            if span is None or span < 0:
                misses.append((corner, row["name"], f"worst {worst(row, values)}", span))
            cells.append(text)
        print(f"| {corner} | " + " | ".join(cells) + " |")

    print()
    if not misses:
        print("no miss")
    for corner, name, what, span in misses:
        print(f"miss: {corner} {name}: {what}" + ("" if span is None else f", margin {span:.4g}"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
