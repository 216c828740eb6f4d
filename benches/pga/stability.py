import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ganlay import measure, netlist  # noqa: E402

DECK = ROOT / "benches" / "pga" / "stability.sp"
CONTROL = ROOT / "benches" / "pga" / "control" / "stability.inc"
CELL = "pga"
BREAK = "xp_break"
CODES = ("000", "001", "011", "111")
RECORD = re.compile(r"^loop record (\S+)\s*$", re.M)
FAILURE = re.compile(r"^\s*(error|fatal)\b.*$|^.*timestep too small.*$", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)
COLUMNS = ["frequency", "return_re", "return_im", "forward_re", "forward_im", "probe_re", "probe_im"]


def piece_of(word, net):
    """True for a net or one of its pieces in an extraction with wire resistance (NET__1)."""
    word = word.lower()
    return word == net or word.startswith(net + "__")


def is_follower(words):
    """A MOS of the p half whose gate is xp and whose drain and source are vdd and gp, either way round."""
    if len(words) < 6 or words[0][0].lower() not in "xm" or not words[5].lower().endswith("mos"):
        return False
    drain, gate, source = words[1:4]
    if not piece_of(gate, "xp"):
        return False
    return (piece_of(drain, "vdd") and piece_of(source, "gp")) or (piece_of(drain, "gp") and piece_of(source, "vdd"))


def break_loop(text):
    """The netlist with the gate of every finger of the p-half follower of cell pga moved to the net xp_break, the devices' names and the first one's former gate net."""
    lines = netlist.logical_lines(text)
    if any(BREAK in line.split() for line in lines):
        raise measure.MeasureError(f"the netlist already holds a net {BREAK}")
    found = [number for number, words in netlist.cell_lines(lines, CELL) if is_follower(words)]
    if not found:
        raise measure.MeasureError(f"0 devices of {CELL} have drain vdd, gate xp and source gp")

    # an extraction gives one device for each finger; with wire resistance the probe joins the first one's piece
    names, gate = [], lines[found[0]].split()[2]
    for number in found:
        words = lines[number].split()
        names.append(words[0])
        lines[number] = " ".join(words[:2] + [BREAK] + words[3:])
    return "\n".join(lines) + "\n", ", ".join(names), gate


def probe_gate(text, gate):
    """The text with the net xdut.xp renamed to xdut.GATE outside its .nodeset lines."""
    # with wire resistance the gate hangs on its own piece of xp, and the probe must join that piece
    lines = [line if line.lower().startswith(".nodeset") else re.sub(r"\bxdut\.xp\b", f"xdut.{gate}", line) for line in text.split("\n")]
    return "\n".join(lines)


def control(gate="xp"):
    """The probe and control text of control/stability.inc for the follower gate on net GATE of xdut."""
    return probe_gate(CONTROL.read_text(), gate)


def deck(header, included, gate="xp"):
    """The bench as signoff would run it: its title, the corner's header, the broken cell and the rest of the deck, with its $ROOT includes inlined."""
    title, body = DECK.read_text().split("\n", 1)
    parts = []
    for line in body.split("\n"):
        match = INCLUDE.match(line)
        if not match:
            parts.append(probe_gate(line, gate))
            continue
        path = ROOT / match.group(1)
        if not path.is_file():
            raise measure.MeasureError(f"{DECK.name} includes {path}, which is not a file")
        parts.append((control(gate) if path.resolve() == CONTROL.resolve() else probe_gate(path.read_text(), gate)).rstrip("\n"))
    return "\n".join([title, header.rstrip(), f".include {included}", *parts])


def simulate(folder):
    paths = {name: os.environ.get(f"SIGNOFF_{name}", "") for name in ("HEADER", "NETLIST")}
    for name, path in paths.items():
        if not path or not Path(path).is_file():
            raise measure.MeasureError(f"SIGNOFF_{name} is not a file: {path!r}")
    broken, device, gate = break_loop(Path(paths["NETLIST"]).read_text())
    (folder / "broken.spice").write_text(broken)
    (folder / "run.sp").write_text(deck(Path(paths["HEADER"]).read_text(), "broken.spice", gate))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = measure.run_log(folder)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    if failure := FAILURE.search(text):
        raise measure.MeasureError(f"ngspice: {failure.group(0).strip()}")
    return device, gate


def figures(folder):
    """Phase margin and crossover of every code, from the records that the deck announced."""
    records = RECORD.findall(measure.newton_log(folder))
    wanted = [f"stability_{index}.txt" for index in range(1, len(CODES) + 1)]
    if records != wanted:
        raise measure.MeasureError(f"the log announces {', '.join(records) or 'no record'}, not {', '.join(wanted)}")
    found = []
    for code, name in zip(CODES, wanted):
        columns = measure.read_columns(folder / name, COLUMNS)
        returned, forward, probe = (columns[f"{part}_re"] + 1j * columns[f"{part}_im"] for part in ("return", "forward", "probe"))
        try:
            found.append((code, measure.phase_margin(columns["frequency"], measure.loop_gain(returned, forward, probe))))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"code {code}: {error}") from None
    return found


def main():
    try:
        folder = measure.run_folder()
        device, gate = simulate(folder)
        found = figures(folder)
    except measure.MeasureError as error:
        sys.exit(f"stability: {error}")
    print(f"loop broken at the gates of {device}, formerly on {gate}")
    for code, margin in found:
        print(f"code {code}")
        print(f"pm_deg = {margin.degrees:.3f}")
        print(f"fc_mhz = {margin.frequency / 1e6:.3f}")


if __name__ == "__main__":
    main()
