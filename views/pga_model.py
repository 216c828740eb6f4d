"""Writes views/pga.va, the behavioural model of the PGA, from the extracted netlist's CACE results at tt."""
import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "pga"))

import datasheet as grid  # noqa: E402
import wake  # noqa: E402

RESULTS = ROOT / "blocks" / "pga" / "cace" / "results" / "extracted-point.csv"
SIZING = ROOT / "blocks" / "pga" / "sizing.json"
MODEL = ROOT / "views" / "pga.va"

CODES = wake.CODES
FSIG = 10e6
VOUT_PEAK = 0.1
CM_BAND = wake.BAND_V
DIFF_BAND = 1 - 10 ** (-wake.BAND_DB / 20)
# the signed gain, read at 1 kHz, and the gain in decibels, read from the same run, agree within this part
SIGN_AGREEMENT = 0.01

# width of the logic thresholds and of the wake switch, in volts of their own nodes
LOGIC_EDGE = 0.05
WAKE_EDGE = 0.002
SLEEP_TAU = 5e-9

WANTED = {
    ("ac", "gain_db"): CODES,
    ("ac", "bw_mhz"): CODES,
    ("ac", "rout_kohm"): CODES,
    ("ac", "gain_re"): CODES,
    ("op", "idd_ua"): CODES,
    ("op", "vocm_v"): CODES,
    ("op", "vbias_v"): CODES,
    ("op", "ipd_na"): CODES,
    ("noise", "vn_nv"): ("000",),
    ("wake", "settle_ns"): CODES,
    ("thd", "thd_db"): CODES,
}


class ModelError(ValueError):
    """Results from which no model can be written."""


def read_results(path=RESULTS):
    """Commit line and the value of every wanted figure and item at tt, typ, 3.3 V and 27 C."""
    path = Path(path)
    try:
        chunk = grid.read_chunk(path, "extracted", "tt")
    except grid.GridError as error:
        raise ModelError(str(error)) from None
    if not chunk.present:
        raise ModelError(f"results not found: {path}")
    commit = next((note[len("commit "):].strip() for note in chunk.comments if note.startswith("commit ")), "")
    if not commit:
        raise ModelError(f"{path} names no commit")
    found = {}
    for row in chunk.records:
        key = (row.bench, row.figure)
        if key not in WANTED or row.item not in WANTED[key]:
            continue
        if row.condition != grid.TYPICAL:
            raise ModelError(f"{row.place}: {row.bench}.{row.figure} {row.item} is at {grid.condition_text(row.condition)}, "
                             "not at tt, typ, 3.3 V and 27 C")
        if row.value is None:
            raise ModelError(f"{row.place}: {row.bench}.{row.figure} {row.item} has no value ({row.status})")
        found[(key, row.item)] = row.value
    missing = [f"{bench}.{figure} {item}" for (bench, figure), items in WANTED.items() for item in items
               if ((bench, figure), item) not in found]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return commit, {key: {item: found[(key, item)] for item in items} for key, items in WANTED.items()}


def pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def parameters(figures, cload, iref, vdd=3.3):
    """Model parameters of every code, from the figures of read_results."""
    noise = figures[("noise", "vn_nv")]["000"] * 1e-9
    table = {}
    for code in CODES:
        def value(bench, figure):
            return figures[(bench, figure)][code]

        # the magnitude from gain_db, the sense from the signed gain: the block inverts, so this is negative
        gain = 10 ** (value("ac", "gain_db") / 20)
        signed = value("ac", "gain_re")
        # a zero signed gain is 100 % from the gain, so this stops it too
        if abs(abs(signed) / gain - 1) > SIGN_AGREEMENT:
            raise ModelError(f"code {code}: the signed gain {signed:.4g} does not match the gain of {value('ac', 'gain_db'):.4g} dB")
        corner = value("ac", "bw_mhz") * 1e6
        rout = value("ac", "rout_kohm") * 1e3
        total = 1 / (2 * math.pi * rout * corner)
        if not (corner > 0 and rout > 0) or total <= cload:
            raise ModelError(f"code {code}: no output pole of {corner / 1e6:.4g} MHz from {rout:.4g} ohm into {cload * 1e15:.4g} fF")
        drop = vdd - value("op", "vocm_v")
        quiescent = value("op", "idd_ua") * 1e-6 - iref
        bias = value("op", "vbias_v")
        if not (0 < drop < vdd and quiescent > 0 and 0 < bias < vdd):
            raise ModelError(f"code {code}: output drop {drop:.4g} V, own current {quiescent:.4g} A or bias {bias:.4g} V out of range")

        # the tanh's third-order term gives the thd, before the output pole that lowers the third harmonic
        fundamental = abs(pole(FSIG, corner))
        amplitude = VOUT_PEAK / (gain * fundamental)
        third = 10 ** (value("thd", "thd_db") / 20) * fundamental / abs(pole(3 * FSIG, corner))
        vsat = amplitude / math.sqrt(12 * third)

        # the state crosses 1 V at tau ln 3; the output then needs the switch's rise and the pole to enter both bands
        settle = value("wake", "settle_ns") * 1e-9
        tau_out = rout * total
        crossing = settle
        for _ in range(20):
            tau = crossing / math.log(3)
            rise = math.atanh(1 - 2 * min(CM_BAND / drop, DIFF_BAND)) * WAKE_EDGE * 2 * tau
            crossing = settle - rise - tau_out * math.log(drop / CM_BAND)
        if crossing <= 0:
            raise ModelError(f"code {code}: wake time {settle * 1e9:.4g} ns is shorter than the output's own settling")

        table[code] = {
            "gain": math.copysign(gain, signed), "rout": rout, "cint": total - cload, "drop": drop, "iq": quiescent,
            "ipd": value("op", "ipd_na") * 1e-9, "rbias": bias / iref, "vsat": vsat,
            "tau_wake": crossing / math.log(3), "inoise": noise * gain / (math.sqrt(2) * rout),
        }
    return table


NAMES = ("gain", "rout", "cint", "drop", "iq", "ipd", "rbias", "vsat", "tau_wake", "inoise")


def verilog(table, commit):
    """Text of views/pga.va."""
    lines = [
        f"// generated by views/pga_model.py from the CACE results of the extracted netlist at tt, typ, 3.3 V and 27 C (commit {commit});",
        "// run it again instead of editing",
        '`include "disciplines.vams"',
        "",
        "module pga_va(vdd, vss, inp, inn, outp, outn, g0, g1, g2, pd, ibias);",
        "  inout vdd, vss, inp, inn, outp, outn, g0, g1, g2, pd, ibias;",
        "  electrical vdd, vss, inp, inn, outp, outn, g0, g1, g2, pd, ibias;",
        "  electrical wake;",
        "",
        "  // codes 000, 001, 011 and 111 are 1, 2, 4 and 8 units of the bank; other codes lie between them",
    ]
    for name in NAMES:
        for code in CODES:
            lines.append(f"  parameter real {name}_{code} = {table[code][name]:.6g};")
    lines += [
        f"  parameter real logic_edge = {LOGIC_EDGE:g};",
        f"  parameter real wake_edge = {WAKE_EDGE:g};",
        f"  parameter real tau_sleep = {SLEEP_TAU:g};",
        "",
        "  real half, b0, b1, b2, x, w0, w1, w2, w3, asleep, awake, vid, u;",
    ]
    lines.append("  real " + ", ".join(NAMES) + ";")
    lines += [
        "",
        "  analog begin",
        "    half = V(vdd, vss) / 2;",
        "    b0 = 0.5 * (1 + tanh((V(g0, vss) - half) / logic_edge));",
        "    b1 = 0.5 * (1 + tanh((V(g1, vss) - half) / logic_edge));",
        "    b2 = 0.5 * (1 + tanh((V(g2, vss) - half) / logic_edge));",
        "    asleep = 0.5 * (1 + tanh((V(pd, vss) - half) / logic_edge));",
        "",
        "    // weights of the four codes, linear in the logarithm of the units on",
        "    x = ln(1 + b0 + 2 * b1 + 4 * b2) / ln(2);",
        "    w0 = max(0, 1 - abs(x));",
        "    w1 = max(0, 1 - abs(x - 1));",
        "    w2 = max(0, 1 - abs(x - 2));",
        "    w3 = max(0, 1 - abs(x - 3));",
    ]
    for name in NAMES:
        lines.append(f"    {name} = " + " + ".join(f"w{index} * {name}_{code}" for index, code in enumerate(CODES)) + ";")
    lines += [
        "",
        "    // wake timer: the state charges towards 1.5 V and the block wakes where it crosses 1 V",
        "    I(wake, vss) <+ 1e-12 * ddt(V(wake, vss));",
        "    I(wake, vss) <+ 1e-12 * (V(wake, vss) - 1.5 * (1 - asleep)) / (asleep * tau_sleep + (1 - asleep) * tau_wake);",
        "    awake = 0.5 * (1 + tanh((V(wake, vss) - 1) / wake_edge));",
        "",
        "    // gain with its sign and its third-order term, output pole into the load, output common mode;",
        "    // gain is negative where the block inverts, and v(outp) - v(outn) then falls as v(inp) - v(inn) rises",
        "    vid = V(inp, inn);",
        "    u = gain * vsat * tanh(vid / vsat);",
        "    I(vdd, outp) <+ (V(vdd, outp) - awake * (drop - u / 2)) / rout;",
        "    I(vdd, outn) <+ (V(vdd, outn) - awake * (drop + u / 2)) / rout;",
        "    I(outp, vss) <+ cint * ddt(V(outp, vss));",
        "    I(outn, vss) <+ cint * ddt(V(outn, vss));",
        "    I(vdd, outp) <+ white_noise(awake * inoise * inoise, \"output\");",
        "    I(vdd, outn) <+ white_noise(awake * inoise * inoise, \"output\");",
        "",
        "    // supply and reference",
        "    I(vdd, vss) <+ awake * iq + (1 - awake) * ipd;",
        "    I(ibias, vss) <+ V(ibias, vss) / rbias;",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--out", type=Path, default=MODEL)
    arguments = parser.parse_args(argv)
    try:
        sizing = json.loads(SIZING.read_text())
        commit, figures = read_results(arguments.results)
        table = parameters(figures, sizing["cload_ff"] * 1e-15, sizing["ibias_ua"] * 1e-6)
    except (ModelError, OSError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"pga_model: {error}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(verilog(table, commit))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
