import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "pga"))

from ganlay import measure, netlist  # noqa: E402

import stability  # noqa: E402
import thd  # noqa: E402

DECK = ROOT / "benches" / "pga" / "thd.sp"
CONTROL = ROOT / "benches" / "pga" / "control" / "thd.inc"
CELL = "pga"
CODES = thd.CODES
GROUPS = ("m1", "mf", "m2", "mk", "mc", "m3", "ml", "rl", "sources", "bank", "comp", "other")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR = "rhigh"
BIAS = ("ibias", "pb", "vc", "vk")
OUTER = ("vdd", "vss", "outp", "outn")
CASES = "foreach index 1 2"
NOMINAL = "nominal"
MISMATCH = re.compile(r"\bmm_ok\s*=\s*\S+", re.I)


class Device(NamedTuple):
    line: int
    name: str
    model: str
    nets: tuple


def base(net):
    """A net, or the net that a piece of it belongs to in an extraction with wire resistance (NET__1)."""
    return net.lower().split("__")[0]


def devices(lines, cell=CELL):
    """Every MOS and rhigh instance of the cell, with its nets in the order of the kit's subcircuit."""
    found = []
    for number, words in netlist.cell_lines(lines, cell):
        if words[0][0].lower() != "x":
            continue
        plain = [word for word in words if "=" not in word]
        model = plain[-1].lower()
        if model not in MOS + (RESISTOR,):
            raise measure.MeasureError(f"{words[0]} of {cell} is a {plain[-1]}, which is neither MOS nor rhigh")
        wanted = 4 if model in MOS else 3
        if len(plain) != wanted + 2:
            raise measure.MeasureError(f"{words[0]} of {cell} has {len(plain) - 2} nets, not {wanted}")
        found.append(Device(number, words[0], model, tuple(base(net) for net in plain[1:-1])))
    if not found:
        raise measure.MeasureError(f"no MOS or rhigh instance in cell {cell}")
    return found


def units(found):
    """Nets of the bank's resistor units: the ends of every rhigh with neither end on a rail or an output."""
    nets = set()
    for device in found:
        if device.model == RESISTOR and not set(device.nets[:2]) & set(OUTER):
            nets.update(device.nets[:2])
    return nets


def claims(device, unit_nets):
    """Every group whose rule the device meets."""
    if device.model == RESISTOR:
        ends = set(device.nets[:2])
        found = []
        if ends in ({"vdd", "outp"}, {"vdd", "outn"}):
            found.append("rl")
        if ends <= unit_nets:
            found.append("bank")
        return found

    drain, gate, source = device.nets[:3]
    ends = {drain, source}

    def between(half, first, second):
        return gate == half and ends == {first, second}

    def touches(*nets):
        return bool(ends & set(nets))

    rules = {
        "m1": gate in ("inp", "inn"),
        "mf": between("xp", "vdd", "gp") or between("xn", "vdd", "gn"),
        "m2": (gate == "gp" and touches("ep")) or (gate == "gn" and touches("en")),
        "mk": gate == "vk" and touches("sp", "sn"),
        "mc": gate == "vc" and touches("xp", "xn"),
        "m3": (gate == "gp" and touches("op")) or (gate == "gn" and touches("on")),
        "ml": gate == "vk" and touches("outp", "outn"),
        "sources": (gate == "pb" and touches("xp", "xn")) or (gate == "ibias" and touches("gp", "gn"))
        or (gate in BIAS and touches(*BIAS)),
        "bank": touches(*unit_nets),
        "comp": gate in ("xp", "xn") and drain == source,
    }
    return [name for name, met in rules.items() if met]


def classify(lines, cell=CELL):
    """Devices of each group, in GROUPS order; a device that no rule claims is in other."""
    found = devices(lines, cell)
    unit_nets = units(found)
    groups = {name: [] for name in GROUPS}
    for device in found:
        claimed = claims(device, unit_nets)
        if len(claimed) > 1:
            raise measure.MeasureError(f"{device.name} ({' '.join(device.nets)}) is claimed by {' and '.join(claimed)}")
        groups[claimed[0] if claimed else "other"].append(device)
    if empty := [name for name, members in groups.items() if not members]:
        raise measure.MeasureError(f"no device of cell {cell} falls in group {', '.join(empty)}")
    return groups


def without_mismatch(lines, groups, name):
    """The netlist lines with mm_ok=0 on every device outside the group name."""
    changed = list(lines)
    for other, members in groups.items():
        if other == name:
            continue
        for device in members:
            line = changed[device.line]
            changed[device.line] = MISMATCH.sub("mm_ok=0", line) if MISMATCH.search(line) else line + " mm_ok=0"
    return "\n".join(changed) + "\n"


def control():
    """The thd control text with the centred cases alone."""
    text = CONTROL.read_text()
    if text.count(CASES) != 1:
        raise measure.MeasureError(f"{CONTROL.name} holds {text.count(CASES)} lines '{CASES}', not 1")
    return text.replace(CASES, "foreach index 1")


def deck(header, included):
    """The thd bench with the corner's header and the netlist copy, its $ROOT includes inlined and the offset cases left out."""
    title, body = DECK.read_text().split("\n", 1)
    parts = []
    for line in body.split("\n"):
        match = stability.INCLUDE.match(line)
        if not match:
            parts.append(line)
            continue
        path = ROOT / match.group(1)
        if not path.is_file():
            raise measure.MeasureError(f"{DECK.name} includes {path}, which is not a file")
        parts.append((control() if path.resolve() == CONTROL.resolve() else path.read_text()).rstrip("\n"))
    return "\n".join([title, header.rstrip(), f".include {included}", *parts])


def simulate(folder, header, text):
    """Runs the centred thd cases on the netlist text in folder; the complex differential HD2 of every code."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in (".spiceinit",):
        if (folder.parent / name).is_file():
            shutil.copyfile(folder.parent / name, folder / name)
    (folder / "cells.spice").write_text(text)
    (folder / "run.sp").write_text(deck(header, "cells.spice"))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = measure.run_log(folder)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    if failure := stability.FAILURE.search(log):
        raise measure.MeasureError(f"ngspice: {failure.group(0).strip()}")
    return [measure.relative_harmonic(outp - outn, periods, 2) for _, _, outp, outn, periods in thd.halves(folder, ("plain",))]


def main():
    try:
        folder = measure.run_folder()
        paths = {name: os.environ.get(f"SIGNOFF_{name}", "") for name in ("HEADER", "NETLIST")}
        for name, path in paths.items():
            if not path or not Path(path).is_file():
                raise measure.MeasureError(f"SIGNOFF_{name} is not a file: {path!r}")
        header = Path(paths["HEADER"]).read_text()
        lines = netlist.logical_lines(Path(paths["NETLIST"]).read_text())
        groups = classify(lines)
        for name, members in groups.items():
            print(f"group {name} devices {len(members)}", flush=True)
        # the block without any mismatch has a second harmonic of its own (the layout is not exactly symmetric)
        found = {NOMINAL: simulate(folder / NOMINAL, header, without_mismatch(lines, groups, None))}
        found.update((name, simulate(folder / name, header, without_mismatch(lines, groups, name))) for name in groups)
        if zero := [name for name, values in found.items() if not all(abs(value) > 0 for value in values)]:
            raise measure.MeasureError(f"group {', '.join(zero)} gives no second harmonic at some code")
    except measure.MeasureError as error:
        sys.exit(f"thd_groups: {error}")
    for name, values in found.items():
        for code, value in zip(CODES, values):
            print(f"hd2 {name} code {code} re {value.real:.6e} im {value.imag:.6e}")
            print(f"hd2_{name}_db = {20 * math.log10(abs(value)):.3f}")


if __name__ == "__main__":
    main()
