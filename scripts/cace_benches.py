"""Writes the CACE testbench schematics of the PGA from its sign-off decks."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "pga"
SYMBOL = ROOT / "blocks" / "pga" / "pga.sym"
TEMPLATES = ROOT / "blocks" / "pga" / "cace" / "templates"
BENCHES = ("ac", "thd", "op", "noise", "wake", "stability")
MISMATCH = ("ac", "op")

# xschem symbol and pin offsets of each element letter, pins in SPICE node order
SOURCES = {
    "V": ("vsource.sym", ((0, -30), (0, 30))),
    "I": ("isource.sym", ((0, -30), (0, 30))),
    "C": ("capa.sym", ((0, -30), (0, 30))),
    "E": ("vcvs.sym", ((0, -30), (0, 30), (-40, -20), (-40, 20))),
    "G": ("vccs.sym", ((0, -30), (0, 30), (-40, -20), (-40, 20))),
}
PITCH = 240


class BenchError(ValueError):
    """A deck that cannot be turned into a testbench schematic."""


def symbol_pins(path=SYMBOL):
    """Name and centre of every pin box of the block's symbol, in netlist order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"symbol not found: {path}")
    pins = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.M):
        x1, y1, x2, y2 = (float(word) for word in match.groups()[:4])
        pins.append((match[5], round((x1 + x2) / 2), round((y1 + y2) / 2)))
    if not pins:
        raise BenchError(f"{path} has no pins")
    return pins


def split_deck(text, name="deck"):
    """Element lines (as word lists) and the deck's other lines, title, comments and .end left out."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise BenchError(f"{name} has no title line")
    elements, code, control = [], [], False
    for number, line in enumerate(lines[1:], start=2):
        stripped = line.strip()
        if stripped.lower().startswith(".control"):
            control = True
        if control:
            code.append(line)
            control = not stripped.lower().startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower() == ".end":
            break
        if stripped.startswith("."):
            code.append(stripped)
        elif stripped[0].upper() in SOURCES or stripped[0].upper() == "X":
            elements.append(stripped.split())
        else:
            raise BenchError(f"{name} line {number} is neither an element nor a dot line: {stripped}")
    if control:
        raise BenchError(f"{name} has a .control block with no .endc")
    if not elements:
        raise BenchError(f"{name} has no element")
    return elements, code


def escaped(text):
    """Text for an xschem attribute in double quotes, where a quote must be written as two backslashes and a quote."""
    if "\\" in text:
        raise BenchError(f"a backslash cannot be carried into a testbench: {text}")
    return text.replace("{", "\\{").replace("}", "\\}").replace('"', '\\\\"')


def label(x, y, net, count):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count} sig_type=std_logic lab={net}}}"


def components(elements, pins):
    """xschem component lines for the deck's elements, each pin tied to its net by a label."""
    lines, count = [], 0
    for index, words in enumerate(elements):
        x = index * PITCH
        letter = words[0][0].upper()
        if letter == "X":
            nets, cell = words[1:-1], words[-1]
            if cell != "pga" or len(nets) != len(pins):
                raise BenchError(f"{words[0]} is not an instance of pga with {len(pins)} nets")
            lines.append(f"C {{pga.sym}} {x} 0 0 0 {{name={words[0]}}}")
            offsets = [(px, py) for _, px, py in pins]
        else:
            symbol, offsets = SOURCES[letter]
            nets = words[1:1 + len(offsets)]
            value = " ".join(words[1 + len(offsets):])
            if len(nets) != len(offsets) or not value:
                raise BenchError(f"{words[0]} needs {len(offsets)} nets and a value")
            quoted = f'"{escaped(value)}"' if " " in value else escaped(value)
            lines.append(f"C {{{symbol}}} {x} 0 0 0 {{name={words[0]} value={quoted}}}")
        for net, (px, py) in zip(nets, offsets):
            count += 1
            lines.append(label(x + px, py, net, count))
    return lines


def header(mismatch, include):
    """Models and corner of the run, as signoff writes them ahead of a deck; the block holds no diode or HBT."""
    suffix = "_mismatch" if mismatch else ""
    models = "CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_CACE{{mos}}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_CACE{{mos}}{suffix}",
        f".lib {models}/cornerRES.lib res_CACE{{res}}{suffix}",
        f".lib {models}/cornerCAP.lib cap_CACE{{res}}{suffix}",
        ".option seed=CACE{seed}",
        ".temp CACE{temperature}",
        ".param vdd=CACE{vdd}",
        f".include {include}",
    ]


def code_text(code, mismatch=False, include="CACE{DUT_path}"):
    body = [line.replace("$ROOT", "CACE{root}") for line in code]
    # cace wants a data file from every run; the figures come from the log
    done = [".control", "shell touch CACE{simpath}/CACE{filename}_CACE{N}.data", ".endc"]
    return "\n".join(header(mismatch, include) + body + done) + "\n"


def template(bench, text, pins, mismatch=False):
    elements, code = split_deck(text, f"{bench}.sp")
    include = "CACE{broken_netlist}" if bench == "stability" else "CACE{DUT_path}"
    lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{written by scripts/cace_benches.py from benches/pga/{bench}.sp; edit the deck and run the script}} 0 -300 0 0 0.4 0.4 {{}}"]
    lines += components(elements, pins)
    code_block = escaped(code_text(code, mismatch, include))
    lines.append(f'C {{code_shown.sym}} 0 300 0 0 {{name=deck only_toplevel=false value="{code_block}"}}')
    return "\n".join(lines) + "\n"


def written(decks=DECKS, symbol=SYMBOL):
    """File name and text of every template: one for each bench, and the Monte Carlo benches again with mismatch."""
    pins = symbol_pins(symbol)
    found = {}
    for bench in BENCHES:
        path = Path(decks) / f"{bench}.sp"
        if not path.is_file():
            raise BenchError(f"deck not found: {path}")
        text = path.read_text()
        found[f"{bench}.sch"] = template(bench, text, pins)
        if bench in MISMATCH:
            found[f"{bench}_mismatch.sch"] = template(bench, text, pins, mismatch=True)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=TEMPLATES)
    arguments = parser.parse_args(argv)
    try:
        files = written()
    except BenchError as error:
        sys.exit(f"cace_benches: {error}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (arguments.out / name).write_text(text)
        print(f"wrote {arguments.out / name}")


if __name__ == "__main__":
    main()
