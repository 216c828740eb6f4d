"""Writes the mirror, string and pair rows from the kit's mismatch data and the catalogue's netlists.

python3 scripts/mismatch_rows.py            rewrite signoff/mismatch.rows.toml
python3 scripts/mismatch_rows.py --check    exit 1 if the committed rows differ from a fresh derivation
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ganlay import hand, mismatch  # noqa: E402
from ganlay.rows import corners, write_or_check  # noqa: E402

ROWS = ROOT / "signoff" / "mismatch.rows.toml"
BENCHES = ROOT / "benches" / "primitives"

SAMPLES = 30
# every sample of a design whose sigma is the hand sigma passes with this probability
PASS = 0.999
# the Monte Carlo sigma may exceed the hand sigma by this factor
HAND_MARGIN = 1.2
# a sigma row holds the Monte Carlo sigma within this factor of the hand sigma either way
SIGMA_BAND = 1.5

# systematic error allowed beside mismatch: mirror and string relative, pair in mV
MIRROR_SYSTEMATIC = 0.005
STRING_SYSTEMATIC = 0.001
PAIR_SYSTEMATIC_MV = 0.2

# the one size of each primitive that carries a sigma row
SIGMA_CELLS = ("cm_small", "rs_large", "cc_medium")

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
REASON = "mismatch is sampled at the typical corner only"


def number(word, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.strip().lower())
    if match is None:
        raise SystemExit(f"{where}: {word!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def typical(corner_list):
    for corner in corner_list:
        if (corner.get("process"), corner.get("res")) == ("tt", "typ"):
            return corner
    raise SystemExit("no corner is tt with typical resistors")


def deck_parameters(path):
    """The .param values of a bench deck, as numbers."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"bench deck not found: {path}")
    found = {}
    for name, word in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.M | re.I):
        found[name.lower()] = number(word, f"{path}, .param {name}")
    return found


def parameter(table, name, path):
    if name not in table:
        raise SystemExit(f"{path} sets no .param {name}")
    return table[name]


# netlist of a catalogue cell
def devices(spice, cell):
    """(model, nets, {w, l, ng, ...}) of every device line of the cell's subcircuit, sizes in um."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends\b", spice, re.S | re.M | re.I)
    if match is None:
        raise SystemExit(f"no subcircuit {cell} in its netlist")
    found = []
    for line in match.group(1).strip().splitlines():
        words = line.split()
        settings = [word for word in words if "=" in word]
        names = [word for word in words[1:] if "=" not in word]
        if not words or not words[0].upper().startswith("X") or len(names) < 3:
            raise SystemExit(f"{cell}: unreadable device line {line!r}")
        values = {}
        for word in settings:
            key, _, value = word.partition("=")
            values[key.lower()] = number(value, f"{cell}, {line!r}") * (1e6 if key.lower() in ("w", "l") else 1)
        if "w" not in values or "l" not in values:
            raise SystemExit(f"{cell}: device line without w and l: {line!r}")
        found.append((names[-1], names[:-1], values))
    if not found:
        raise SystemExit(f"{cell}: the subcircuit holds no device")
    return found


def unit(cell, chosen):
    """Model, w and l shared by the chosen device lines, each a single finger."""
    shapes = {(model, values["w"], values["l"], values.get("ng", 1)) for model, _, values in chosen}
    if len(shapes) != 1:
        raise SystemExit(f"{cell}: the matched devices differ ({sorted(shapes)})")
    model, w, l, fingers = shapes.pop()
    if fingers != 1:
        raise SystemExit(f"{cell}: a device line holds {fingers:g} fingers; the hand figures take one a line")
    return model, w, l


def active(found):
    return [device for device in found if set(device[1]) != {"b"}]


def mirror_devices(cell, spice):
    found = active(devices(spice, cell))
    output = [device for device in found if device[1][0] == "out"]
    reference = [device for device in found if device[1][0] != "out"]
    if not output or not reference:
        raise SystemExit(f"{cell}: no output or no reference device")
    model, w, l = unit(cell, output + reference)
    if model not in MODELS:
        raise SystemExit(f"{cell}: {model} is no 3.3 V MOS device")
    return MODELS[model], w, l, len(reference), len(output)


def pair_devices(cell, spice):
    found = active(devices(spice, cell))
    sides = [[device for device in found if device[1][0] == drain] for drain in ("da", "db")]
    if not sides[0] or len(sides[0]) != len(sides[1]) or len(found) != 2 * len(sides[0]):
        raise SystemExit(f"{cell}: the two devices do not have equal finger counts")
    model, w, l = unit(cell, found)
    if model not in MODELS:
        raise SystemExit(f"{cell}: {model} is no 3.3 V MOS device")
    return MODELS[model], w, l, len(sides[0])


def string_devices(cell, spice):
    found = active(devices(spice, cell))
    model, w, l = unit(cell, found)
    if model not in mismatch.RESISTORS:
        raise SystemExit(f"{cell}: {model} is no rhigh or rppd")
    taps = {net for _, nets, _ in found for net in nets[:2]}
    if taps != {f"t{k}" for k in range(len(found) + 1)}:
        raise SystemExit(f"{cell}: the segments do not run from t0 to t{len(found)}")
    return model, w, l, len(found)


# rows
def significant(value):
    """A rounding step that leaves two significant digits of value."""
    return 10.0 ** (math.floor(math.log10(value)) - 1)


def row(name, figure, low, high, unit_name, about, samples=0, statistic=None):
    text = ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', f"min = {low}", f"max = {high}", f'unit = "{unit_name}"']
    if samples:
        text += [f"samples = {samples}"]
        if statistic:
            text += [f'statistic = "{statistic}"']
        text += ['corners = ["tt"]', f'reason = "{REASON}"']
    return text + [f'about = "{about}"', ""]


def sigma_row(name, figure, sigma, unit_name, about):
    low, high = sigma / SIGMA_BAND, sigma * SIGMA_BAND
    low, high = hand.outward(low, high, significant(low))
    return row(name, figure, low, high, unit_name, about, SAMPLES, "sigma")


def rows(cells, corner_list, decks=BENCHES):
    """The text of the rows file; cells maps each catalogue cell name to its primitive and netlist."""
    tt = typical(corner_list)
    spread = HAND_MARGIN * mismatch.coverage(SAMPLES, PASS)
    mirror = deck_parameters(Path(decks) / "mirror.sp")
    pair = deck_parameters(Path(decks) / "pair.sp")
    iref = parameter(mirror, "iref", "mirror.sp")
    itail = parameter(pair, "itail", "pair.sp")
    gates = {"n": parameter(pair, "vcm_n", "pair.sp"), "p": parameter(pair, "vcm_p", "pair.sp")}

    # n pair drains sit at the supply and p pair drains at ground, as the deck ties them
    drains = {"n": tt["vdd"], "p": 0.0}
    text = ["# generated by scripts/mismatch_rows.py from the kit's mismatch data and the catalogue's netlists; do not edit",
            "# the derivation is in docs/primitives.md, section Mismatch limits", ""]
    done = set()

    for name, (primitive, spice) in cells.items():
        if primitive != "current_mirror":
            continue
        size = name.removeprefix("cm_")
        kind, w, l, reference, output = mirror_devices(name, spice)
        point = mismatch.operating_point(kind, w, l, iref / reference, supply=tt["vdd"])
        sigma = mismatch.mirror_sigma(mismatch.mos_mismatch(kind), w, l, reference, output, point)
        done.add(name)
        figure = f"mirror.ratio_{size}"
        low, high = hand.outward(1 - MIRROR_SYSTEMATIC, 1 + MIRROR_SYSTEMATIC, 0.001)
        text += row(f"{name}_ratio", figure, low, high, "ratio", f"{name} Iout over {output / reference:g} Iref, every corner")
        low, high = hand.outward(1 - MIRROR_SYSTEMATIC - spread * sigma, 1 + MIRROR_SYSTEMATIC + spread * sigma, 0.001)
        text += row(f"{name}_ratio_mismatch", figure, low, high, "ratio",
                    f"{name} Iout over {output / reference:g} Iref, each of {SAMPLES} samples", SAMPLES)
        if name in SIGMA_CELLS:
            text += sigma_row(f"{name}_ratio_sigma", figure, sigma, "ratio",
                              f"{name} sigma of Iout / Iref over {SAMPLES} samples, hand {sigma:.3g}")

    for name, (primitive, spice) in cells.items():
        if primitive != "resistor_string":
            continue
        size = name.removeprefix("rs_")
        model, w, l, segments = string_devices(name, spice)
        sigma_r = mismatch.resistor_sigma(mismatch.resistor_mismatch(model), w, l)
        worst = mismatch.normalised_tap_sigma(sigma_r, 1, segments)
        middle = mismatch.normalised_tap_sigma(sigma_r, segments // 2, segments)
        done.add(name)
        low, high = hand.outward(1 - STRING_SYSTEMATIC - spread * worst, 1 + STRING_SYSTEMATIC + spread * worst, 0.001)
        text += row(f"{name}_tap_mismatch", f"string.tap_{size}", low, high, "ratio",
                    f"{name} every tap over its nominal k/{segments}, each of {SAMPLES} samples", SAMPLES)
        if name in SIGMA_CELLS:
            text += sigma_row(f"{name}_mid_sigma", f"string.mid_{size}", middle, "ratio",
                              f"{name} sigma of the middle tap over {SAMPLES} samples, hand {middle:.3g}")

    for name, (primitive, spice) in cells.items():
        if primitive != "common_centroid_pair":
            continue
        size = name.removeprefix("cc_")
        kind, w, l, fingers = pair_devices(name, spice)
        point = mismatch.operating_point(kind, w, l, itail / 2 / fingers, gate=gates[kind], drain=drains[kind],
                                         supply=tt["vdd"])
        sigma = mismatch.offset_sigma(mismatch.mos_mismatch(kind), w, l, fingers, point) * 1000
        done.add(name)
        figure = f"pair.offset_{size}_mv"
        bound = PAIR_SYSTEMATIC_MV + spread * sigma
        low, high = hand.outward(-bound, bound, 0.01)
        text += row(f"{name}_offset_mismatch", figure, low, high, "mV", f"{name} input offset, each of {SAMPLES} samples", SAMPLES)
        if name in SIGMA_CELLS:
            text += sigma_row(f"{name}_offset_sigma", figure, sigma, "mV",
                              f"{name} sigma of the input offset over {SAMPLES} samples, hand {sigma:.3g} mV")

    if missing := [name for name in SIGMA_CELLS if name not in done]:
        raise SystemExit(f"the catalogue has no {', '.join(missing)} for the sigma rows")
    return "\n".join(text)


def catalogue_cells():
    from ganlay import build

    wanted = ("current_mirror", "resistor_string", "common_centroid_pair")
    found = {}
    for entry in build.catalogue().CATALOG:
        if entry.primitive in wanted:
            found[entry.name] = (entry.primitive, build.build(entry)[1].spice)
    return found


def main(argv=None):
    return write_or_check(argv, __doc__.splitlines()[0], ROWS, lambda: rows(catalogue_cells(), corners()), "python3 scripts/mismatch_rows.py")


if __name__ == "__main__":
    sys.exit(main())
