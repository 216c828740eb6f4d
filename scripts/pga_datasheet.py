"""Writes docs/pga-datasheet.md, the PGA's datasheet for its users, from committed sources only."""
import argparse
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet as grid  # noqa: E402

ROOT = grid.ROOT
RESULTS = grid.RESULTS
LIMITS = grid.LIMITS
CONFIG = grid.CONFIG
SIZING = ROOT / "blocks" / "pga" / "sizing.json"
SYMBOL = ROOT / "blocks" / "pga" / "pga.sym"
LEF = ROOT / "views" / "pga.lef"
PENDING = ROOT / "signoff" / "pending"
DOCUMENT = ROOT / "docs" / "pga-datasheet.md"
CELL = "pga"
NETLIST = "extracted"

# the bank: segment, units and the code bit that switches it (g0 is bit 0)
SEGMENTS = (("R0", 1, None), ("S1", 1, 0), ("S2", 2, 1), ("S3", 4, 2))
STEP_DB = 6.0

PIN_FUNCTIONS = {
    "vdd": "supply",
    "vss": "ground",
    "inp": "positive input",
    "inn": "negative input",
    "outp": "positive output",
    "outn": "negative output",
    "g0": "gain code, lowest bit, switches S1",
    "g1": "gain code, middle bit, switches S2",
    "g2": "gain code, highest bit, switches S3",
    "pd": "power-down, active high",
    "ibias": "bias reference current, sunk by the block",
}
DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}

# rows that no bench gives
LAYOUT_FIGURES = {("pga", "area_um2"): "area of the layout outline"}


class SheetError(grid.GridError):
    pass


class Macro(NamedTuple):
    name: str
    width: float
    height: float
    pins: dict
    obstructions: list


class Shape(NamedTuple):
    layer: str
    box: tuple


class Placement(NamedTuple):
    edge: str
    inset: float
    position: float
    width: float


class Row(NamedTuple):
    limit: grid.Limit
    about: str
    low: float | None
    typical: float | None
    high: float | None
    result: str
    worst: str
    met: bool
    grid: bool = True


# symbol
def symbol_pins(path=SYMBOL):
    """the pins of the xschem symbol in their netlist order, as (name, direction)"""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"symbol not found: {path}")
    pins, subcircuit = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("K {") and "type=subcircuit" in line:
            subcircuit = True
        if not line.startswith("B 5 "):
            continue
        if "{" not in line:
            raise SheetError(f"{path}:{number}: pin without attributes")
        attributes = dict(re.findall(r"(\w+)=(\S+?)[\s}]", line[line.index("{"):]))
        if "name" not in attributes or attributes.get("dir") not in DIRECTIONS:
            raise SheetError(f"{path}:{number}: pin without a name or with a direction other than in, out or inout")
        pins.append((attributes["name"], attributes["dir"]))
    if not subcircuit:
        raise SheetError(f"{path}: not a subcircuit symbol")
    if not pins:
        raise SheetError(f"{path}: no pin")
    return pins


# sizing
def sizing(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"sizing not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    for key in ("vcm_in", "cload_ff", "ibias_ua", "offset_3sigma_mv"):
        if not isinstance(data.get(key), (int, float)) or not math.isfinite(data[key]):
            raise SheetError(f"{path}: {key} is missing or not a number")
    return data


# specification
def toml(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"limits file not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None


def spec_rows(*paths):
    """every spec row of the files, by name"""
    return {row["name"]: row for path in paths for row in toml(path).get("spec", []) if "name" in row}


def span(path, key):
    values = [corner[key] for corner in toml(path).get("corner", []) if isinstance(corner.get(key), (int, float))]
    if not values:
        raise SheetError(f"{path}: no corner gives {key}")
    return min(values), max(values)


# lef
TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"]+')


def tokens(text):
    for number, line in enumerate(text.splitlines(), 1):
        for word in TOKEN.findall(line):
            if not word.startswith("#"):
                yield word, number


class Reader:
    def __init__(self, path):
        self.path = path
        self.words = list(tokens(path.read_text()))
        self.place = 0

    def error(self, text):
        number = self.words[min(self.place, len(self.words) - 1)][1] if self.words else 0
        return SheetError(f"{self.path}:{number}: {text}")

    def next(self):
        if self.place >= len(self.words):
            raise self.error("unexpected end of file")
        word = self.words[self.place][0]
        self.place += 1
        return word

    def statement(self, first):
        """the words of a statement up to its semicolon, the first already read"""
        words = [first]
        while (word := self.next()) != ";":
            words.append(word)
        return words

    def number(self, word):
        try:
            value = float(word)
        except ValueError:
            raise self.error(f"{word!r} is not a number") from None
        if not math.isfinite(value):
            raise self.error(f"{word!r} is not a finite number")
        return value

    def end(self, name):
        if self.next() != name:
            raise self.error(f"END without {name}")


def read_port(reader, pin):
    shapes, layer = [], None
    while (word := reader.next()) != "END":
        words = reader.statement(word)
        if word == "LAYER":
            if len(words) < 2:
                raise reader.error(f"pin {pin}: LAYER without a name")
            layer = words[1]
        elif word == "RECT":
            values = words[3:] if len(words) > 1 and words[1] == "MASK" else words[1:]
            if len(values) != 4:
                raise reader.error(f"pin {pin}: RECT needs four coordinates, not {len(values)}")
            if layer is None:
                raise reader.error(f"pin {pin}: RECT before any LAYER")
            x1, y1, x2, y2 = (reader.number(value) for value in values)
            shapes.append(Shape(layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        elif word in ("POLYGON", "VIA"):
            raise reader.error(f"pin {pin}: {word} is not read, only RECT")
    return shapes


def read_pin(reader, name):
    shapes = []
    while (word := reader.next()) != "END":
        if word == "PORT":
            shapes += read_port(reader, name)
        else:
            reader.statement(word)
    reader.end(name)
    if not shapes:
        raise reader.error(f"pin {name} has no RECT")
    return shapes


def read_macro(reader, name):
    size = origin = None
    pins, obstructions = {}, []
    while (word := reader.next()) != "END":
        if word == "PIN":
            pin = reader.next()
            if pin in pins:
                raise reader.error(f"pin {pin} twice")
            pins[pin] = read_pin(reader, pin)
        elif word == "OBS":
            while (inner := reader.next()) != "END":
                words = reader.statement(inner)
                if inner == "LAYER" and len(words) > 1 and words[1] not in obstructions:
                    obstructions.append(words[1])
        else:
            words = reader.statement(word)
            if word == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    raise reader.error("SIZE is not 'SIZE width BY height'")
                size = (reader.number(words[1]), reader.number(words[3]))
                if min(size) <= 0:
                    raise reader.error("SIZE is not positive")
            elif word == "ORIGIN":
                if len(words) != 3:
                    raise reader.error("ORIGIN is not 'ORIGIN x y'")
                origin = (reader.number(words[1]), reader.number(words[2]))
    reader.end(name)
    if size is None:
        raise reader.error(f"macro {name} has no SIZE")
    if not pins:
        raise reader.error(f"macro {name} has no PIN")

    # shapes are moved by ORIGIN, so that the outline runs from (0, 0) to SIZE
    dx, dy = origin or (0.0, 0.0)
    moved = {pin: [Shape(shape.layer, (shape.box[0] + dx, shape.box[1] + dy, shape.box[2] + dx, shape.box[3] + dy))
                   for shape in shapes] for pin, shapes in pins.items()}
    return Macro(name, size[0], size[1], moved, obstructions)


def read_lef(path=LEF, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"LEF not found: {path} (make lef writes it from the GDS)")
    reader = Reader(path)
    macros = {}
    while reader.place < len(reader.words):
        word = reader.next()
        if word == "MACRO":
            name = reader.next()
            macros[name] = read_macro(reader, name)
        elif word == "END":
            if reader.next() != "LIBRARY":
                raise reader.error("END outside a MACRO")
            break
        elif word in ("SITE", "PROPERTYDEFINITIONS", "LAYER", "VIA", "VIARULE", "SPACING"):
            raise reader.error(f"{word} block in a macro LEF")
        else:
            reader.statement(word)
    if cell not in macros:
        raise SheetError(f"{path}: no MACRO {cell}")
    return macros[cell]


def placement(shape, macro):
    """the edge nearest to a pin shape, its distance inside, and the shape's centre and width along that edge"""
    x1, y1, x2, y2 = shape.box
    gaps = {"bottom": y1, "top": macro.height - y2, "left": x1, "right": macro.width - x2}
    if min(gaps.values()) < -5e-4:
        raise SheetError(f"a {shape.layer} pin shape at {shape.box} lies outside the outline")
    edge = min(gaps, key=gaps.get)
    if edge in ("bottom", "top"):
        return Placement(edge, max(gaps[edge], 0.0), (x1 + x2) / 2, x2 - x1)
    return Placement(edge, max(gaps[edge], 0.0), (y1 + y2) / 2, y2 - y1)


# results
def read_point(folder):
    """the point run at the typical condition, or None when there is none"""
    path = Path(folder) / f"{NETLIST}-{grid.POINT}.csv"
    if not path.is_file():
        return None
    chunk = grid.read_chunk(path, NETLIST, "tt")
    for row in chunk.records:
        if row.condition != grid.TYPICAL:
            raise SheetError(f"{row.place}: a row of the point run must be at {grid.condition_text(grid.TYPICAL)}")
    return chunk


def read_grid(folder):
    chunks = grid.read_netlist(folder, NETLIST)
    missing = [chunk.path.name for chunk in chunks.values() if not chunk.present]
    if missing:
        raise SheetError(f"results files missing: {', '.join(missing)} (make datasheet writes them)")
    return chunks


def commits(chunks):
    """the chunk names of each commit that the chunk files give"""
    chunks = [chunk for chunk in chunks if chunk.present]
    found = grid.notes(chunks, "commit")
    by_commit = {}
    for chunk in chunks:
        if chunk.path.name not in found:
            raise SheetError(f"{chunk.path}: no '# commit' line, so the run cannot be named")
        by_commit.setdefault(" ".join(found[chunk.path.name]), []).append(chunk.name)
    return by_commit


def typical_codes(chunks, point):
    """('gain', values by code, source) from gain_db rows at the typical condition, else ('step', values by step, source)"""
    for source, records in (("point", point.records if point else []), ("grid", chunks["tt"].records)):
        gains = {row.item: row for row in records
                 if (row.bench, row.figure) == ("ac", "gain_db") and row.condition == grid.TYPICAL}
        if not gains:
            continue
        for code in grid.CODES:
            if code not in gains or gains[code].value is None:
                raise SheetError(f"no gain_db value of code {code} at {condition_words(grid.TYPICAL)}")
        return "gain", {code: gains[code].value for code in grid.CODES}, source

    steps = {row.item: row for row in chunks["tt"].records
             if (row.bench, row.figure) == ("ac", "step_db") and row.condition == grid.TYPICAL}
    for step in grid.STEPS:
        if step not in steps or steps[step].value is None:
            raise SheetError(f"no step_db value of step {step} at {condition_words(grid.TYPICAL)}")
    return "step", {step: steps[step].value for step in grid.STEPS}, "grid"


def result_text(summary):
    if grid.met(summary):
        return "met"
    parts = []
    if summary.misses:
        parts.append(f"missed at {len(summary.misses)} of {summary.expected}")
    gaps = len(summary.failed) + len(summary.absent)
    if gaps:
        parts.append(f"no value at {gaps} of {summary.expected}")
    return ", ".join(parts) or "missed, no value read"


def describe(limit, spec):
    """the row's own about, or that of another row of the same figure"""
    if spec.get(limit.name, {}).get("about"):
        return spec[limit.name]["about"]
    for row in spec.values():
        if row.get("figure") == f"{limit.bench}.{limit.figure}" and row.get("about"):
            return row["about"]
    if (limit.bench, limit.figure) in LAYOUT_FIGURES:
        return LAYOUT_FIGURES[(limit.bench, limit.figure)]
    raise SheetError(f"row {limit.name} ({limit.bench}.{limit.figure}) has no about text")


def pending_items(path=PENDING):
    """the item of every line of the pending list"""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"pending list not found: {path}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def listed(limit, items):
    """whether the pending list holds the row as NAME:spec:ROW"""
    return any(item.split(":")[1:] == ["spec", limit.name] for item in items if item.count(":") == 2)


def performance(chunks, limits, spec, macro, pending=PENDING):
    rows, items = [], None
    for limit in limits:
        about = describe(limit, spec)
        if grid.simulated(limit) and not grid.judged(limit):
            items = pending_items(pending) if items is None else items
            result = "open in the sign-off" if listed(limit, items) else "judged by the sign-off"
            rows.append(Row(limit, about, None, None, None, result, "not run by the grid", False, False))
        elif grid.simulated(limit):
            summary = grid.summarize(limit, chunks)
            rows.append(Row(limit, about, summary.low, summary.typical, summary.high, result_text(summary),
                            grid.where_text(summary.worst) if summary.worst else "no value", grid.met(summary)))
        elif (limit.bench, limit.figure) == ("pga", "area_um2"):
            if macro is None:
                rows.append(Row(limit, about, None, None, None, "no value, the LEF is not read", "", False))
                continue
            area = macro.width * macro.height
            inside = grid.margin(limit, area) >= 0
            rows.append(Row(limit, about, area, area, area, "met" if inside else "missed", "LEF outline", inside))
        else:
            raise SheetError(f"row {limit.name} ({limit.bench}.{limit.figure}) is neither a bench figure nor the area")
    return rows


# text
def number_text(value, digits=4):
    if value is None:
        return "no value"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def condition_words(condition):
    mos, res, vdd, temp = condition
    return f"{mos}, {res}, {vdd:.1f} V and {temp:g} C"


def length_text(value):
    return f"{round(value, 3):g}"


def names_text(names):
    names = list(names)
    if len(names) < 3:
        return " and ".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def code_bits(code):
    return {bit: code[2 - bit] == "1" for bit in range(3)}


def segments_on(code):
    bits = code_bits(code)
    return [name for name, _, bit in SEGMENTS if bit is None or bits[bit]]


def units_on(code):
    bits = code_bits(code)
    return sum(units for _, units, bit in SEGMENTS if bit is None or bits[bit])


def nominal_gain(code):
    return round(STEP_DB * math.log2(units_on(code)), 1)


def run_text(chunks):
    named = [f"`{commit}` (chunk{'s' if len(names) > 1 else ''} {names_text(names)})"
             for commit, names in commits(list(chunks.values())).items()]
    return f"CACE ran the grid at commit {names_text(named)}."


def function_lines():
    return [
        "## Function", "",
        "The amplifier is a fully differential, gm-boosted, source-degenerated pair. In each half the input follower "
        "M1 is held at constant current by the feedback device M2, which lowers the impedance at the source of M1, and "
        "the signal current of M2 is copied by a matched NMOS into the rhigh load resistor RL at the output. The "
        "degeneration bank sits between the sources of the two halves. The differential gain is alpha RL / R, where "
        "alpha is the gate-to-source gain of M1 and R is half the bank resistance. The block inverts: v(outp) - v(outn) "
        "falls when v(inp) - v(inn) rises, because the load of the `inp` half drives `outn` and that of the `inn` half "
        "drives `outp`. The gains in this datasheet are magnitudes.", "",
        "The bank is built from eight identical units, each an rhigh resistor in series with two triode NMOS "
        "switches. R0 is one unit whose switches are always on, and the segments S1, S2 and S3 hold one, two and four "
        "units. The code is thermometer coded, so each step of the code doubles the units in parallel, halves the "
        f"bank resistance and raises the gain by {STEP_DB:g} dB. Because every path through the bank has the same "
        "composition, the ratio between the codes holds over temperature and process corners. The code pins are "
        "buffered inside the block by gates supplied from `vdd`, so every switch gate is driven to `vdd` or `vss` "
        "for a high level from 3.0 V up to `vdd` (the PGA study's `ac_drive` bench ran the pins at 3.0 V on a 3.6 V "
        "supply). A high level of 1.8 V or below, as from core logic, fails: the PMOS pair of each gate stays on "
        "against its NMOS, so the gates draw supply current. With a high level of 1.2 or 1.5 V, code 111 gives the "
        "gain of code 000 and the supply current passes the 400 uA limit (at tt and fast_hot_high, and at slow_cold "
        "with 1.2 V); at 1.8 V the gain is right, but the supply current still rises by tens of microamps. The same "
        "holds for `pd`: driven high at 1.8 V or below it powers the block down, but the block then draws microamps "
        "in place of nanoamps. No bench of the project runs these low levels.", "",
        "The `pd` pin powers the block down (Power-down below).", ""]


def pin_lines(pins):
    unknown = [name for name, _ in pins if name not in PIN_FUNCTIONS]
    if unknown:
        raise SheetError(f"no function text for the symbol's pins {', '.join(unknown)}")
    lines = ["## Pins", "", "| pin | direction | function |", "|---|---|---|"]
    lines += [f"| `{name}` | {DIRECTIONS[direction]} | {PIN_FUNCTIONS[name]} |" for name, direction in pins]
    return lines + [""]


def code_lines(kind, values, source, chunks, point):
    every = [f"{value:03b}" for value in range(8)]
    lines = ["## Gain code", "",
             "The gain is set by `g2 g1 g0`. The four thermometer codes below are the codes that the specification "
             "and the benches cover.", ""]
    last = "typical gain (dB)" if kind == "gain" else "typical step from the code below (dB)"
    lines += [f"| code g2 g1 g0 | segments on | units on | nominal gain (dB) | {last} |", "|---|---|---|---|---|"]
    for position, code in enumerate(grid.CODES):
        if kind == "gain":
            typical = f"{values[code]:.2f}"
        else:
            typical = "lowest code" if position == 0 else f"{values[f'{grid.CODES[position - 1]}-{code}']:.3f}"
        lines.append(f"| {code} | {', '.join(segments_on(code))} | {units_on(code)} | {nominal_gain(code):g} | {typical} |")
    lines.append("")

    where = condition_words(grid.TYPICAL)
    if kind == "gain" and source == "point":
        named = names_text(f"`{commit}`" for commit in commits([point]))
        lines.append(f"The typical gain is the differential gain that the ac bench reads (`gain_db`) at {where} on "
                     f"the extracted netlist, in the CACE run of that condition alone at commit {named} "
                     f"(`{point.path.name}`).")
    elif kind == "gain":
        lines.append(f"The typical gain is the differential gain that the ac bench reads (`gain_db`) at {where} on "
                     f"the extracted netlist, in chunk tt of the grid (`{chunks['tt'].path.name}`).")
    else:
        lines.append(f"The results hold no gain of each code, so the last column gives the typical step to each "
                     f"code from the code below it (`step_db` of the ac bench) at {where} on the extracted netlist "
                     f"(`{chunks['tt'].path.name}`).")
    others = [code for code in every if code not in grid.CODES]
    lines += ["", "Other codes are legal and give gains between those of the listed codes. They are not simulated, "
                  "and no specification row applies to them.", "",
              "| code g2 g1 g0 | segments on | units on | nominal gain (dB) |", "|---|---|---|---|"]
    lines += [f"| {code} | {', '.join(segments_on(code))} | {units_on(code)} | {nominal_gain(code):g} |"
              for code in others]
    return lines + [""]


OPERATING = (("op", "vocm_v", "output common mode", "V", 4), ("ac", "rout_kohm", "output resistance of each side at 1 kHz", "kOhm", 3),
             ("op", "vbias_v", "voltage of `ibias` at the reference current", "V", 4), ("op", "idd_ua", "supply current", "uA", 4))


def operating_lines(point):
    """the typical operating point at the outputs and the bias pin, from the point run"""
    lines = ["### Typical operating point", ""]
    if point is None:
        return lines + ["The results hold no point run at the typical condition, so the operating point at the outputs "
                        "is not given.", ""]
    lines += ["| figure | value | unit |", "|---|---|---|"]
    for bench, figure, words, unit, digits in OPERATING:
        found = [row.value for row in point.records if (row.bench, row.figure) == (bench, figure)]
        if len(found) != len(grid.CODES) or any(value is None for value in found):
            raise SheetError(f"{point.path}: {bench}.{figure} has not one value for each of the codes {', '.join(grid.CODES)}")
        low, high = min(found), max(found)
        value = number_text(low, digits) if number_text(low, digits) == number_text(high, digits) \
            else f"{number_text(low, digits)} to {number_text(high, digits)}"
        lines.append(f"| {words} | {value} | {unit} |")
    named = names_text(f"`{commit}`" for commit in commits([point]))
    return lines + ["", f"The values cover the four codes at {condition_words(grid.TYPICAL)} on the extracted netlist, "
                        f"from the same run as the typical gain (commit {named}). The output common mode sits at "
                        "`vdd` less the drop across the load resistor, so it follows the supply.", ""]


def condition_lines(data, limits_path):
    low_vdd, high_vdd = span(limits_path, "vdd")
    low_temp, high_temp = span(limits_path, "temp")
    if (low_vdd, high_vdd) != (min(grid.VDD), max(grid.VDD)) or (low_temp, high_temp) != (min(grid.TEMP), max(grid.TEMP)):
        raise SheetError(f"{limits_path}: the corners span {low_vdd} to {high_vdd} V and {low_temp} to {high_temp} C, "
                         "which the grid does not")
    return [
        "## Operating conditions", "",
        "| condition | value |", "|---|---|",
        f"| supply, `vdd` to `vss` | {low_vdd:.1f} to {high_vdd:.1f} V |",
        f"| temperature | {low_temp:g} to {high_temp:g} C |",
        f"| MOS corners | {', '.join(grid.MOS)} |",
        f"| resistor and capacitor corners | {', '.join(grid.RES)} |",
        f"| input common mode | {data['vcm_in']:g} V, held within a few tens of millivolts: THD at hot corners "
        "falls steeply as it rises (at 1.70 V the code-000 THD at fast_hot_low read -60.86 dB on an earlier "
        "revision), a common mode 100 mV high misses the THD row at fast_hot_low, code 000, on the extracted "
        "netlist, and at 1.60 V the sources of the input pair fell below the headroom of M2 and MK at fast_hot_low "
        "on that revision |",
        f"| load | {data['cload_ff']:g} fF from each output to `vss` |",
        f"| bias reference | {data['ibias_ua']:g} uA into `ibias` |",
        "| logic levels | `vss` for 0, `vdd` for 1 |", "",
        f"The figures under Performance cover every combination of the corners, the supplies "
        f"{names_text(f'{vdd:.1f}' for vdd in grid.VDD)} V and the temperatures "
        f"{names_text(f'{temp:g}' for temp in grid.TEMP)} C, {len(grid.CONDITIONS)} conditions in all. The inputs sit "
        "at the common mode with the signal split equally between them, and the logic pins are driven to the rails, "
        "as in every bench.", ""]


def outside_text(row, config_path, pending_path):
    limit = row.limit
    corners = names_text(corner.name for corner in limit.corners) or "the typical corner"
    text = (f"The row `{limit.name}` ({limit.bench}.{limit.figure} in {limit.samples} samples of device mismatch at "
            f"{corners}) is judged outside the grid by `signoff run {config_path}`, because the grid runs its Monte "
            f"Carlo samples only on the {names_text(grid.MISMATCH_BENCHES)} {grid.benches_word(grid.MISMATCH_BENCHES)} at "
            f"{condition_words(grid.TYPICAL)}.")
    if row.result == "open in the sign-off":
        return text + f" It is open in the sign-off and is listed in `{pending_path}`."
    return text + " This datasheet gives no result of it."


def performance_lines(rows, chunks, data, spec_path, config_path="signoff/pga.toml", pending_path="signoff/pending"):
    outside = [row for row in rows if not row.grid]
    samples = next((row.limit.samples for row in rows if row.limit.samples and row.grid), 0)
    netlists = sorted({text for found in grid.notes(chunks.values(), "netlist").values() for text in found})
    except_text = f" except {names_text(f'`{row.limit.name}`' for row in outside)}" if outside else ""
    lines = ["## Performance", "",
             f"Each row of the specification (`{spec_path}`){except_text} is judged on the netlist extracted from "
             f"the layout, over the {len(grid.CONDITIONS)} conditions of the grid"
             + (f" or, for the Monte Carlo row, over {samples} samples of device mismatch at "
                f"{condition_words(grid.TYPICAL)}." if samples else ".")]
    if netlists:
        lines[-1] += f" The netlist was {'; '.join(netlists)}."
    lines[-1] += " " + run_text(chunks)
    lines += ["",
              f"Typical is the value at {condition_words(grid.TYPICAL)}, the worst code where a row covers "
              "several, and the mean of the samples for the Monte Carlo row. A condition is written as MOS corner, "
              "resistor and capacitor corner, supply and temperature, followed by the code or the step. An item "
              f"ending in `offset` is the THD with a differential DC input of {data['offset_3sigma_mv']:g} mV, the "
              "input pair's three-sigma offset.", "",
              "| row | parameter | kind | min | typ | max | limit | result | worst at |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        values = [number_text(value) for value in (row.low, row.typical, row.high)] if row.grid else ["", "", ""]
        lines.append("| " + " | ".join([
            f"`{row.limit.name}`", row.about, grid.kind_text(row.limit), *values, grid.limit_text(row.limit),
            row.result, row.worst]) + " |")
    lines.append("")

    binding = [row for row in rows if not row.limit.stretch and not row.limit.own and row.grid]
    missed = [f"`{row.limit.name}`" for row in binding if not row.met]
    stretch = [f"`{row.limit.name}`" for row in rows if row.limit.stretch and row.grid and not row.met]
    outside_binding = [f"`{row.limit.name}`" for row in outside if not row.limit.stretch and not row.limit.own]
    if missed:
        verdict = f"The binding rows {names_text(missed)} are not met."
    elif outside_binding:
        verdict = (f"Every binding row of the specification except {names_text(outside_binding)}, which the grid "
                   "does not run, is met over the grid.")
    else:
        verdict = "Every binding row of the specification is met over the grid."
    for row in outside:
        verdict += " " + outside_text(row, config_path, pending_path)
    if stretch:
        verdict += f" The stretch {'rows' if len(stretch) > 1 else 'row'} {names_text(stretch)} {'are' if len(stretch) > 1 else 'is'} missed."
    own = [row for row in rows if row.limit.own]
    for row in own:
        verdict += (f" `{row.limit.name}` is the project's own goal, not a row of the specification, and is "
                    f"{'met' if row.met else 'not met'}.")
    return lines + [verdict, ""]


def offsets(chunk, samples):
    """vod_mv of every code in every sample of the Monte Carlo chunk, by code and then seed"""
    if not chunk.present:
        raise SheetError(f"Monte Carlo results not found: {chunk.path}")
    found = {}
    for row in chunk.records:
        if (row.bench, row.figure) != ("op", "vod_mv"):
            continue
        if row.item not in grid.CODES or not 1 <= row.seed <= samples:
            raise SheetError(f"{row.place}: op.vod_mv of seed {row.seed}, code {row.item}, is not one of the "
                             f"{samples} samples and the codes {', '.join(grid.CODES)}")
        if row.value is None:
            raise SheetError(f"{row.place}: op.vod_mv of seed {row.seed}, code {row.item}, has no value ({row.status})")
        found[(row.item, row.seed)] = row.value
    absent = [(code, seed) for code in grid.CODES for seed in range(1, samples + 1) if (code, seed) not in found]
    if absent:
        code, seed = absent[0]
        raise SheetError(f"{chunk.path}: no op.vod_mv at {len(absent)} of {samples * len(grid.CODES)} samples and "
                         f"codes, the first at seed {seed}, code {code}")
    return {code: [found[(code, seed)] for seed in range(1, samples + 1)] for code in grid.CODES}


def offset_lines(chunk, samples):
    if samples < 2:
        raise SheetError(f"an offset sigma needs two samples or more, not {samples}")
    values = offsets(chunk, samples)
    named = names_text(f"`{commit}`" for commit in commits([chunk]))
    lines = ["### Output offset", "",
             "The differential output offset is v(outp) - v(outn) with both inputs at the common mode and no signal. "
             f"The op bench reads it (`vod_mv`) at each code in the {samples} Monte Carlo samples of device mismatch at "
             f"{condition_words(grid.TYPICAL)} on the extracted netlist, in chunk {chunk.name} at commit {named} "
             f"(`{chunk.path.name}`). Sigma is the standard deviation over the samples. No row of the specification "
             "limits the offset.", "",
             "| code g2 g1 g0 | mean (mV) | sigma (mV) |", "|---|---|---|"]
    for code in grid.CODES:
        lines.append(f"| {code} | {statistics.fmean(values[code]):.3f} | {statistics.stdev(values[code]):.3f} |")
    return lines + [""]


def powerdown_lines(rows):
    def row_of(bench, figure):
        found = [row for row in rows if (row.limit.bench, row.limit.figure) == (bench, figure)]
        if not found:
            raise SheetError(f"no row of {bench}.{figure} for the power-down section")
        return found[0]

    current, wake = row_of("op", "ipd_na"), row_of("wake", "settle_ns")
    return [
        "## Power-down", "",
        "While `pd` is asserted every bias of the block is off and its internal nodes are tied to a rail. The bias "
        "lines and the follower, gate, source and cascode nodes of each half are pulled to `vdd` or `vss`, every "
        "switch of the bank is on, and the outputs are pulled to `vdd` through the load resistors. The code pins "
        "are ignored. The reference current into `ibias` must be switched off with the block, as it is in the "
        "benches.", "",
        f"The current from `vdd` with `pd` asserted and the reference off is {number_text(current.typical)} "
        f"{current.limit.unit} typical and at most {number_text(current.high)} {current.limit.unit} over the grid "
        f"({current.worst}). After `pd` falls, with the reference switched on at the same time, the output settles "
        f"(as the `{wake.limit.name}` row defines it) in {number_text(wake.typical)} {wake.limit.unit} typical and "
        f"at most {number_text(wake.high)} {wake.limit.unit} over the grid ({wake.worst}).", ""]


def layout_lines(macro, pins):
    names = [name for name, _ in pins]
    missing = [name for name in names if name not in macro.pins]
    extra = [name for name in macro.pins if name not in names]
    if missing or extra:
        raise SheetError("the LEF's pins differ from the symbol's: "
                         + "; ".join(filter(None, [missing and f"not in the LEF: {', '.join(missing)}",
                                                   extra and f"not in the symbol: {', '.join(extra)}"])))
    layers = []
    for name in names:
        for shape in macro.pins[name]:
            if shape.layer not in layers:
                layers.append(shape.layer)
    area = macro.width * macro.height
    lines = ["## Layout", "",
             f"The outline of `views/pga.lef` is {length_text(macro.width)} um wide and {length_text(macro.height)} "
             f"um high, {number_text(area, 5)} um2. The pins are shapes on {names_text(layers)}. The position is the "
             "centre of the shape, measured from the lower-left corner of the outline along x on the bottom and top "
             "edges and along y on the left and right edges, and the width is its extent along the edge.", "",
             "| pin | layer | edge | position (um) | width (um) |", "|---|---|---|---|---|"]
    for name in names:
        for shape in macro.pins[name]:
            place = placement(shape, macro)
            edge = place.edge if place.inset < 5e-4 else f"{place.edge}, {length_text(place.inset)} um inside"
            lines.append(f"| `{name}` | {shape.layer} | {edge} | {length_text(place.position)} | "
                         f"{length_text(place.width)} |")
    return lines + [""]


def view_lines(pins, macro):
    order = " ".join(name for name, _ in pins)
    lef = ("It gives the outline and the pin shapes listed under Layout"
           + (f", and obstructions on {names_text(macro.obstructions)}." if macro and macro.obstructions else "."))
    return [
        "## Views", "",
        "### Symbol", "",
        f"`blocks/pga/pga.sym` is the xschem symbol of the subcircuit `pga`, with the pins in the order {order}. "
        "A schematic that places it is netlisted with the kit's xschemrc. The transistor netlist of the block is the "
        "subcircuit that `make netlist` writes from `blocks/pga/pga.sch` into `build/pga/pga.spice`.", "",
        "### LEF", "",
        f"`views/pga.lef` is written by `make lef` from the GDS. {lef}", "",
        "### Behavioural model", "",
        "The Verilog-A model `views/pga.va` (module `pga_va`) is generated by `views/pga_model.py` from the tt "
        "condition of the extracted CACE results. `make model` compiles it with OpenVAF into "
        "`build/model/pga.osdi`, which ngspice loads with `osdi build/model/pga.osdi` in `.spiceinit` (or "
        "`pre_osdi` in a control block). `views/pga_model.spice` holds a subcircuit `pga` with the symbol's port "
        f"order ({order}), so a testbench instantiates it exactly as it does the transistor netlist.", "",
        "Per gain code, the model gives the differential gain with the block's sense (v(outp) - v(outn) falls when "
        "v(inp) - v(inn) rises), the dominant output pole into the external load "
        "(the output resistance of each side with an inner capacitance), the output common mode and the supply "
        "current. It also models `pd` with its wake time, the input-referred noise of code 000, which it keeps at "
        "every code, and a tanh whose third-order term reproduces the THD at 10 MHz, all at tt, 3.3 V and 27 C. "
        "Codes between the listed ones are interpolated in the logarithm of the units on. The model follows neither "
        "process corners nor temperature, and it has no input offset, so the second harmonic of the offset is "
        "missing from it. `tests/test_model.py` holds it to the extracted netlist at tt through the same benches: "
        "the sign of the gain at 1 kHz with 150 fF on each output, the gain within 0.1 dB and the -3 dB frequency "
        "within 10 % at each code, with 150 fF and with 300 fF on each output, and the supply current, output common "
        "mode, noise, wake time and THD without the offset.", ""]


def render(results=RESULTS, limits_path=LIMITS, config=CONFIG, sizing_path=SIZING, symbol=SYMBOL, lef=LEF,
           pending=PENDING):
    limits = grid.limits(limits_path, config)
    spec = spec_rows(limits_path, config)
    data = sizing(sizing_path)
    pins = symbol_pins(symbol)
    macro = read_lef(lef)
    chunks = read_grid(results)
    point = read_point(results)
    kind, values, source = typical_codes(chunks, point)
    rows = performance(chunks, limits, spec, macro, pending)

    nominal = [nominal_gain(code) for code in grid.CODES]
    sources = ["the extracted CACE results in `blocks/pga/cace/results/`", "`signoff/pga.limits.toml`",
               "`signoff/pga.toml`", "`signoff/pending`", "`blocks/pga/sizing.json`", "`blocks/pga/pga.sym`",
               "`views/pga.lef`"]
    lines = [
        "# PGA datasheet", "",
        f"The PGA is a 3-bit IF programmable gain amplifier in the 3.3 V devices of IHP SG13G2, with gains from "
        f"{nominal[0]:g} to {nominal[-1]:g} dB in {STEP_DB:g} dB steps and a power-down pin, for receivers that "
        "duty-cycle their IF strip.", "",
        f"`scripts/pga_datasheet.py` writes this datasheet from {names_text(sources)}, and `make docs` writes it "
        "again, so a change is made in those files and never in this one.", ""]
    lines += function_lines()
    lines += pin_lines(pins)
    lines += code_lines(kind, values, source, chunks, point)
    lines += operating_lines(point)
    lines += condition_lines(data, limits_path)
    lines += performance_lines(rows, chunks, data, "signoff/pga.limits.toml", grid.path_text(config),
                               grid.path_text(pending))
    samples = next((row.limit.samples for row in rows if row.limit.samples and row.grid), 0)
    lines += offset_lines(chunks[grid.MISMATCH], samples)
    lines += powerdown_lines(rows)
    lines += layout_lines(macro, pins)
    lines += view_lines(pins, macro)
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="the PGA's datasheet for its users")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--config", default=str(CONFIG), help="configuration whose own rows are added")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--symbol", default=str(SYMBOL))
    parser.add_argument("--lef", default=str(LEF))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--out", default=str(DOCUMENT))
    arguments = parser.parse_args()
    try:
        text = render(arguments.results, arguments.limits, arguments.config, arguments.sizing, arguments.symbol,
                      arguments.lef, arguments.pending)
    except grid.GridError as error:
        print(f"pga_datasheet: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
