"""Input-referred noise of the PGA at 10 MHz, code 000, by group of devices, from the noise bench on a netlist."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "pga"))

from ganlay import measure, netlist, tech  # noqa: E402
from ganlay.errors import KitError  # noqa: E402
import sizing  # noqa: E402

BENCH = ROOT / "benches" / "pga" / "noise.sp"
CORNER_FILES = (ROOT / "signoff" / "pga.limits.toml", ROOT / "signoff" / "pga.toml")
CELL = "pga"
INSTANCE = "xdut"
FREQUENCY = 10e6
TOLERANCE = 0.02
PLOT = "Noise Spectral Density Curves"
RAW = "noise.raw"

KINDS = ("channel", "flicker", "gate", "resistive", "other")
GROUPS = ("bank", "RL", "M1", "M2", "M3", "MI1", "MK/MC/ML", "MF/MIF", "others")
HALVES = ({"in": "inp", "x": "xp", "d": "dp", "s": "sp", "e": "ep", "g": "gp", "o": "op", "out": "outn"},
          {"in": "inn", "x": "xn", "d": "dn", "s": "sn", "e": "en", "g": "gn", "o": "on", "out": "outp"})
SWITCH_GATES = ("vdd", "k0", "k1", "k2")
NMOS, PMOS, RHIGH = "sg13_hv_nmos", "sg13_hv_pmos", "rhigh"

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b.*$|^.*timestep too small.*$", re.I | re.M)
FIGURE = re.compile(r"^vn_nv = (\S+)\s*$", re.M)
ANALYSIS = re.compile(r"^(noise\s.*\s(?:lin|dec|oct)\s+\S+\s+\S+\s+\S+)[ \t]*$", re.M)


class NoiseError(RuntimeError):
    """A netlist, run or record that cannot give the contributor table."""


@dataclass(frozen=True)
class Table:
    corner: str
    groups: dict  # group: {kind: input-referred noise power density, V2/Hz}
    total: float  # input-referred density from the devices, V/rtHz
    bench: float  # the bench's own vn_nv, V/rtHz

    def power(self, group):
        return sum(self.groups[group].values())

    def density(self, group):
        return math.sqrt(self.power(group))

    def share(self, group):
        return self.power(group) / self.total ** 2


# device groups from the netlist's connections
def net(word):
    """A net with the piece suffix of a wire-resistance extraction (NET__1) dropped, in lower case."""
    return re.sub(r"__\w+$", "", word.lower())


def devices(text, cell=CELL):
    """name: (model, nets) of every device line of cell, names and models in lower case."""
    found = {}
    for _, words in netlist.cell_lines(netlist.logical_lines(text), cell):
        if words[0].startswith(("*", "$", ".")):
            continue
        name = words[0].lower()
        if name in found:
            raise NoiseError(f"device {words[0]} is named twice in {cell}")
        if name[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NoiseError(f"instance without nets or model: {' '.join(words)}")
            found[name] = (plain[-1].lower(), [net(word) for word in plain[:-1]])
        else:
            found[name] = (name[0], [net(word) for word in words[1:3]])
    if not found:
        raise NoiseError(f"no device of cell {cell} in the netlist")
    return found


def mos_group(model, nets):
    drain, gate, source = nets[:3]
    ends = {drain, source}
    for half in HALVES:
        if model == PMOS:
            if gate == "pb" and ends == {half["x"], "vdd"}:
                return "MI1"
            continue
        if gate == half["in"] and ends == {half["d"], half["s"]}:
            return "M1"
        if gate == half["g"] and ends == {half["e"], "vss"}:
            return "M2"
        if gate == half["g"] and ends == {half["o"], "vss"}:
            return "M3"
        if (gate, ends) in (("vc", {half["x"], half["d"]}), ("vk", {half["s"], half["e"]}), ("vk", {half["out"], half["o"]})):
            return "MK/MC/ML"
        if (gate, ends) in ((half["x"], {"vdd", half["g"]}), ("ibias", {half["g"], "vss"})):
            return "MF/MIF"
    if model == NMOS and gate in SWITCH_GATES and ends & {"sp", "sn"} and len(ends) == 2:
        return "bank"
    return "others"


def grouping(found):
    """name: group of every device, with the bank's rhigh units found as those between two switch nets."""
    groups, unit_nets = {}, set()
    for name, (model, nets) in found.items():
        if model in (NMOS, PMOS):
            if len(nets) != 4:
                raise NoiseError(f"MOS {name} has {len(nets)} nets, not 4")
            groups[name] = mos_group(model, nets)
            if groups[name] == "bank":
                unit_nets |= {nets[0], nets[2]} - {"sp", "sn"}
    for name, (model, nets) in found.items():
        if model == RHIGH:
            if len(nets) != 3:
                raise NoiseError(f"rhigh {name} has {len(nets)} nets, not 3")
            ends = set(nets[:2])
            if any(ends == {"vdd", half["out"]} for half in HALVES):
                groups[name] = "RL"
            elif len(ends) == 2 and ends <= unit_nets:
                groups[name] = "bank"
            else:
                groups[name] = "others"
        elif name not in groups:
            groups[name] = "others"
    empty = [group for group in GROUPS[:-1] if group not in groups.values()]
    if empty:
        raise NoiseError(f"no device of {', '.join(empty)} in the netlist; it does not follow the PGA's connections")
    return groups


# ngspice's ascii raw file
def read_raw(path):
    """(name, value) of every vector of a one-point real ascii raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"raw file not found: {path}")
    lines = path.read_text(errors="replace").split("\n")
    fields = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Plotname") != PLOT or fields.get("Flags") != "real":
        raise NoiseError(f"{path} is not a real ascii raw file of the plot '{PLOT}'")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise NoiseError(f"{path} lacks its variable count, point count, variables or values") from None
    if points != 1:
        raise NoiseError(f"{path} holds {points} points, not 1")
    names = []
    for number, line in enumerate(lines[start:start + count]):
        words = line.split("\t")
        if len(words) != 4 or words[1] != str(number):
            raise NoiseError(f"{path}: variable line {number} is garbled: {line!r}")
        names.append(words[2])
    rows = [line.strip() for line in lines[values:] if line.strip()]
    if len(rows) != count or values - 1 != start + count:
        raise NoiseError(f"{path} holds {len(rows)} values for {count} variables")
    numbers = []
    for number, row in enumerate(rows):
        words = row.split()
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise NoiseError(f"{path}: value {number} is not a number: {row!r}") from None
        if not math.isfinite(numbers[-1]):
            raise NoiseError(f"{path}: value {number} ({names[number]}) is not finite")
    return list(zip(names, numbers))


def kind(source):
    """The kind of a device's noise source, from the suffix that ngspice gives its vector."""
    source = source.lower()
    if any(word in source for word in ("flicker", "1/f", "1overf")):
        return "flicker"
    if source in ("idid", "ididedge"):
        return "channel"
    if source in ("igig", "igs", "igd"):
        return "gate"
    if "thermal" in source or source in ("rgate", "rdrain", "rsource", "rbulk", "rwell", "rjund", "rjuns"):
        return "resistive"
    return "other"


def device_noise(vectors):
    """The frequency, the gain from the source to the output, and the output power density of every device under
    the instance, split by kind of source.

    ngspice gives each device one vector of its whole density and one for each of its sources, named after it
    with a suffix (PSP's two flicker sources share one name). The whole vector is the one that is summed, and its
    sources must add up to it.
    """
    values = {}
    for name, value in vectors:
        values.setdefault(name, []).append(value)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if len(values.get(name, [])) != 1:
            raise NoiseError(f"the record holds {len(values.get(name, []))} vectors {name}, not 1")
    frequency, inoise, onoise = (values[name][0] for name in ("frequency", "inoise_spectrum", "onoise_spectrum"))
    if not inoise > 0 or not onoise > 0:
        raise NoiseError(f"the input or output density is not positive: {inoise}, {onoise}")

    buckets = {}
    for name in values:
        if name.startswith("onoise_") and name != "onoise_spectrum":
            buckets.setdefault(name.rsplit(".", 1)[0], []).append(name)
    found = {}
    for names in buckets.values():
        for name in names:
            if any(name.startswith(other + "_") for other in names if other != name):
                continue
            if len(values[name]) != 1:
                raise NoiseError(f"the record names the device vector {name} {len(values[name])} times")
            path = name.removeprefix("onoise_").split(".")
            if len(path) < 3 or path[1] != INSTANCE:
                raise NoiseError(f"a noise source outside {INSTANCE}: {name}")
            whole = values[name][0] ** 2
            kinds = dict.fromkeys(KINDS, 0.0)
            for other in names:
                if other.startswith(name + "_"):
                    kinds[kind(other.removeprefix(name + "_"))] += sum(value ** 2 for value in values[other])
            if not any(kinds.values()):
                kinds["other"] = whole
            elif abs(sum(kinds.values()) - whole) > 1e-6 * whole:
                raise NoiseError(f"{name} differs from the sum of its sources")
            device = found.setdefault(path[2], dict.fromkeys(KINDS, 0.0))
            for key, power in kinds.items():
                device[key] += power
    if not found:
        raise NoiseError("the record holds no device noise")
    return frequency, onoise / inoise, found


# the run's files
def bench_figure(log, source="the log"):
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise NoiseError(f"{source} prints vn_nv {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"{source}: vn_nv is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or not value > 0:
        raise NoiseError(f"{source}: vn_nv is not a positive number: {value}")
    return value * 1e-9


def checked_log(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice log not found: {path}")
    log = path.read_text(errors="replace")
    if notes := measure.fallbacks(log):
        raise NoiseError(f"{path}: ngspice fell back from plain Newton iteration: {notes[0]}")
    if failure := FAILURE.search(log):
        raise NoiseError(f"{path}: ngspice: {failure.group(0).strip()}")
    return log


def check_total(total, bench, tolerance=TOLERANCE):
    if abs(total / bench - 1) > tolerance:
        raise NoiseError(f"the devices sum to {total * 1e9:.3f} nV/rtHz, the bench reads {bench * 1e9:.3f} nV/rtHz, "
                         f"more than {tolerance:.0%} apart")


def read_run(folder, corner=None, reference=None):
    """The contributor table of a run folder that holds cells.spice, run.log and noise.raw.

    reference is the log of another run of the same bench, such as signoff's, whose vn_nv the total must meet too.
    """
    folder = Path(folder)
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise NoiseError(f"netlist not found: {cells}")
    groups = grouping(devices(cells.read_text()))
    bench = bench_figure(checked_log(folder / "run.log"), str(folder / "run.log"))
    frequency, gain, found = device_noise(read_raw(folder / RAW))
    if abs(frequency / FREQUENCY - 1) > 1e-6:
        raise NoiseError(f"the record is at {frequency:g} Hz, not {FREQUENCY:g} Hz")

    powers = {group: dict.fromkeys(KINDS, 0.0) for group in GROUPS}
    for name, kinds in found.items():
        if name not in groups:
            raise NoiseError(f"the record names a device {name} that {cells} lacks")
        for key, power in kinds.items():
            powers[groups[name]][key] += power / gain ** 2
    table = Table(corner or folder.name, powers, math.sqrt(sum(sum(kinds.values()) for kinds in powers.values())), bench)
    check_total(table.total, bench)
    if reference is not None:
        check_total(table.total, bench_figure(checked_log(reference), str(reference)))
    return table


# picking
def largest(table):
    """The group of the largest noise, the first in GROUPS on a tie."""
    return max(GROUPS, key=table.power)


def worst(tables):
    """The table of the highest total, the first on a tie."""
    if not tables:
        raise NoiseError("no table to pick the worst of")
    return max(tables, key=lambda table: table.total)


# the hand budget of blocks/pga/sizing.py
def hand_budget(corner):
    """group: input-referred power density of the hand budget at the corner, from the committed sizing."""
    try:
        terms = sizing.committed_noise_terms(corner)
    except (sizing.SizingError, KitError) as error:
        raise NoiseError(f"hand budget at {corner}: {error}") from None
    unknown = sorted(set(terms) - set(GROUPS))
    if unknown:
        raise NoiseError(f"the hand budget holds terms of no group: {', '.join(unknown)}")
    return dict.fromkeys(GROUPS, 0.0) | terms


def comparison(table, budget):
    """(group, simulated nV/rtHz, hand nV/rtHz, hand over simulated, verdict) for every group."""
    rows = []
    for group in GROUPS:
        simulated, hand = table.density(group) * 1e9, math.sqrt(budget[group]) * 1e9
        if hand == 0:
            rows.append((group, simulated, hand, None, "not in the budget"))
        else:
            rows.append((group, simulated, hand, hand / simulated, "low" if hand < simulated else "high"))
    total = math.sqrt(sum(budget.values())) * 1e9
    rows.append(("total", table.total * 1e9, total, total / (table.total * 1e9), "low" if total < table.total * 1e9 else "high"))
    return rows


# running the bench
def corner_entry(name, files=CORNER_FILES):
    """The corner name of signoff/pga.limits.toml or signoff/pga.toml."""
    for path in map(Path, files):
        if not path.is_file():
            raise NoiseError(f"corner file not found: {path}")
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            if corner.get("name") == name:
                missing = {"process", "vdd", "temp", "res", "cap"} - set(corner)
                if missing:
                    raise NoiseError(f"corner {name} in {path} lacks {', '.join(sorted(missing))}")
                return corner
    raise NoiseError(f"no corner {name} in {', '.join(str(path) for path in files)}")


def header(corner):
    """The kit's model sections, temperature and supply of a corner, as signoff writes them ahead of a deck."""
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    if process not in ("tt", "ss", "ff"):
        raise NoiseError(f"the kit's diode library has no section for process {process}")
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{corner['res']}"),
                ("CAP", f"cap_{corner['cap']}"), ("HBT", "hbt_typ"), ("DIO", f"dio_{process}")]
    return [f".lib {models}/corner{name}.lib {section}" for name, section in sections] + [
        f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]


def deck(corner):
    """The noise bench at the corner on cells.spice, with its includes inlined and the record written as noise.raw."""
    title, body = BENCH.read_text().split("\n", 1)
    parts = []
    for line in body.split("\n"):
        match = INCLUDE.match(line)
        if not match:
            parts.append(line)
            continue
        path = ROOT / match.group(1)
        if not path.is_file():
            raise NoiseError(f"{BENCH.name} includes {path}, which is not a file")
        parts.append(path.read_text().rstrip("\n"))
    text = "\n".join(parts)
    if text.count(".endc") != 1:
        raise NoiseError(f"{BENCH.name} does not hold one control block")
    # ngspice keeps each device's vector only with a points-per-summary count
    text, count = ANALYSIS.subn(r"\1 1", text)
    if count != 1:
        raise NoiseError(f"{BENCH.name} holds {count} noise analyses without a summary count, not 1")
    text = text.replace(".endc", f"set filetype=ascii\nwrite {RAW}\n.endc")
    return "\n".join([title, *header(corner_entry(corner)), ".include cells.spice", text])


def run(netlist_path, corner, folder):
    """Runs the bench at the corner on a copy of the netlist in folder, with one thread."""
    netlist_path, folder = Path(netlist_path), Path(folder)
    if not netlist_path.is_file():
        raise NoiseError(f"netlist not found: {netlist_path}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.log", RAW):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(netlist_path, folder / "cells.spice")
    # the kit's start-up file leaves ngspice on every core
    (folder / ".spiceinit").write_text((tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck(corner))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600,
                                env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return folder


# printing
def contributor_lines(table):
    lines = [f"| group | {table.corner} (nV/rtHz) | share of the power |", "|---|---|---|"]
    for group in GROUPS:
        lines.append(f"| {group} | {table.density(group) * 1e9:.2f} | {table.share(group):.1%} |")
    lines.append(f"| total | {table.total * 1e9:.2f} | 100.0% |")
    lines.append(f"| bench vn_nv | {table.bench * 1e9:.2f} | |")
    return lines


def kind_lines(table):
    lines = [f"| group | {' | '.join(KINDS)} |", "|---|" + "---|" * len(KINDS)]
    for group in GROUPS:
        power = table.power(group)
        shares = [f"{table.groups[group][key] / power:.1%}" if power else "" for key in KINDS]
        lines.append(f"| {group} | {' | '.join(shares)} |")
    return lines


def comparison_lines(table, rows):
    lines = [f"| group | simulated, {table.corner} (nV/rtHz) | hand (nV/rtHz) | hand / simulated | hand budget |", "|---|---|---|---|---|"]
    for group, simulated, hand, ratio, verdict in rows:
        lines.append(f"| {group} | {simulated:.2f} | {hand:.2f} | {'' if ratio is None else f'{ratio:.2f}'} | {verdict} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="run the bench on this netlist; without it, read the run folders")
    parser.add_argument("--corner", action="append", default=[], help="a corner of signoff/pga.limits.toml or signoff/pga.toml, repeatable")
    parser.add_argument("--out", type=Path, required=True, help="folder of the runs, one folder for each corner")
    parser.add_argument("--reference", type=Path,
                        help="folder of signoff's noise runs (its spec/noise), whose CORNER/run.log each total must meet too")
    parser.add_argument("--no-hand", action="store_true", help="leave out the comparison with the hand budget")
    arguments = parser.parse_args(argv)
    if not arguments.corner:
        parser.error("name at least one --corner")

    try:
        tables = []
        for corner in arguments.corner:
            folder = arguments.out / corner
            if arguments.netlist:
                run(arguments.netlist, corner, folder)
            reference = arguments.reference / corner / "run.log" if arguments.reference else None
            tables.append(read_run(folder, corner, reference))
        for table in tables:
            print("\n".join(contributor_lines(table)))
            print(f"largest: {largest(table)}\n")
            print("\n".join(kind_lines(table)))
            print()
            if not arguments.no_hand:
                print("\n".join(comparison_lines(table, comparison(table, hand_budget(table.corner)))))
                print()
        if len(tables) > 1:
            found = worst(tables)
            print(f"worst corner: {found.corner}, {found.total * 1e9:.2f} nV/rtHz")
    except NoiseError as error:
        sys.exit(f"pga_noise: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
