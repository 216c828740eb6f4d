"""Hand sizing of the PGA at every locked corner; writes sizing.json, the sizes in pga.sch and the benches' includes."""
import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from ganlay import hand, mismatch, netlist  # noqa: E402
from ganlay.errors import KitError, ParameterError  # noqa: E402

LIMITS = ROOT / "signoff" / "pga.limits.toml"
SCHEMATIC = HERE / "pga.sch"
RESULT = HERE / "sizing.json"
OFFSET_INCLUDE = ROOT / "benches" / "pga" / "thd_offset.inc"
BENCHES = ROOT / "benches" / "pga"

GENERATED = "written by blocks/pga/sizing.py; change the script and run it again instead of editing"
MARKER = "sizes written by blocks/pga/sizing.py"

BOLTZMANN = 1.380649e-23
GRID = 0.005
CODES = {"000": 1, "001": 2, "011": 4, "111": 8}
STEP_NOMINAL = 6.0

# design inputs
VCM = 1.65
IBIAS = 10e-6
UNIT = 5e-6
CLOAD = 150e-15
# the bank scales with the output copy ratio, so that the gain and the drop across RL stay
UNIT_OHMS = 9200.0 * 6 / 5
SHARE = hand.SHARE
FREQUENCY = 10e6
GAMMA = 2 / 3

# bias fingers of one unit current, and the unit counts of each mirror
NMOS_UNIT = (1.0, 4.0)
PMOS_UNIT = (2.0, 2.0)
I1_UNITS = 14
# four units leave the supply current under 400 uA over mismatch, where the references spread it by 7 uA
FOLLOWER_UNITS = 4

# the bank unit: rhigh W and switch L are chosen, rhigh L and switch W are sized below
UNIT_WIDTH = 2.0
SWITCH_LENGTH = 0.45
LOAD_WIDTH = 2.0

# analogue devices of one half: (w, l, ng) in um
M1 = (48.0, 0.5, 8)
CASCODE = (20.0, 0.5, 2)
# M3 copies M2 by 6 fingers to 5, so the output branch carries more current than I1 and the relative
# swing of M2 and M3 falls; a channel of 1 um cuts the second harmonic of their mismatch
FEEDBACK = (6.0, 1.0, 5)
COPY = (7.2, 1.0, 6)
OUTPUT_RATIO = COPY[2] / FEEDBACK[2]
MIRROR_CASCODE = (40.0, 0.5, 4)
FOLLOWER = (24.0, 0.5, 4)
COMPENSATION = (9.0, 1.0, 2)
# on at the lower codes only, where the loop crosses over highest, so every code keeps its phase margin
SWITCHED_COMPENSATION = (13.5, 1.0, 3)
PULL_DOWN_X = (4.5, 1.0, 1)
STACK_TOP = (1.5, 0.5, 1)
STACK_BOTTOM = (1.0, 4.0, 1)
LOGIC_N = (0.3, 0.45, 1)
LOGIC_P = (0.6, 0.4, 1)

# limits held by the hand figures, beside the specification rows
R6_BUDGET = 0.35


class SizingError(RuntimeError):
    """A hand figure misses its limit, or a file that the sizing reads or writes is not as expected."""


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"corner file not found: {path}")
    found = tomllib.loads(path.read_text()).get("corner", [])
    if not found:
        raise SizingError(f"{path} names no corner")
    for corner in found:
        missing = {"name", "process", "vdd", "temp", "res"} - set(corner)
        if missing:
            raise SizingError(f"corner {corner.get('name', '?')} in {path} lacks {', '.join(sorted(missing))}")
    return found


# input offset of the thd bench
def offset_include(offset_mv):
    return f"* {GENERATED}\n* three-sigma input offset of the M1 pair\n.param voffset_mv = {offset_mv:.3f}\n"


def read_offset_include(path=OFFSET_INCLUDE):
    """The voffset_mv that the thd bench includes, in mV."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"offset include not found: {path}")
    found = re.findall(r"^\.param voffset_mv = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise SizingError(f"{path} states voffset_mv {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise SizingError(f"{path}: voffset_mv is not a number: {found[0]!r}") from None
    if not value > 0:
        raise SizingError(f"{path}: voffset_mv is not positive: {value}")
    return value


def check_offset_include(path=OFFSET_INCLUDE, result=RESULT):
    """Stops unless the include states the sizing's three-sigma offset to the micro-volt."""
    result = Path(result)
    if not result.is_file():
        raise SizingError(f"sizing result not found: {result}")
    try:
        wanted = float(json.loads(result.read_text())["offset_3sigma_mv"])
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{result} is garbled: {type(error).__name__}: {error}") from None
    stated = read_offset_include(path)
    if round(stated, 3) != round(wanted, 3):
        raise SizingError(f"{path} states {stated:.3f} mV, the sizing {wanted:.3f} mV")
    return stated


# starting guesses of the benches' operating points
INSTANCE = re.compile(r"x\w*(\.x\w*)*", re.I)


def check_instance(instance):
    if not INSTANCE.fullmatch(instance):
        raise SizingError(f"not a path of subcircuit instances: {instance!r}")
    return instance


def nodeset_path(instance="xdut"):
    return BENCHES / f"nodeset_{check_instance(instance)}.inc"


def guesses(corner, data, load_ohm, sources):
    """Estimates in V of the main nets from a characterisation at corner: pb and the outputs as drops below vdd.

    The source node moves most over the corners (0.71 to 0.86 V), so its guess is the mean of the estimates
    in sources, one for each locked corner. From the tt estimate alone (0.779 V) plain Newton iteration
    failed on the schematic at fs, wcs, 3.6 V and -40 C and fell back to gmin stepping.
    """
    if not sources:
        raise SizingError("no estimate of the source node to take the mean of")
    return {"ibias": data["vnb"], "pb": corner["vdd"] - data["vpb"], "vc": data["vc"], "vk": data["vk"], "x": data["x"],
            "d": data["d1"], "s": sum(sources) / len(sources), "g": data["vg2"], "load": OUTPUT_RATIO * I1_UNITS * UNIT * load_ohm}


NEWTON_LIMIT = 400


def nodeset_include(guess, instance="xdut"):
    """The include of the starting guesses, rounded to 1 mV, and the nodesets of the block's nets under instance."""
    check_instance(instance)
    value = {name: f"{round(guess[name], 3):g}" for name in ("ibias", "pb", "vc", "vk", "x", "d", "s", "g", "load")}
    net = f"{instance}."
    return "\n".join([
        "* generated by blocks/pga/sizing.py from sizing.json; do not edit, run it again with --nodeset-only",
        f"* starting guesses of {instance} from the hand sizing, at tt but for s; enabled = 0 gives the rails that pd ties the nets to",
        "* from these guesses plain Newton iteration takes about 180 steps at tt, 3.0 V and -40 C, past the default",
        "* limit of 100, where ngspice would fall back to gmin stepping; the higher limit only lets Newton iterate longer",
        f".option itl1={NEWTON_LIMIT}",
        f".param guess_ibias = {value['ibias']} guess_pb = {value['pb']} guess_vc = {value['vc']} guess_vk = {value['vk']}",
        f".param guess_x = {value['x']} guess_d = {value['d']} guess_s = {value['s']} guess_g = {value['g']} guess_load = {value['load']}",
        f".nodeset v(ibias)={{enabled * guess_ibias}} v({net}pb)={{vdd - enabled * guess_pb}}",
        f".nodeset v({net}vc)={{enabled * guess_vc}} v({net}vk)={{enabled * guess_vk}}",
        f".nodeset v({net}xp)={{enabled * guess_x}} v({net}xn)={{enabled * guess_x}}",
        f".nodeset v({net}dp)={{enabled * guess_d}} v({net}dn)={{enabled * guess_d}}",
        f".nodeset v({net}sp)={{enabled * guess_s}} v({net}sn)={{enabled * guess_s}}",
        f".nodeset v({net}gp)={{enabled * guess_g}} v({net}gn)={{enabled * guess_g}}",
        ".nodeset v(outp)={vdd - enabled * guess_load} v(outn)={vdd - enabled * guess_load}",
    ]) + "\n"


def typical_guesses(result=RESULT, limits=LIMITS):
    """The starting guesses from the committed sizing, characterised again at tt alone."""
    result = Path(result)
    if not result.is_file():
        raise SizingError(f"sizing result not found: {result}")
    try:
        found = json.loads(result.read_text())
        table = {name: (float(size["w"]), float(size["l"]), int(size["ng"])) for name, size in found["instances"].items()}
        load = float(found["corners"]["tt"]["load_ohm"])
        sources = [float(entry["vs"]) for entry in found["corners"].values()]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SizingError(f"{result} is garbled: {type(error).__name__}: {error}") from None
    typical = next((corner for corner in corners(limits) if corner["name"] == "tt"), None)
    if typical is None:
        raise SizingError(f"{limits} has no corner tt")
    return guesses(typical, characterise(typical, table, load), load, sources)


def committed_noise_terms(name, result=RESULT, limits=LIMITS):
    """noise_terms of the corner name for the sizing in result, with its devices characterised again there."""
    result = Path(result)
    if not result.is_file():
        raise SizingError(f"sizing result not found: {result}")
    try:
        found = json.loads(result.read_text())
        table = {key: (float(size["w"]), float(size["l"]), int(size["ng"])) for key, size in found["instances"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SizingError(f"{result} is garbled: {type(error).__name__}: {error}") from None
    corner = next((corner for corner in corners(limits) if corner["name"] == name), None)
    if corner is None:
        raise SizingError(f"{limits} has no corner {name}")
    model = hand.rhigh_model()
    _, load = resistances(corner, table, model)
    data = characterise(corner, table, load)
    entry = figures(corner, data, table, model)
    return noise_terms(corner, data, entry["unit_ohm"], entry["alpha"], entry["source_ohm"], load)


# output pole with the extracted wiring
CAPACITANCE = re.compile(r"^(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(f|p|a)?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, None: 1.0}


def wiring_capacitance(text, net, cell="pga"):
    """Sum in fF of the capacitors of cell on net, to every other net, in an extracted netlist."""
    total, found = 0.0, 0
    lines = text.splitlines()
    for index, words in netlist.cell_lines(lines, cell):
        if words[0][0].lower() == "c" and net in words[1:3]:
            line = lines[index]
            if len(words) < 4:
                raise SizingError(f"capacitor line without a value: {line!r}")
            match = CAPACITANCE.match(words[3])
            if not match:
                raise SizingError(f"capacitor value not read: {line!r}")
            total += float(match[1]) * SCALE[match[2] and match[2].lower()]
            found += 1
    if not found:
        raise SizingError(f"no capacitor of {cell} on net {net}")
    return total * 1e15


def output_pole_mhz(load_ohm, wiring_ff, output_ff):
    """The output pole of RL into the load, the hand's device capacitance at the output and the wiring."""
    return 1 / (2 * math.pi * load_ohm * (CLOAD + (output_ff + wiring_ff) * 1e-15)) / 1e6


# instance table
def instances(unit_length, switch_width, load_length):
    """Every sized instance of pga.sch as name: (w, l, ng), in um."""
    nw, nl = NMOS_UNIT
    pw, pl = PMOS_UNIT
    table = {
        "MB0": (2 * nw, nl, 2), "MB1": (nw, nl, 1),
        "MP0": (pw, pl, 1), "MP2": (pw, pl, 1),
        "MD1": STACK_TOP, "MD2": STACK_BOTTOM,
    }
    for side in "PN":
        table |= {
            f"MI1{side}": (I1_UNITS * pw, pl, I1_UNITS), f"MC{side}": CASCODE, f"M1{side}": M1,
            f"MK{side}": MIRROR_CASCODE, f"M2{side}": FEEDBACK, f"M3{side}": COPY, f"ML{side}": MIRROR_CASCODE,
            f"MF{side}": FOLLOWER, f"MIF{side}": (FOLLOWER_UNITS * nw, nl, FOLLOWER_UNITS),
            f"MCC{side}": COMPENSATION, f"MCK1{side}": SWITCHED_COMPENSATION, f"MCK2{side}": SWITCHED_COMPENSATION,
            f"RL{side}": (LOAD_WIDTH, load_length, 1),
        }
    for unit in range(8):
        table |= {f"MSA{unit}": (switch_width, SWITCH_LENGTH, 1), f"MSB{unit}": (switch_width, SWITCH_LENGTH, 1),
                  f"RU{unit}": (UNIT_WIDTH, unit_length, 1)}
    for bit in range(3):
        table |= {f"MNP{bit}A": LOGIC_P, f"MNP{bit}B": LOGIC_P, f"MNN{bit}A": LOGIC_N, f"MNN{bit}B": LOGIC_N,
                  f"MBP{bit}": LOGIC_P, f"MBN{bit}": LOGIC_N}
    table |= {"MPDIP": LOGIC_P, "MPDIN": LOGIC_N, "MPDB": LOGIC_N, "MPDPB": LOGIC_P, "MPDC": LOGIC_N, "MPDK": LOGIC_N}
    for node in "XGSEO":
        for side in "PN":
            table[f"MPD{node}{side}"] = PULL_DOWN_X if node == "X" else LOGIC_N
    for unit in range(1, 8):
        table[f"MHU{unit}"] = LOGIC_N
    return table


# ngspice decks
def device(name, nodes, size, kind="n"):
    w, l, ng = size
    model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    return f"X{name} {nodes} {model} w={w:g}u l={l:g}u ng={ng} m=1"


def probe(name, kind, quantity):
    model = "nsg13_hv_nmos" if kind == "n" else "nsg13_hv_pmos"
    return f"@n.x{name}.{model}[{quantity}]"


def simulate(title, corner, lines, wanted):
    """Runs one operating point at the corner and returns the printed values named in wanted."""
    deck = [f"* {title}",
            f".lib {hand.models() / 'cornerMOShv.lib'} mos_{corner['process']}",
            f".temp {corner['temp']:g}",
            f"Vdd vdd 0 {corner['vdd']:g}", *lines,
            ".control", "set numdgt=12", "op",
            *(f"let {name} = {expression}" for name, expression in wanted.items()),
            f"print {' '.join(wanted)}", ".endc", ".end"]
    printed = mismatch._ngspice("\n".join(deck) + "\n")
    return parse_values(printed, wanted)


def parse_values(printed, wanted):
    found = {}
    for name, value in re.findall(rf"^(\w+)\s*=\s*({hand.NUMBER})\s*$", printed, re.M):
        found[name.lower()] = float(value)
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise KitError(f"ngspice printed no {', '.join(missing)}:\n{printed[-1500:]}")
    bad = [name for name in wanted if not math.isfinite(found[name.lower()])]
    if bad:
        raise KitError(f"ngspice printed a value that is not finite for {', '.join(bad)}")
    return {name: found[name.lower()] for name in wanted}


def characterise(corner, table, load_ohms):
    """Small-signal data of every device that the hand figures use, each biased alone at its estimated voltages.

    M1 carries I1 with its drain at its gate, M2 and the follower are diode
    connected, and the mirrors are driven from diodes of one unit.
    """
    current = I1_UNITS * UNIT
    follower = FOLLOWER_UNITS * UNIT
    first = simulate("pga hand characterisation, bias", corner, [
        f"Vin in 0 {VCM:g}", device("M1P", "in in s 0", table["M1P"]), f"I1 s 0 {current:g}",
        device("M2P", "g2 g2 0 0", table["M2P"]), f"I2 vdd g2 {current:g}",
        device("MP0", "pb pb vdd vdd", table["MP0"], "p"), f"Ip pb 0 {UNIT:g}",
        device("MB0", "nb nb 0 0", table["MB0"]), f"Ib vdd nb {IBIAS:g}",
        device("MD2", "vk vk 0 0", table["MD2"]), device("MD1", "vc vc vk 0", table["MD1"]), f"Is vdd vc {UNIT:g}",
    ], {"vs": "v(s)", "vg2": "v(g2)", "gm2": probe("M2P", "n", "gm"), "vpb": "v(pb)", "vnb": "v(nb)",
        "vk": "v(vk)", "vc": "v(vc)"})

    vdd = corner["vdd"]
    second = simulate("pga hand characterisation, loop", corner, [
        f"Vss ss 0 {first['vs']:.6f}", f"Vsd sd 0 {first['vs'] + 1e-3:.6f}",
        device("MSA0", "sd vdd ss 0", table["MSA0"]),
        f"Vg2 g2 0 {first['vg2']:.6f}", device("MFP", "x x g2 0", table["MFP"]), f"If vdd x {follower:g}",
        f"Vpb pb 0 {first['vpb']:.6f}", "Exi xi 0 x 0 1", device("MI1P", "xi pb vdd vdd", table["MI1P"], "p"),
        f"Vc c 0 {first['vc']:.6f}", "Exc xc 0 x 0 1", device("MCP", "xc c d1 0", table["MCP"]), f"Id d1 0 {current:g}",
        f"Vnb nb 0 {first['vnb']:.6f}", device("MIFP", "g2 nb 0 0", table["MIFP"]),
        device("MB1", "pb nb 0 0", table["MB1"]), device("MP2", "c pb vdd vdd", table["MP2"], "p"),
        f"Vk k 0 {first['vk']:.6f}", f"Vo o 0 {vdd - OUTPUT_RATIO * current * load_ohms:.6f}",
        device("MLP", "o k l 0", table["MLP"]), f"Il l 0 {OUTPUT_RATIO * current:g}",
    ], {"ion": "-i(Vsd)", "x": "v(x)", "gmf": probe("MFP", "n", "gm"), "gmbf": probe("MFP", "n", "gmb"),
        "gdsf": probe("MFP", "n", "gds"), "i1": f"abs({probe('MI1P', 'p', 'ids')})", "gmi1": probe("MI1P", "p", "gm"),
        "gdsi1": probe("MI1P", "p", "gds"), "d1": "v(d1)", "gmc": probe("MCP", "n", "gm"),
        "gmbc": probe("MCP", "n", "gmb"), "gdsc": probe("MCP", "n", "gds"), "ifol": probe("MIFP", "n", "ids"),
        "ib1": probe("MB1", "n", "ids"), "ip2": f"abs({probe('MP2', 'p', 'ids')})",
        "cjd": probe("MLP", "n", "cjd"), "cgdol": probe("MLP", "n", "cgdol")})

    third = simulate("pga hand characterisation, input", corner, [
        f"Vin in 0 {VCM:g}", f"Vd d 0 {second['d1']:.6f}", device("M1P", "d in s 0", table["M1P"]),
        f"I1 s 0 {current:g}", f"Vd3 d3 0 {vdd - OUTPUT_RATIO * current * load_ohms:.6f}", device("M3P", "d3 g3 0 0", table["M3P"]),
        f"Vg3 g3 0 {first['vg2']:.6f}",
    ], {"vs": "v(s)", "gm1": probe("M1P", "n", "gm"), "gmb1": probe("M1P", "n", "gmb"),
        "gds1": probe("M1P", "n", "gds"), "gm3": probe("M3P", "n", "gm")})

    # the switch current at the lowered gate gives the on-resistance slope against the gate voltage
    ion_low = -(simulate("pga hand characterisation, switch slope", corner, [
        f"Vss ss 0 {first['vs']:.6f}", f"Vsd sd 0 {first['vs'] + 1e-3:.6f}", f"Vlow low 0 {vdd - 0.01:.6f}",
        device("MSB0", "sd low ss 0", table["MSB0"]),
    ], {"ilow": "i(Vsd)"})["ilow"])
    data = first | second | third
    data["ron"] = 1e-3 / data["ion"]
    data["ron_slope"] = (1e-3 / ion_low - data["ron"]) / 0.01 / data["ron"]
    return data


# hand figures
def resistances(corner, table, model):
    sheet = hand.sheet_resistance(corner["res"])
    w, l, _ = table["RU0"]
    lw, ll, _ = table["RLP"]
    return (hand.rhigh_resistance(w, l, sheet, model, corner["temp"]),
            hand.rhigh_resistance(lw, ll, sheet, model, corner["temp"]))


def end_capacitance(w, l):
    """Capacitance of one rhigh end to its body in F, from the model's constants per um2 and per um of the end's share."""
    text = hand._text(hand.models() / "resistors_mod.lib")
    block = hand._block(text, r"^\.subckt\s+rhigh\b", r"^\.ends\s+rhigh\b", "rhigh subcircuit")
    area = hand._number(block, r"\bcax\s*=", "cax of rhigh")
    perimeter = hand._number(block, r"\bcpx\s*=", "cpx of rhigh")
    head = hand._number(block, r"\blhead\s*=", "lhead of rhigh") * 1e6
    return area * 0.5 * (l + head) * w + perimeter * (l + head + w)


def noise_terms(corner, data, unit, alpha, source, load):
    """Input noise density at code 000 of each contributor of both halves, in V2/Hz.

    The bank holds its switches, and the output terms are referred through (R + Zs) / alpha, those of M3
    and RL also through the copy ratio of M3 to M2.
    """
    kt4 = 4 * BOLTZMANN * (corner["temp"] + 273.15)
    lowest = unit / 2
    referred = ((lowest + source) / alpha) ** 2
    return {
        "bank": kt4 * unit / alpha ** 2,
        "RL": 2 * referred * kt4 / load / OUTPUT_RATIO ** 2,
        "M1": 2 * kt4 * GAMMA / data["gm1"],
        "M2": 2 * referred * kt4 * GAMMA * data["gm2"],
        "M3": 2 * referred * kt4 * GAMMA * data["gm3"] / OUTPUT_RATIO ** 2,
        "MI1": 2 * ((lowest + source + 1 / (data["gm1"] + data["gmb1"])) / alpha) ** 2 * kt4 * GAMMA * data["gmi1"],
    }


def figures(corner, data, table, model):
    """Hand figures of one corner from the device data."""
    rhigh, load = resistances(corner, table, model)
    unit = rhigh + 2 * data["ron"]
    alpha = data["gm1"] / (data["gm1"] + data["gmb1"] + data["gds1"])
    follower = data["gmf"] / (data["gmf"] + data["gmbf"] + data["gdsf"])
    cascode = (1 + (data["gmc"] + data["gmbc"]) / data["gdsc"]) / data["gds1"] + 1 / data["gdsc"]
    node = 1 / (data["gdsi1"] + 1 / cascode)
    source = 1 / ((data["gm1"] + data["gmb1"]) * (1 + data["gm2"] * follower * node))

    gains = {}
    for code, units in CODES.items():
        half = unit / units / 2
        gains[code] = 20 * math.log10(alpha * OUTPUT_RATIO * load / (half + source))
    values = list(gains.values())
    steps = [values[index + 1] - values[index] for index in range(3)]

    w, l, _ = table["RLP"]
    output = data["cjd"] + data["cgdol"] + end_capacitance(w, l)
    pole = 1 / (2 * math.pi * load * (CLOAD + output))

    terms = noise_terms(corner, data, unit, alpha, source, load)
    noise = math.sqrt(sum(terms.values()))

    supply = IBIAS + data["ib1"] + data["ip2"] + 2 * ((1 + OUTPUT_RATIO) * data["i1"] + data["ifol"])
    return {
        "alpha": alpha, "source_ohm": source, "node_mohm": node / 1e6, "unit_ohm": unit, "rhigh_ohm": rhigh,
        "switch_ohm": data["ron"], "share": 2 * data["ron"] / unit, "load_ohm": load,
        "gain_db": gains, "step_db": steps, "output_ff": output * 1e15, "pole_mhz": pole / 1e6,
        "noise_nv": noise * 1e9, "idd_ua": supply * 1e6, "vs": data["vs"], "vx": data["x"], "vd1": data["d1"],
    }


def unit_sigma(corner, data, table, width=None):
    """Relative sigma of one unit segment's resistance, from the kit's mismatch data.

    With width given, the rhigh body is that wide and long enough to keep its
    resistance, which is how the least width is found.
    """
    w, l, _ = table["RU0"]
    if width is not None:
        model = hand.rhigh_model()
        l = l * (width - model.narrowing) / (w - model.narrowing)
        w = width
    resistor = mismatch.resistor_sigma(mismatch.resistor_mismatch("rhigh", corner["res"]), w, l)
    sw, sl, _ = table["MSA0"]
    vt, beta = mismatch.finger_sigmas(mismatch.mos_mismatch("n"), sw, sl)
    switch = math.hypot(vt * data["ron_slope"], beta)
    rhigh, _ = resistances(corner, table, hand.rhigh_model())
    unit = rhigh + 2 * data["ron"]
    return math.sqrt((rhigh / unit * resistor) ** 2 + 2 * (data["ron"] / unit * switch) ** 2)


def step_sigmas(sigma):
    """dB sigma of each step: doubling n units against n units of relative sigma sigma."""
    return [20 / math.log(10) * sigma / math.sqrt(2 * units) for units in (1, 2, 4)]


# sizing
def unit_length(model, target=UNIT_OHMS):
    """rhigh length that takes half of the unit at tt."""
    heads = 2 * model.head / UNIT_WIDTH
    body = target * (1 - SHARE) - heads
    if body <= 0:
        raise ParameterError("target", target, "leaves no rhigh body beside the heads")
    return snap(body * (UNIT_WIDTH - model.narrowing) / hand.sheet_resistance("typ"))


def switch_width(typical, table, model, load_ohms, rounds=4):
    """Switch width whose two switches take SHARE of the unit at tt."""
    rhigh, _ = resistances(typical, table, model)
    wanted = rhigh * SHARE / (1 - SHARE) / 2
    width = table["MSA0"][0]
    for _ in range(rounds):
        sized = instances(table["RU0"][1], width, table["RLP"][1])
        ron = characterise(typical, sized, load_ohms)["ron"]
        width = snap(width * ron / wanted)
    return width


def load_length(typical, data, table, model):
    """RL length for 0 dB at code 000 at tt."""
    rhigh, _ = resistances(typical, table, model)
    f = figures(typical, data, table, model)
    wanted = ((rhigh + 2 * data["ron"]) / 2 + f["source_ohm"]) / (f["alpha"] * OUTPUT_RATIO)
    sheet = hand.sheet_resistance("typ")
    return snap((wanted - 2 * model.head / LOAD_WIDTH) * (LOAD_WIDTH - model.narrowing) / sheet)


def offset_3sigma(table, drain):
    w, l, ng = table["M1P"]
    current = I1_UNITS * UNIT / ng
    point = mismatch.operating_point("n", w / ng, l, current, gate=VCM, drain=drain)
    return 3 * mismatch.offset_sigma(mismatch.mos_mismatch("n"), w / ng, l, ng, point) * 1e3


def size(corner_list):
    model = hand.rhigh_model()
    typical = next((corner for corner in corner_list if corner["name"] == "tt"), None)
    if typical is None:
        raise SizingError("the corner list has no tt")
    length = unit_length(model)
    guess_load = 4000.0
    table = instances(length, 1.0, 5.0)
    width = switch_width(typical, table, model, guess_load)
    table = instances(length, width, 5.0)
    data = characterise(typical, table, guess_load)
    load = load_length(typical, data, table, model)
    table = instances(length, width, load)
    return table


def evaluate(corner_list, table):
    model = hand.rhigh_model()
    report, data = {}, {}
    for corner in corner_list:
        _, load = resistances(corner, table, model)
        data[corner["name"]] = characterise(corner, table, load)
        entry = figures(corner, data[corner["name"]], table, model)
        sigma = unit_sigma(corner, data[corner["name"]], table)
        entry["unit_sigma"] = sigma
        entry["step_sigma_db"] = step_sigmas(sigma)
        report[corner["name"]] = entry
    return report, data


def least_unit_width(corner_list, report, data, table, budget=R6_BUDGET):
    """Narrowest rhigh unit, on a 0.25 um ladder, whose worst step keeps three sigma plus its systematic error within budget."""
    systematic = [max(abs(entry["step_db"][index] - STEP_NOMINAL) for entry in report.values()) for index in range(3)]
    width = 0.5
    while width <= 10.0:
        sigma = max(unit_sigma(corner, data[corner["name"]], table, width) for corner in corner_list)
        if all(3 * s + e <= budget for s, e in zip(step_sigmas(sigma), systematic)):
            return width
        width += 0.25
    raise SizingError(f"no rhigh unit up to 10 um wide keeps the steps within {budget} dB")


def worst(report):
    steps = [step for entry in report.values() for step in entry["step_db"]]
    systematic = [max(abs(entry["step_db"][index] - STEP_NOMINAL) for entry in report.values()) for index in range(3)]
    sigma = [max(entry["step_sigma_db"][index] for entry in report.values()) for index in range(3)]
    return {
        "step_db": hand.extremes(steps),
        "step_budget_db": [3 * s + e for s, e in zip(sigma, systematic)],
        "pole_mhz": hand.extremes(entry["pole_mhz"] for entry in report.values())[0],
        "noise_nv": hand.extremes(entry["noise_nv"] for entry in report.values())[1],
        "idd_ua": hand.extremes(entry["idd_ua"] for entry in report.values())[1],
    }


def misses(summary, limits, budget=R6_BUDGET):
    found = []
    low, high = summary["step_db"]
    if low < limits["gain_step"][0] or high > limits["gain_step"][1]:
        found.append(f"gain step {low:.3f} to {high:.3f} dB outside {limits['gain_step']}")
    for index, spent in enumerate(summary["step_budget_db"]):
        if spent > budget:
            found.append(f"step {index + 1}: three sigma plus systematic error {spent:.3f} dB over {budget} dB")
    if summary["pole_mhz"] < limits["bandwidth"]:
        found.append(f"output pole {summary['pole_mhz']:.1f} MHz under {limits['bandwidth']} MHz")
    if summary["noise_nv"] > limits["noise"]:
        found.append(f"noise {summary['noise_nv']:.1f} nV/rtHz over {limits['noise']}")
    if summary["idd_ua"] > limits["supply_current"]:
        found.append(f"supply current {summary['idd_ua']:.1f} uA over {limits['supply_current']}")
    return found


def spec_limits(path=LIMITS):
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return {"gain_step": (rows["gain_step"]["min"], rows["gain_step"]["max"]),
                "bandwidth": rows["bandwidth"]["min"], "noise": rows["noise"]["max"],
                "supply_current": rows["supply_current"]["max"]}
    except KeyError as error:
        raise SizingError(f"{path} lacks the row or bound {error}") from None


# schematic attributes
def number(value):
    return f"{value:g}u"


def read_attributes(text):
    """name: {attribute: value} of every instance in an xschem schematic's text."""
    found = {}
    for match in re.finditer(r"^C \{[^}]*\} \S+ \S+ \S+ \S+ \{(.*?)\}\s*$", text, re.S | re.M):
        pairs = dict(re.findall(r"^\s*(\w+)=(\S*)\s*$", match.group(1), re.M))
        if "name" in pairs:
            if pairs["name"] in found:
                raise SizingError(f"instance {pairs['name']} is named twice in the schematic")
            found[pairs["name"]] = pairs
    return found


def schematic_sizes(text):
    """name: (w, l, ng) in um of every instance that carries w and l."""
    sizes = {}
    for name, pairs in read_attributes(text).items():
        if "w" not in pairs or "l" not in pairs:
            continue
        try:
            w = float(pairs["w"].removesuffix("u"))
            l = float(pairs["l"].removesuffix("u"))
            ng = int(pairs.get("ng", "1"))
        except ValueError:
            raise SizingError(f"instance {name} has a size that is not a number: w={pairs['w']} l={pairs['l']}") from None
        sizes[name] = (w, l, ng)
    return sizes


def write_sizes(text, table):
    """The schematic text with the w, l and ng of every named instance replaced."""
    present = read_attributes(text)
    missing = sorted(set(table) - set(present))
    if missing:
        raise SizingError(f"the schematic has no instance {', '.join(missing)}")

    def replace(match):
        body = match.group(2)
        name = re.search(r"^\s*name=(\S+)\s*$", body, re.M)
        if name is None or name.group(1) not in table:
            return match.group(0)
        w, l, ng = table[name.group(1)]
        for key, value in (("w", number(w)), ("l", number(l)), ("ng", str(ng))):
            if key == "ng" and not re.search(r"^\s*ng=", body, re.M):
                continue
            body, count = re.subn(rf"^(\s*){key}=\S*\s*$", rf"\g<1>{key}={value}", body, flags=re.M)
            if count != 1:
                raise SizingError(f"instance {name.group(1)} has {count} {key} attributes")
        return match.group(1) + body + match.group(3)

    text = re.sub(r"^(C \{[^}]*\} \S+ \S+ \S+ \S+ \{)(.*?)(\}\s*)$", replace, text, flags=re.S | re.M)
    if MARKER not in text:
        raise SizingError(f"the schematic lacks the text '{MARKER}'")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--result", type=Path, default=RESULT)
    parser.add_argument("--offset-include", type=Path, default=OFFSET_INCLUDE)
    parser.add_argument("--nodeset-only", action="store_true",
                        help="write only the include of the starting guesses, from the result and tt, and size nothing")
    parser.add_argument("--instance", default="xdut", help="instance path of the block in the deck that includes the guesses")
    parser.add_argument("--nodeset-include", type=Path, help="default: benches/pga/nodeset_INSTANCE.inc")
    arguments = parser.parse_args(argv)
    check_instance(arguments.instance)
    nodesets = arguments.nodeset_include or nodeset_path(arguments.instance)

    if arguments.nodeset_only:
        nodesets.write_text(nodeset_include(typical_guesses(arguments.result), arguments.instance))
        print(f"wrote {nodesets}")
        return 0

    corner_list = corners()
    limits = spec_limits()
    table = size(corner_list)
    report, data = evaluate(corner_list, table)
    summary = worst(report)
    summary["least_unit_width_um"] = least_unit_width(corner_list, report, data, table)
    typical = report["tt"]
    offset = offset_3sigma(table, typical["vd1"])

    result = {
        "generated": GENERATED,
        "vcm_in": VCM, "ibias_ua": IBIAS * 1e6, "cload_ff": CLOAD * 1e15, "gamma": GAMMA,
        "offset_3sigma_mv": round(offset, 3),
        "instances": {name: {"w": w, "l": l, "ng": ng} for name, (w, l, ng) in sorted(table.items())},
        "corners": report, "worst": summary,
    }
    arguments.result.write_text(json.dumps(result, indent=1, sort_keys=False) + "\n")
    arguments.offset_include.write_text(offset_include(round(offset, 3)))
    tt_corner = next(corner for corner in corner_list if corner["name"] == "tt")
    sources = [entry["vs"] for entry in report.values()]
    nodesets.write_text(nodeset_include(guesses(tt_corner, data["tt"], typical["load_ohm"], sources), arguments.instance))
    schematic = Path(arguments.schematic)
    if not schematic.is_file():
        raise SizingError(f"schematic not found: {schematic}")
    schematic.write_text(write_sizes(schematic.read_text(), table))

    print(f"{'corner':18s} {'alpha':>6s} {'Zs':>6s} {'unit':>7s} {'share':>6s} {'RL':>7s} "
          f"{'gain 000..111 (dB)':>26s} {'steps (dB)':>20s} {'pole':>6s} {'vn':>6s} {'idd':>6s}")
    for name, entry in report.items():
        gains = " ".join(f"{value:6.2f}" for value in entry["gain_db"].values())
        steps = " ".join(f"{value:6.3f}" for value in entry["step_db"])
        print(f"{name:18s} {entry['alpha']:6.3f} {entry['source_ohm']:6.2f} {entry['unit_ohm']:7.0f} "
              f"{entry['share']:6.3f} {entry['load_ohm']:7.0f} {gains} {steps} {entry['pole_mhz']:6.1f} "
              f"{entry['noise_nv']:6.1f} {entry['idd_ua']:6.1f}")
    print(f"offset of the M1 pair, three sigma: {offset:.2f} mV")
    print("step sigma (dB), worst corner:", " ".join(f"{max(e['step_sigma_db'][i] for e in report.values()):.4f}"
                                               for i in range(3)))
    print("three sigma plus systematic error (dB):", " ".join(f"{value:.3f}" for value in summary["step_budget_db"]))
    print(f"least rhigh unit width for the step budget: {summary['least_unit_width_um']:g} um, drawn {UNIT_WIDTH:g} um")
    found = misses(summary, limits)
    for line in found:
        print("miss:", line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
