"""Random legal sizes of every primitive, built into a configuration of their own for signoff."""
import random
from pathlib import Path

from . import build, hand, limits, tech

RINGS = (None, "p", "n")


def grid_value(rng, least, greatest):
    """A value on the grid between least and greatest, both included."""
    step = tech.grid()
    low, high = round(least / step + 0.499), round(greatest / step - 0.499)
    if low > high:
        raise ValueError(f"no grid value between {least} and {greatest}")
    return round(rng.randint(low, high) * step, 6)


def switch_resistor(rng):
    return dict(res_w=grid_value(rng, limits.device_minimum("rhigh", "Wmin"), 3.0),
                res_l=grid_value(rng, limits.device_minimum("rhigh", "Lmin"), 15.0),
                switch_w=grid_value(rng, limits.device_minimum("nmosHV", "Wmin"), 3.0),
                switch_l=grid_value(rng, limits.device_minimum("nmosHV", "Lmin"), 1.5),
                ring=rng.choice(RINGS))


def guard_ring(rng):
    return dict(kind=rng.choice(("p", "n")),
                inner_width=grid_value(rng, 0.5, 15.0),
                inner_height=grid_value(rng, 0.5, 15.0),
                ring_width=grid_value(rng, 0.3, 1.0))


def common_centroid_pair(rng):
    kind = rng.choice(("n", "p"))
    pcell = {"n": "nmosHV", "p": "pmosHV"}[kind]
    return dict(kind=kind,
                w=grid_value(rng, limits.device_minimum(pcell, "Wmin"), 5.0),
                l=grid_value(rng, limits.device_minimum(pcell, "Lmin"), 2.0),
                fingers=rng.choice((2, 4, 8)),
                ring=rng.choice(RINGS))


def pair_rows(params, catalogue):
    return (catalogue.Row({"n": "nmos", "p": "pmos"}[params["kind"]], 2 * params["fingers"] + 2),)


def current_mirror(rng):
    kind = rng.choice(("n", "p"))
    pcell = {"n": "nmosHV", "p": "pmosHV"}[kind]
    return dict(kind=kind,
                w=grid_value(rng, limits.device_minimum(pcell, "Wmin"), 5.0),
                l=grid_value(rng, limits.device_minimum(pcell, "Lmin"), 3.0),
                ratio=rng.choice((1, 2, 4)),
                diode=rng.choice((True, False)),
                ring=rng.choice(RINGS))


def mirror_rows(params, catalogue):
    return (catalogue.Row({"n": "nmos", "p": "pmos"}[params["kind"]], 2 * params["ratio"] + 4),)


def mos_row(rng):
    kind = rng.choice(("n", "p"))
    pcell = {"n": "nmosHV", "p": "pmosHV"}[kind]
    bulk = {"n": "vss", "p": "vdd"}[kind]
    nets = [bulk] + [f"n{number}" for number in range(rng.randint(1, 6))]
    fingers = [tuple(rng.choice(nets) for _ in range(3)) for _ in range(rng.randint(1, 30))]
    if all(net == bulk for finger in fingers for net in finger):
        fingers[0] = (bulk, "n0", bulk)
    return dict(kind=kind,
                w=grid_value(rng, limits.device_minimum(pcell, "Wmin"), 5.0),
                l=grid_value(rng, limits.device_minimum(pcell, "Lmin"), 3.0),
                fingers=fingers, bulk=bulk,
                ring=rng.choice(RINGS))


def row_rows(params, catalogue):
    return (catalogue.Row({"n": "nmos", "p": "pmos"}[params["kind"]], len(params["fingers"]) + 2, rail=params["bulk"]),)


def resistor_string(rng):
    model = rng.choice(("rhigh", "rppd"))
    return dict(model=model,
                w=grid_value(rng, limits.device_minimum(model, "Wmin"), 3.0),
                l=grid_value(rng, limits.device_minimum(model, "Lmin"), 15.0),
                segments=rng.choice((2, 4, 8)),
                ring=rng.choice(RINGS))


def string_rows(params, catalogue):
    return (catalogue.Row(params["model"], params["segments"] + 2),)


def segment_bank(rng):
    pool = ["ga", "gb", "gc", "gd"]
    return dict(res_w=grid_value(rng, limits.device_minimum("rhigh", "Wmin"), 3.0),
                res_l=grid_value(rng, limits.device_minimum("rhigh", "Lmin"), 15.0),
                switch_w=grid_value(rng, limits.device_minimum("nmosHV", "Wmin"), 3.0),
                switch_l=grid_value(rng, limits.device_minimum("nmosHV", "Lmin"), 1.5),
                gates=[rng.choice(pool) for _ in range(rng.randint(2, 8))])


def bank_rows(params, catalogue):
    count = len(params["gates"]) + 2
    return (catalogue.Row("nmos", count), catalogue.Row("rhigh", count), catalogue.Row("nmos", count))


SAMPLERS = {"switch_resistor": switch_resistor, "guard_ring": guard_ring, "resistor_string": resistor_string,
            "current_mirror": current_mirror, "common_centroid_pair": common_centroid_pair,
            "segment_bank": segment_bank, "mos_row": mos_row}
PREFIX = {"switch_resistor": "sr", "guard_ring": "gr", "resistor_string": "rs", "current_mirror": "cm",
          "common_centroid_pair": "cc", "segment_bank": "sb", "mos_row": "mr"}
DUMMIES = {"resistor_string": string_rows, "current_mirror": mirror_rows, "common_centroid_pair": pair_rows,
           "segment_bank": bank_rows, "mos_row": row_rows}

# a newer primitive is drawn after the others, so that a seed still draws the sizes recorded before it
ORDER = ("common_centroid_pair", "current_mirror", "guard_ring", "resistor_string", "switch_resistor", "segment_bank",
         "mos_row")


def entries(seed, count, catalogue):
    """count random entries of every primitive, from one seed, in a fixed order."""
    if count < 1:
        raise ValueError(f"count = {count}: at least 1")
    rng = random.Random(seed)
    drawn = []
    for primitive in ORDER:
        for number in range(count):
            params = SAMPLERS[primitive](rng)
            name = f"{PREFIX[primitive]}_draw_{number}"
            ring = params.get("ring") or {"guard_ring": params.get("kind"), "segment_bank": "p"}.get(primitive)
            dummies = DUMMIES[primitive](params, catalogue) if primitive in DUMMIES else ()
            drawn.append(catalogue.Entry(name, primitive, params, ring=ring, dummies=dummies))
    return drawn


def catalogue_text(seed, count, drawn):
    lines = [f"# generated by ganlay.draw with seed {seed} and count {count}; do not edit",
             "import sys",
             f"sys.path.insert(0, {str(build.ROOT / 'cells')!r})",
             "from catalog import Entry, Row  # noqa: E402,F401",
             "",
             "CATALOG = ["]
    lines += [f"    {entry!r}," for entry in drawn]
    lines += ["]", ""]
    return "\n".join(lines)


def instance(name, ports, nets):
    """An instance line of a drawn cell; ports not in nets are the n-well ring, tied to the supply."""
    return f"X{name} " + " ".join(nets.get(port, "ring") for port in ports) + f" {name}"


def tt_row(name, figure, low, high, unit, reason):
    return ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', f"min = {low}", f"max = {high}", f'unit = "{unit}"',
            'corners = ["tt"]', f'reason = "{reason}"', ""]


def segment_bench(entries, ports):
    """The resistor part of each drawn segment against the hand figure from the typical sheet resistance."""
    model = hand.rhigh_model()
    deck = ["drawn switch-resistor segments: resistor part at tt", "Vg g 0 {vdd}", "Vring ring 0 {vdd}"]
    control, rows = [], []
    for entry in entries:
        name = entry.name
        deck += [f"V{name}_p {name}_p 0 1.005", f"V{name}_n {name}_n 0 0.995",
                 instance(name, ports[name], {"p": f"{name}_p", "n": f"{name}_n", "g": "g", "b": "0"})]
        control += [f"let r_{name}_kohm = (v(x{name}.lo) - v(x{name}.hi)) / -i(V{name}_p) / 1000",
                    f'echo "r_{name}_kohm = $&r_{name}_kohm"']
        resistor = hand.rhigh_resistance(entry.params["res_w"], entry.params["res_l"], hand.sheet_resistance("typ"), model)
        low, high = hand.outward(resistor * 0.97 / 1000, resistor * 1.03 / 1000, 0.01)
        rows += tt_row(f"{name}_resistor", f"segment.r_{name}_kohm", low, high, "kohm",
                       "the hand figure is the typical sheet resistance at 27 C")
    deck += [".control", "op", *control, ".endc", ".end", ""]
    return "\n".join(deck), rows


def string_bench(entries, ports):
    """Every tap of each drawn string, as a fraction of the end voltage over its nominal k/N."""
    deck = ["drawn resistor strings: tap ratios at tt", "Vring ring 0 {vdd}"]
    control, rows = [], []
    for entry in entries:
        name, count = entry.name, entry.params["segments"]
        nets = {f"t{k}": f"{name}_t{k}" for k in range(count + 1)} | {"b": "0"}
        deck += [f"V{name} {name}_t{count} 0 1.0", f"V{name}_low {name}_t0 0 0", instance(name, ports[name], nets)]
        for k in range(1, count):
            figure = f"tap_{name}_{k}"
            control += [f"let {figure} = v({name}_t{k}) / v({name}_t{count}) * {count / k:.12g}",
                        f'echo "{figure} = $&{figure}"']
            rows += tt_row(f"{name}_tap_{k}", f"string.{figure}", 0.99, 1.01, "ratio",
                           "without mismatch the taps differ from k/N only by the wiring")
    deck += [".control", "op", *control, ".endc", ".end", ""]
    return "\n".join(deck), rows


def mirror_bench(entries, ports):
    """Output over reference current of each drawn mirror over its nominal ratio, with both drains at one voltage."""
    deck = ["drawn current mirrors: current ratio at tt", "Vdd vdd 0 {vdd}", "Vring ring 0 {vdd}"]
    control, rows = [], []
    for entry in entries:
        name, params = entry.name, entry.params
        current = 2 * 2e-6 * params["w"] / params["l"]
        rail = "0" if params["kind"] == "n" else "vdd"
        nets = {"ref": f"{name}_ref", "out": f"{name}_out", "g": f"{name}_ref", "s": rail, "b": rail}
        feed = f"I{name} vdd {name}_ref {current:.6g}" if params["kind"] == "n" else f"I{name} {name}_ref 0 {current:.6g}"
        deck += [feed, f"E{name} {name}_sense 0 {name}_ref 0 1", f"V{name}_out {name}_sense {name}_out 0",
                 instance(name, ports[name], nets)]
        figure = f"ratio_{name}"
        sign = "" if params["kind"] == "n" else "-"
        control += [f"let {figure} = {sign}i(V{name}_out) / {current:.6g} / {params['ratio']}", f'echo "{figure} = $&{figure}"']
        rows += tt_row(f"{name}_ratio", f"mirror.{figure}", 0.98, 1.02, "ratio",
                       "without mismatch and with equal drain voltages the ratio is set by the drawn widths")
    deck += [".control", "op", *control, ".endc", ".end", ""]
    return "\n".join(deck), rows


def pair_bench(entries, ports):
    """Gate-voltage difference of each drawn pair at equal drain currents, both halves diode-connected."""
    deck = ["drawn common-centroid pairs: offset at tt", "Vdd vdd 0 {vdd}", "Vring ring 0 {vdd}"]
    control, rows = [], []
    for entry in entries:
        name, params = entry.name, entry.params
        current = params["fingers"] * 2e-6 * params["w"] / params["l"]
        rail = "0" if params["kind"] == "n" else "vdd"
        nets = {"da": f"{name}_a", "ga": f"{name}_a", "db": f"{name}_b", "gb": f"{name}_b", "sa": rail, "sb": rail, "b": rail}
        for side in "ab":
            ends = f"vdd {name}_{side}" if params["kind"] == "n" else f"{name}_{side} 0"
            deck.append(f"I{name}_{side} {ends} {current:.6g}")
        deck.append(instance(name, ports[name], nets))
        figure = f"offset_{name}_mv"
        control += [f"let {figure} = (v({name}_a) - v({name}_b)) * 1000", f'echo "{figure} = $&{figure}"']
        rows += tt_row(f"{name}_offset", f"pair.{figure}", -1.0, 1.0, "mV",
                       "without mismatch the offset comes only from the wiring")
    deck += [".control", "op", *control, ".endc", ".end", ""]
    return "\n".join(deck), rows


BENCHES = {"switch_resistor": ("segment", segment_bench), "resistor_string": ("string", string_bench),
           "current_mirror": ("mirror", mirror_bench), "common_centroid_pair": ("pair", pair_bench)}


def configuration_text(drawn, out, ports):
    """The configuration's text and {deck file name: deck text} of its benches; ports is {cell: port list}."""
    decks = {}
    cells = ", ".join(f'"{entry.name}"' for entry in drawn)
    lines = ['# generated by ganlay.draw; do not edit',
             'include = "signoff/primitives.limits.toml"',
             'name = "primitives-draw"',
             "",
             "[library]",
             f"cells = [{cells}]",
             f'layout = "{out}/gds/{{cell}}.gds"',
             f'schematic = "{out}/spice/{{cell}}.spice"',
             'parasitics = "rc"',
             ""]
    for entry in drawn:
        if entry.primitive == "guard_ring":
            lines += ["[[cell]]", f'name = "{entry.name}"', 'parasitics = "c"', ""]
    for primitive, (bench, write) in BENCHES.items():
        chosen = [entry for entry in drawn if entry.primitive == primitive]
        if not chosen:
            continue
        deck, rows = write(chosen, ports)
        decks[f"{bench}.sp"] = deck
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{out}/{bench}.sp"', "", *rows]

    # every drawn cell must fit in the PGA's area budget of 0.01 mm2
    for entry in drawn:
        lines += ["[[spec]]", f'name = "{entry.name}_area"', f'figure = "{entry.name}.area_um2"', "max = 10000",
                  'unit = "um2"', ""]
    return "\n".join(lines), decks


def subcircuit_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"no .subckt {name} in the netlist")


def main(seed, count, out):
    out = Path(out)
    catalogue = build.catalogue()
    drawn = entries(seed, count, catalogue)
    out.mkdir(parents=True, exist_ok=True)
    (out / "catalog.py").write_text(catalogue_text(seed, count, drawn))
    relative = out.resolve().relative_to(build.ROOT) if out.resolve().is_relative_to(build.ROOT) else out.resolve()
    # the file's stem makes the open items of the primitives configuration stand for the draw too
    ports = {}
    for entry in drawn:
        _, spice = build.write(entry, out)
        ports[entry.name] = subcircuit_ports(spice.read_text(), entry.name)
        print(f"drew {entry.name}: {entry.params}")
    text, decks = configuration_text(drawn, relative, ports)
    (out / "primitives.toml").write_text(text)
    for file, deck in decks.items():
        (out / file).write_text(deck)
