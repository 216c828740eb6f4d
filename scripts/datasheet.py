import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "blocks" / "pga" / "cace" / "results"
LIMITS = ROOT / "signoff" / "pga.limits.toml"
CONFIG = ROOT / "signoff" / "pga.toml"
DOCUMENT = ROOT / "docs" / "pga-grid.md"
PLOTS = ROOT / "docs" / "grid"

# the grid
NETLISTS = ("schematic", "extracted")
MOS = ("tt", "ss", "ff", "sf", "fs")
RES = ("typ", "bcs", "wcs")
VDD = (3.0, 3.3, 3.6)
TEMP = (-40, 27, 125)
TYPICAL = ("tt", "typ", 3.3, 27)
CONDITIONS = [(mos, res, vdd, temp) for mos in MOS for res in RES for vdd in VDD for temp in TEMP]
MISMATCH = "mismatch"
MISMATCH_BENCHES = ("ac", "op")
CHUNKS = MOS + (MISMATCH,)
POINT = "point"

# the csv
HEADER = ["bench", "figure", "item", "mos", "res", "vdd", "temp", "seed", "value", "status", "detail"]
BENCHES = ("ac", "thd", "op", "noise", "wake", "stability")
CODES = ("000", "001", "011", "111")
STEPS = ("000-001", "001-011", "011-111")
FIGURES = {
    ("ac", "step_db"): STEPS,
    ("ac", "bw_mhz"): CODES,
    ("thd", "thd_db"): CODES + tuple(f"{code} offset" for code in CODES),
    ("op", "idd_ua"): CODES,
    ("op", "ipd_na"): CODES,
    ("noise", "vn_nv"): ("000",),
    ("wake", "settle_ns"): CODES,
    ("stability", "pm_deg"): CODES,
    ("stability", "fc_mhz"): CODES,
}
HARMONICS = 9

# a figure that the runner adds later is accepted when its name is a word and a unit (gain_db)
NEW_FIGURE = re.compile(r"[a-z][a-z0-9]*(_[a-z0-9]+)+")
ITEM_SHAPES = {"step_db": re.compile(r"[01]{3}-[01]{3}"), "thd_db": re.compile(r"[01]{3}( offset)?")}
ITEM = re.compile(r"[01]{3}")
NEW_ITEM = re.compile(r"[01]{3}(-[01]{3}| offset)?")


class GridError(Exception):
    pass


class Corner(NamedTuple):
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float


class Limit(NamedTuple):
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    samples: int
    own: bool
    corners: tuple = ()


class Record(NamedTuple):
    bench: str
    figure: str
    item: str
    condition: tuple
    seed: int
    value: float | None
    status: str
    detail: tuple
    place: str


class Chunk(NamedTuple):
    netlist: str
    name: str
    path: Path
    present: bool
    comments: list
    records: list


class Summary(NamedTuple):
    limit: Limit
    low: float | None
    typical: float | None
    high: float | None
    worst: Record | None
    margin: float | None
    expected: int
    values: int
    misses: list
    failed: list
    absent: list


# limits
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise GridError(f"limits file not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: {error}") from None


def corner_rows(path):
    """the corners of a file by name"""
    corners = {}
    for row in read_toml(path).get("corner", []):
        where = f"{path}: corner {row.get('name', '(no name)')}"
        if not isinstance(row.get("name"), str):
            raise GridError(f"{where}: no name")
        if row["name"] in corners:
            raise GridError(f"{where}: a second corner of that name")
        for key in ("process", "res", "cap"):
            if not isinstance(row.get(key), str):
                raise GridError(f"{where}: {key} is missing or not a word")
        for key in ("vdd", "temp"):
            if not isinstance(row.get(key), (int, float)) or isinstance(row[key], bool):
                raise GridError(f"{where}: {key} is missing or not a number")
        corners[row["name"]] = Corner(row["name"], row["process"], row["res"], row["cap"], float(row["vdd"]),
                                      float(row["temp"]))
    return corners


def limit_rows(path, own=False, known=None):
    """the spec rows of a file; a row's corners must be among known, or among the file's own when known is None"""
    rows = read_toml(path).get("spec", [])
    known = corner_rows(path) if known is None else known
    limits = []
    for row in rows:
        where = f"{path}: spec {row.get('name', '(no name)')}"
        if "." not in row.get("figure", ""):
            raise GridError(f"{where}: figure is not bench.name")
        if "min" not in row and "max" not in row:
            raise GridError(f"{where}: neither min nor max")
        names = row.get("corners", [])
        listed = isinstance(names, list) and all(isinstance(name, str) for name in names)
        if not listed or "corners" in row and not names:
            raise GridError(f"{where}: corners is not a list of corner names")
        unknown = [name for name in names if name not in known]
        if unknown:
            files = "the limits file or the configuration" if own else "the limits file"
            raise GridError(f"{where}: corner {', '.join(unknown)} is not a corner of {files}")
        bench, figure = row["figure"].split(".", 1)
        limits.append(Limit(row["name"], bench, figure, row.get("min"), row.get("max"), row.get("unit", ""),
                            bool(row.get("stretch")), int(row.get("samples", 0)), own,
                            tuple(known[name] for name in names)))
    return limits


def limits(limits_path=LIMITS, config=CONFIG):
    """the specification's rows, then the configuration's own"""
    known = corner_rows(limits_path)
    rows = limit_rows(limits_path, known=known)
    if not rows:
        raise GridError(f"{limits_path}: no spec row")
    return rows + limit_rows(config, own=True, known={**known, **corner_rows(config)})


def simulated(limit):
    return limit.bench in BENCHES


def binding(limit):
    return simulated(limit) and not limit.stretch


def typical_corner(corner):
    mos, res, vdd, temp = TYPICAL
    return ((corner.process, corner.res, corner.cap) == (mos, res, res)
            and abs(corner.vdd - vdd) < 1e-6 and abs(corner.temp - temp) < 1e-6)


def judged(limit):
    """whether the grid judges a row: a sampled row only where the Monte Carlo chunk runs its bench and corners"""
    if not simulated(limit):
        return False
    if not limit.samples:
        return True
    return limit.bench in MISMATCH_BENCHES and all(typical_corner(corner) for corner in limit.corners)


def margin(limit, value):
    """distance of a value inside its limit; negative is a miss"""
    spans = []
    if limit.low is not None:
        spans.append(value - limit.low)
    if limit.high is not None:
        spans.append(limit.high - value)
    return min(spans)


# results
def number(word, where, name):
    try:
        value = float(word)
    except ValueError:
        raise GridError(f"{where}: {name} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise GridError(f"{where}: {name} {word!r} is not a finite number")
    return value


def grid_value(word, allowed, where, name):
    value = number(word, where, name)
    for choice in allowed:
        if abs(value - choice) < 1e-6:
            return choice
    raise GridError(f"{where}: {name} {word} is not one of {', '.join(str(choice) for choice in allowed)}")


def record(words, chunk, where):
    if len(words) != len(HEADER):
        raise GridError(f"{where}: {len(words)} columns, not {len(HEADER)}")
    fields = dict(zip(HEADER, (word.strip() for word in words)))
    bench, figure, item, status = fields["bench"], fields["figure"], fields["item"], fields["status"]

    # bench, figure and item
    if bench not in BENCHES:
        raise GridError(f"{where}: unknown bench {bench!r}")
    owners = [known for known, name in FIGURES if name == figure]
    if owners and bench not in owners:
        raise GridError(f"{where}: unknown figure {figure!r} of bench {bench} (it is a figure of {owners[0]})")
    if not owners and not NEW_FIGURE.fullmatch(figure):
        raise GridError(f"{where}: unknown figure {figure!r}")
    shape = ITEM_SHAPES.get(figure, ITEM) if owners else NEW_ITEM
    if not shape.fullmatch(item):
        raise GridError(f"{where}: item {item!r} is not an item of {figure}")

    # condition and seed
    mos, res = fields["mos"], fields["res"]
    if mos not in MOS:
        raise GridError(f"{where}: unknown mos corner {mos!r}")
    if res not in RES:
        raise GridError(f"{where}: unknown res corner {res!r}")
    vdd = grid_value(fields["vdd"], VDD, where, "vdd")
    condition = (mos, res, vdd, grid_value(fields["temp"], TEMP, where, "temp"))
    if not fields["seed"].isdigit():
        raise GridError(f"{where}: seed {fields['seed']!r} is not a whole number")
    seed = int(fields["seed"])
    if chunk == MISMATCH:
        if condition != TYPICAL or seed < 1:
            raise GridError(f"{where}: a Monte Carlo row must be at {condition_text(TYPICAL)} with a seed from 1")
    elif mos != chunk or seed != 0:
        raise GridError(f"{where}: a row of chunk {chunk} must be at mos {chunk} with seed 0")

    # value and status
    if not status:
        raise GridError(f"{where}: empty status")
    value = number(fields["value"], where, "value") if fields["value"] else None
    if status == "ok" and value is None:
        raise GridError(f"{where}: status ok without a value")
    if status != "ok" and value is not None:
        raise GridError(f"{where}: a value with status {status!r}")
    detail = ()
    if figure == "thd_db" and status == "ok":
        detail = tuple(number(word, where, "harmonic") for word in fields["detail"].split())
        if len(detail) != HARMONICS:
            raise GridError(f"{where}: {len(detail)} harmonics in the detail, not {HARMONICS}")
        if detail[0] <= 0 or min(detail) < 0:
            raise GridError(f"{where}: a harmonic below zero or a fundamental of zero")
    return Record(bench, figure, item, condition, seed, value, status, detail, where)


def read_chunk(path, netlist, chunk):
    path = Path(path)
    if not path.is_file():
        return Chunk(netlist, chunk, path, False, [], [])
    comments, records, seen = [], [], {}
    header = False
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{line_number}"
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        if not line.strip():
            continue
        words = next(csv.reader([line]))
        if not header:
            if [word.strip() for word in words] != HEADER:
                raise GridError(f"{where}: header is not {','.join(HEADER)}")
            header = True
            continue
        row = record(words, chunk, where)
        key = (row.bench, row.figure, row.item, row.condition, row.seed)
        if key in seen:
            raise GridError(f"{where}: the same figure, item, condition and seed as line {seen[key]}")
        seen[key] = line_number
        records.append(row)
    if not header:
        raise GridError(f"{path}: no header line")
    return Chunk(netlist, chunk, path, True, comments, records)


def read_netlist(folder, netlist):
    """every chunk of a netlist by name, a missing file as a chunk that is not present"""
    folder = Path(folder)
    if not folder.is_dir():
        raise GridError(f"results folder not found: {folder}")
    for path in sorted(folder.glob("*.csv")):
        owner, _, chunk = path.stem.partition("-")
        # a point run holds the typical condition alone and is read apart from the grid
        if owner not in NETLISTS or chunk not in CHUNKS + (POINT,):
            raise GridError(f"{path}: not a results file (netlist-chunk.csv with a known netlist and chunk)")
    return {chunk: read_chunk(folder / f"{netlist}-{chunk}.csv", netlist, chunk) for chunk in CHUNKS}


def notes(chunks, key):
    """the text of every '# key text' comment, by chunk file"""
    found = {}
    for chunk in chunks:
        for comment in chunk.comments:
            word, _, text = comment.partition(" ")
            if word == key and text.strip():
                found.setdefault(chunk.path.name, []).append(text.strip())
    return found


# grid
def order(row):
    mos, res, vdd, temp = row.condition
    return MOS.index(mos), RES.index(res), VDD.index(vdd), TEMP.index(temp), row.seed, row.item


def index(condition):
    return CONDITIONS.index(condition)


def grid_records(chunks):
    return [row for name in MOS for row in chunks[name].records]


def figure_items(chunks, names=MOS):
    """every figure with its items: the known ones and any that the named chunks add"""
    items = {key: list(value) for key, value in FIGURES.items()}
    for name in names:
        for row in chunks[name].records:
            found = items.setdefault((row.bench, row.figure), [])
            if row.item not in found:
                found.append(row.item)
    return items


def expected(chunks, bench, figure, samples=0):
    """every (condition, seed, item) that the grid or the Monte Carlo chunk should hold for a figure"""
    items = figure_items(chunks, (MISMATCH,) if samples else MOS).get((bench, figure), [])
    if samples:
        return [(TYPICAL, seed, item) for seed in range(1, samples + 1) for item in items]
    return [(condition, 0, item) for condition in CONDITIONS for item in items]


def summarize(limit, chunks):
    if not judged(limit):
        raise GridError(f"the grid does not run row {limit.name}")
    records = chunks[MISMATCH].records if limit.samples else grid_records(chunks)
    found = {(row.condition, row.seed, row.item): row for row in records
             if (row.bench, row.figure) == (limit.bench, limit.figure)}
    wanted = expected(chunks, limit.bench, limit.figure, limit.samples)
    absent = [key for key in wanted if key not in found]
    rows = sorted(found.values(), key=order)
    read = [row for row in rows if row.value is not None]
    failed = [row for row in rows if row.value is None]
    misses = [row for row in read if margin(limit, row.value) < 0]

    worst = min(read, key=lambda row: margin(limit, row.value)) if read else None
    if limit.samples:
        typical = statistics.fmean(row.value for row in read) if read else None
    else:
        here = [found.get((TYPICAL, 0, item)) for item in figure_items(chunks).get((limit.bench, limit.figure), [])]
        typical = None
        if here and all(row is not None and row.value is not None for row in here):
            typical = min(here, key=lambda row: margin(limit, row.value)).value
    return Summary(limit,
                   min(row.value for row in read) if read else None,
                   typical,
                   max(row.value for row in read) if read else None,
                   worst,
                   margin(limit, worst.value) if worst else None,
                   len(wanted), len(read), misses, failed, absent)


def met(summary):
    return summary.values > 0 and not (summary.misses or summary.failed or summary.absent)


def unmet(netlist, results=RESULTS, limits_path=LIMITS, config=CONFIG):
    """the binding rows, the project's own included, that a netlist does not meet over the grid"""
    chunks = read_netlist(results, netlist)
    found = [summarize(limit, chunks) for limit in limits(limits_path, config) if binding(limit) and judged(limit)]
    return [summary for summary in found if not met(summary)]


# text
def figure_text(value):
    return "no value" if value is None else f"{value:.4g}"


def condition_text(condition):
    mos, res, vdd, temp = condition
    return f"{mos} {res} {vdd:.1f} V {temp} C"


def where_text(row):
    """the condition of a row, or its seed for a Monte Carlo sample"""
    if row.seed:
        return f"seed {row.seed}, {row.item}"
    return f"{condition_text(row.condition)}, {row.item}"


def limit_text(limit):
    if limit.low is not None and limit.high is not None:
        return f"{limit.low:g} to {limit.high:g} {limit.unit}"
    if limit.low is not None:
        return f">= {limit.low:g} {limit.unit}"
    return f"<= {limit.high:g} {limit.unit}"


def names_text(names):
    names = list(names)
    if len(names) < 3:
        return " and ".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def benches_word(names):
    return "bench" if len(names) == 1 else "benches"


def path_text(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def outside_text(limit, config):
    """the one line for a row that the grid does not run"""
    corners = names_text(corner.name for corner in limit.corners) or "the typical corner"
    return (f"The {limit.name} row is judged by `signoff run {path_text(config)}` over {limit.samples} samples at "
            f"{corners}, and the grid does not run it.")


def verdict_text(outside):
    """the sentence for binding rows that are all met over the grid"""
    if not outside:
        return "Every binding row of the specification is met over the grid."
    names = names_text(limit.name for limit in outside)
    return (f"Every binding row of the specification except {names}, which the grid does not run, "
            "is met over the grid.")


def kind_text(limit):
    if limit.own:
        return "project goal"
    return "stretch" if limit.stretch else "binding"


def absent_lines(chunks, absent, items, files=True):
    """absent rows, grouped: one line for a missing chunk file and one for each chunk's conditions"""
    lines, missing, grouped = [], [], {}
    for condition, seed, item in absent:
        chunk = MISMATCH if seed else condition[0]
        if not chunks[chunk].present:
            if chunk not in missing:
                missing.append(chunk)
            continue
        place = f"seed {seed}" if seed else condition_text(condition)
        grouped.setdefault(chunk, {}).setdefault(place, []).append(item)
    if files and missing:
        lines.append(missing_text([chunks[chunk] for chunk in missing]))

    # conditions that lack the same items go on one line
    for chunk, places in grouped.items():
        by_items = {}
        for place, names in places.items():
            by_items.setdefault(tuple(names), []).append(place)
        for names, where in by_items.items():
            what = "" if list(names) == list(items) else f" ({', '.join(names)})"
            kind = "samples" if chunk == MISMATCH else "conditions"
            lines.append(f"no row{what} at {len(where)} {kind} of chunk {chunk}: {', '.join(where)}")
    return lines


def missing_text(chunks):
    names = ", ".join(f"`{chunk.path.name}`" for chunk in chunks)
    if len(chunks) == 1:
        return f"no value from chunk {chunks[0].name}, because {names} is missing"
    return f"no value from chunks {', '.join(chunk.name for chunk in chunks)}, because {names} are missing"


def rows_table(summaries):
    lines = ["| row | figure | kind | min | typ | max | limit | worst | margin | worst condition | values | misses |",
             "|---" * 12 + "|"]
    for summary in summaries:
        limit = summary.limit
        misses = len(summary.misses) + len(summary.failed) + len(summary.absent)
        lines.append("| " + " | ".join([
            limit.name, f"{limit.bench}.{limit.figure}", kind_text(limit),
            figure_text(summary.low), figure_text(summary.typical), figure_text(summary.high),
            limit_text(limit),
            figure_text(summary.worst.value if summary.worst else None),
            "no value" if summary.margin is None else f"{summary.margin:.3g}",
            where_text(summary.worst) if summary.worst else "none",
            f"{summary.values} of {summary.expected}", str(misses)]) + " |")
    return lines


def free_table(chunks, limited):
    """min, typ and max of every item of a figure that no row limits"""
    lines = []
    records = grid_records(chunks)
    for (bench, figure), items in figure_items(chunks).items():
        if (bench, figure) in limited:
            continue
        for item in items:
            values = [row for row in records if (row.bench, row.figure, row.item) == (bench, figure, item)]
            read = [row.value for row in values if row.value is not None]
            typical = next((row.value for row in values if row.condition == TYPICAL), None)
            lines.append(f"| {bench}.{figure} | {item} | " + " | ".join(figure_text(value) for value in (
                min(read) if read else None, typical, max(read) if read else None))
                + f" | {len(read)} of {len(CONDITIONS)} |")
    if not lines:
        return []
    return ["| figure | item | min | typ | max | values |", "|---" * 6 + "|"] + lines


def miss_lines(chunks, summaries):
    lines = []
    for summary in summaries:
        limit = summary.limit
        if not binding(limit):
            continue
        name = f"{limit.name} ({limit.bench}.{limit.figure}, {limit_text(limit)})"
        for row in sorted(summary.misses + summary.failed, key=order):
            what = f"{row.value:.4g} {limit.unit}" if row.value is not None else f"no value, {row.status}"
            lines.append(f"- {name}: {where_text(row)}: {what}")
        items = figure_items(chunks, (MISMATCH,) if limit.samples else MOS)[(limit.bench, limit.figure)]
        lines.extend(f"- {name}: {line}" for line in absent_lines(chunks, summary.absent, items))
    return lines


def coverage_lines(chunks):
    lines = ["| bench | figure | conditions with every item | failed runs | absent rows |", "|---" * 5 + "|"]
    records = grid_records(chunks)
    held = {row.condition for row in records}
    empty = {}
    for condition in CONDITIONS:
        if chunks[condition[0]].present and condition not in held:
            empty.setdefault(condition[0], []).append(condition_text(condition))
    gaps = [f"- no row at {len(where)} conditions of chunk {chunk}: {', '.join(where)}"
            for chunk, where in empty.items()]

    for (bench, figure), items in figure_items(chunks).items():
        found = {(row.condition, row.item): row for row in records if (row.bench, row.figure) == (bench, figure)}
        complete = sum(all(found.get((condition, item)) is not None and found[(condition, item)].value is not None
                           for item in items) for condition in CONDITIONS)
        failed = [row for row in found.values() if row.value is None]
        absent = [(condition, 0, item) for condition in CONDITIONS for item in items if (condition, item) not in found]
        lines.append(f"| {bench} | {figure} | {complete} of {len(CONDITIONS)} | {len(failed)} | {len(absent)} |")

        # items of a condition that failed alike go on one line
        grouped = {}
        for row in sorted(failed, key=order):
            grouped.setdefault((row.condition, row.status), []).append(row.item)
        gaps += [f"- {condition_text(condition)}, {bench}.{figure} ({', '.join(names)}): {status}"
                 for (condition, status), names in grouped.items()]
        partial = [key for key in absent if key[0] in held]
        gaps += [f"- {bench}.{figure}, {line}" for line in absent_lines(chunks, partial, items, files=False)]
    return lines, gaps


def sample_lines(chunks, samples):
    chunk = chunks[MISMATCH]
    if not chunk.present:
        return [f"The Monte Carlo file `{chunk.path.name}` is missing, so no sample was read."]
    items = figure_items(chunks)[("ac", "step_db")]
    found = {(row.seed, row.item): row for row in chunk.records if (row.bench, row.figure) == ("ac", "step_db")}
    complete = sum(all(found.get((seed, item)) is not None and found[(seed, item)].value is not None
                       for item in items) for seed in range(1, samples + 1))
    failed = {}
    for row in sorted(found.values(), key=order):
        if row.value is None:
            failed.setdefault((row.seed, row.status), []).append(row.item)
    gaps = [f"- seed {seed}, ac.step_db ({', '.join(names)}): {status}" for (seed, status), names in failed.items()]
    absent = [(TYPICAL, seed, item) for seed in range(1, samples + 1) for item in items if (seed, item) not in found]
    gaps += [f"- ac.step_db, {line}" for line in absent_lines(chunks, absent, items)]
    return [f"Monte Carlo samples with every step: {complete} of {samples}."] + ([""] + gaps if gaps else [])


# plots
def new_figure():
    """a figure drawn by Agg alone, without pyplot, which would cost a second of imports"""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    figure = Figure(figsize=(6.4, 3.6), dpi=100)
    FigureCanvasAgg(figure)
    return figure


PLOT_NAMES = {"gain steps": "steps", "bandwidth": "bandwidth", "spectrum of the worst THD": "thd",
              "Monte Carlo steps": "mismatch"}
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}
MARKERS = ("o", "s", "^", "D", "v", "P", "X", "*")


def figure_axes(title, xlabel, ylabel, right=0.97):
    figure = new_figure()
    axes = figure.subplots()
    figure.subplots_adjust(left=0.1, right=right, top=0.9, bottom=0.14)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None})


def limit_lines(axes, limit, style="--"):
    for bound in (limit.low, limit.high):
        if bound is not None:
            axes.axhline(bound, color="black", linestyle=style, linewidth=0.8)


def grid_axis(axes):
    axes.set_xlim(-2, len(CONDITIONS) + 1)
    axes.set_xticks([MOS.index(mos) * 27 + 13 for mos in MOS], MOS)
    for mos in MOS[1:]:
        axes.axvline(MOS.index(mos) * 27 - 0.5, color="grey", linewidth=0.4)


def plot_steps(chunks, limit, path, netlist):
    rows = [row for row in grid_records(chunks) if (row.bench, row.figure) == ("ac", "step_db")]
    read = [row for row in rows if row.value is not None]
    if not read:
        return False
    wanted = len(expected(chunks, "ac", "step_db"))
    figure, axes = figure_axes(f"{netlist}: gain steps over the grid ({len(read)} of {wanted} values read)",
                               "condition (MOS corner, then res, vdd, temp)", "step (dB)", right=0.86)
    items = figure_items(chunks)[("ac", "step_db")]
    for mos in MOS:
        for position, item in enumerate(items):
            points = [row for row in read if row.condition[0] == mos and row.item == item]
            axes.plot([index(row.condition) for row in points], [row.value for row in points],
                      MARKERS[position % len(MARKERS)], color=COLOURS[mos], markersize=2.5)
    for item in items:
        axes.plot([], [], MARKERS[items.index(item) % len(MARKERS)], color="grey", markersize=3, label=item)
    limit_lines(axes, limit)
    grid_axis(axes)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    save(figure, path)
    return True


def plot_bandwidth(chunks, bounds, path, netlist):
    rows = [row for row in grid_records(chunks)
            if (row.bench, row.figure) == ("ac", "bw_mhz") and row.value is not None]
    if not rows:
        return False
    marks = ", ".join(f"{limit_text(limit)} {'dotted' if limit.stretch else 'dashed'}" for limit in bounds)
    figure, axes = figure_axes(f"{netlist}: bandwidth over the grid ({marks})",
                               "condition (MOS corner, then res, vdd, temp)", "bandwidth (MHz)", right=0.86)
    items = figure_items(chunks)[("ac", "bw_mhz")]
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink", "tab:olive")
    for position, item in enumerate(items):
        points = [row for row in rows if row.item == item]
        axes.plot([index(row.condition) for row in points], [row.value for row in points], "o",
                  color=colours[position % len(colours)], markersize=2.5, label=item)
    for limit in bounds:
        limit_lines(axes, limit, ":" if limit.stretch else "--")
    grid_axis(axes)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0), title="code", title_fontsize=7)
    save(figure, path)
    return True


def plot_spectrum(row, path, netlist):
    fundamental = row.detail[0]
    levels = [20 * math.log10(max(amplitude, fundamental * 1e-9) / fundamental) for amplitude in row.detail]
    figure, axes = figure_axes(f"{netlist}: spectrum of the worst THD, {where_text(row)}, THD {row.value:.2f} dB",
                               "harmonic", "level (dB relative to the fundamental)")
    floor = min(levels) - 10
    axes.bar(range(1, len(levels) + 1), [level - floor for level in levels], bottom=floor, width=0.6,
             color="tab:blue")
    axes.set_xticks(range(1, len(levels) + 1))
    axes.set_ylim(floor, 5)
    save(figure, path)


def plot_samples(chunks, limit, path, netlist):
    rows = [row for row in chunks[MISMATCH].records if (row.bench, row.figure) == ("ac", "step_db")]
    read = [row for row in rows if row.value is not None]
    if not read:
        return False
    wanted = len(expected(chunks, "ac", "step_db", limit.samples))
    figure, axes = figure_axes(f"{netlist}: gain steps of the Monte Carlo samples ({len(read)} of {wanted} read)",
                               "step (dB)", "steps")
    items = figure_items(chunks)[("ac", "step_db")]
    values = [[row.value for row in read if row.item == item] for item in items]

    # bins of 0.025 dB from below the low limit to above the high one, wider if a sample falls outside
    low = min([limit.low] + [row.value for row in read]) - 0.1
    high = max([limit.high] + [row.value for row in read]) + 0.1
    axes.hist([group for group in values if group], bins=round((high - low) / 0.025), range=(low, high), stacked=True,
              label=[item for item, group in zip(items, values) if group])
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.axvline(limit.low, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(limit.high, color="black", linestyle="--", linewidth=0.8)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, path)
    return True


def plots(netlist, chunks, summaries, folder):
    """the plots of a netlist, by what they show; a plot with no value to show is left out"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {title: folder / f"{netlist}-{name}.png" for title, name in PLOT_NAMES.items()}

    # a plot of an earlier run must not stand in for one that has no value now
    for path in paths.values():
        path.unlink(missing_ok=True)

    def rows_of(figure, samples=False):
        return [summary for summary in summaries
                if f"{summary.limit.bench}.{summary.limit.figure}" == figure and bool(summary.limit.samples) == samples]

    made = []
    steps = [summary for summary in rows_of("ac.step_db") if not summary.limit.stretch]
    if steps and plot_steps(chunks, steps[0].limit, paths["gain steps"], netlist):
        made.append("gain steps")
    bandwidth = [summary.limit for summary in rows_of("ac.bw_mhz")]
    if bandwidth and plot_bandwidth(chunks, bandwidth, paths["bandwidth"], netlist):
        made.append("bandwidth")
    thd = rows_of("thd.thd_db")
    if thd and thd[0].worst:
        plot_spectrum(thd[0].worst, paths["spectrum of the worst THD"], netlist)
        made.append("spectrum of the worst THD")
    sampled = rows_of("ac.step_db", samples=True)
    if sampled and plot_samples(chunks, sampled[0].limit, paths["Monte Carlo steps"], netlist):
        made.append("Monte Carlo steps")
    return {title: paths[title] for title in made}


# document
def provenance(every):
    present = [chunk for chunks in every.values() for chunk in chunks.values() if chunk.present]
    lines = []
    commits = notes(present, "commit")
    by_commit = {}
    for chunk in present:
        found = commits.get(chunk.path.name, ["(no commit line)"])
        by_commit.setdefault(" ".join(found), []).append(chunk.path.name)
    if not present:
        lines.append("No results file was found, so every figure below is missing.")
    elif len(by_commit) == 1:
        lines.append(f"Every chunk comes from commit `{next(iter(by_commit))}`.")
    else:
        lines.append("The chunks come from different commits:")
        lines.append("")
        lines.extend(f"- `{commit}`: {', '.join(f'`{name}`' for name in names)}" for commit, names in by_commit.items())
    lines.append("")

    # netlists
    sources = {"schematic": "written by xschem from the schematic",
               "extracted": "extracted by Magic from the layout through `signoff extract`"}
    lines += ["| netlist | made | netlist lines of its chunks |", "|---|---|---|"]
    for netlist, chunks in every.items():
        texts = sorted({text for found in notes(chunks.values(), "netlist").values() for text in found})
        lines.append(f"| {netlist} | {sources[netlist]} | {'; '.join(f'`{text}`' for text in texts) or 'no netlist line'} |")
    commands = sorted({text for found in notes(present, "command").values() for text in found})
    if commands:
        lines += ["", "The chunks were run by the following CACE commands:", ""]
        lines += [f"- `{command}`" for command in commands]
    return lines


def netlist_section(netlist, chunks, rows, folder, document):
    summaries = [summarize(limit, chunks) for limit in rows if judged(limit)]
    outside = [limit for limit in rows if binding(limit) and not limit.own and not judged(limit)]
    lines = [f"## {netlist.capitalize()}", ""]
    missing = [chunk for chunk in chunks.values() if not chunk.present]
    if missing:
        lines += ["The grid is incomplete. These results files are missing: "
                  + ", ".join(f"`{chunk.path.name}`" for chunk in missing) + ".", ""]

    # rows
    open_rows = [summary.limit.name for summary in summaries
                 if binding(summary.limit) and not summary.limit.own and not met(summary)]
    if open_rows:
        lines.append(f"Binding rows not met over the grid: {', '.join(open_rows)}.")
    else:
        lines.append(verdict_text(outside))
    lines += [""] + rows_table(summaries) + [""]

    # plots
    made = plots(netlist, chunks, summaries, folder)
    for title, path in made.items():
        lines += [f"![{netlist}, {title}]({os.path.relpath(path, document.parent)})", ""]
    left = [title for title in PLOT_NAMES if title not in made]
    if left:
        lines += [f"No plot of the {', '.join(left)}, because no value was read.", ""]

    # figures without a limit
    limited = {(summary.limit.bench, summary.limit.figure) for summary in summaries}
    free = free_table(chunks, limited)
    if free:
        lines += ["### Figures without a limit", ""] + free + [""]

    # misses
    lines += ["### Misses of the binding rows", ""]
    misses = miss_lines(chunks, summaries)
    lines += (misses or ["No condition misses a binding row."]) + [""]

    # coverage
    table, gaps = coverage_lines(chunks)
    sampled = next((summary.limit.samples for summary in summaries if summary.limit.samples), 0)
    lines += ["### Coverage", "", *table, ""]
    if missing:
        lines.append(f"- {missing_text(missing)}")
    lines += gaps
    if not missing and not gaps:
        lines.append("Every condition gave every figure.")
    lines.append("")
    if sampled:
        lines += sample_lines(chunks, sampled) + [""]
    return lines, summaries


def document(results=RESULTS, limits_path=LIMITS, config=CONFIG, out=DOCUMENT, folder=PLOTS):
    rows = limits(limits_path, config)
    every = {netlist: read_netlist(results, netlist) for netlist in NETLISTS}
    out = Path(out)
    lines = ["# PGA over the corner grid", "",
             "This datasheet is generated by `scripts/datasheet.py` from the CACE results in "
             "`blocks/pga/cace/results/`, and `make datasheet` writes it again from them.", ""]
    lines += provenance(every) + [""]
    lines += [
        f"The grid holds {len(CONDITIONS)} conditions: MOS corners {', '.join(MOS)}, resistor and capacitor corners "
        f"{', '.join(RES)}, supplies {', '.join(f'{vdd:.1f}' for vdd in VDD)} V and temperatures "
        f"{', '.join(str(temp) for temp in TEMP)} C. Each condition runs the benches {', '.join(BENCHES)}. "
        f"The Monte Carlo samples run the {names_text(MISMATCH_BENCHES)} {benches_word(MISMATCH_BENCHES)} at tt, typ, "
        "3.3 V and 27 C with fixed seeds.", "",
        "Typical is the value at tt, typ, 3.3 V and 27 C, the worst of its items for a figure with several, "
        "and the mean of the samples for a Monte Carlo row. The margin is that of the worst value and is "
        "positive when the limit is met. A run that gave no value counts as a miss of every row of its figure."]
    for limit in rows:
        if limit.samples and judged(limit):
            lines[-1] += f" The {limit.name} row is judged on each of {limit.samples} Monte Carlo samples."
        if limit.own:
            lines[-1] += f" The {limit.name} row is the project's own goal, not a row of the specification."
        if not simulated(limit):
            lines[-1] += (f" The {limit.name} row ({limit.bench}.{limit.figure}) is not a figure of a simulation"
                          " and is left out of these tables.")
    lines.append("")
    for limit in rows:
        if simulated(limit) and not judged(limit):
            lines += [outside_text(limit, config), ""]
    open_rows = {}
    for netlist, chunks in every.items():
        section, summaries = netlist_section(netlist, chunks, rows, folder, out)
        lines += section
        open_rows[netlist] = [summary for summary in summaries if binding(summary.limit) and not met(summary)]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    return open_rows


def main():
    parser = argparse.ArgumentParser(description="the PGA datasheet over the corner grid from the CACE results")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--config", default=str(CONFIG), help="configuration whose own rows are added")
    parser.add_argument("--out", default=str(DOCUMENT))
    parser.add_argument("--plots", default=str(PLOTS))
    arguments = parser.parse_args()
    try:
        open_rows = document(arguments.results, arguments.limits, arguments.config, arguments.out, arguments.plots)
    except GridError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    for netlist, summaries in open_rows.items():
        names = ", ".join(summary.limit.name for summary in summaries) or "none"
        print(f"{netlist}: binding rows not met: {names}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
