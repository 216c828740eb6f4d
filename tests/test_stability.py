import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ganlay import measure, tech
from ganlay.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "pga" / "pga.spice"
SCRIPT = ROOT / "benches" / "pga" / "stability.py"
MODELS = tech.kit_root() / "libs.tech" / "ngspice"
FREQUENCIES = np.logspace(3, 10, 7 * 50 + 1)

sys.path.insert(0, str(SCRIPT.parent))
import stability  # noqa: E402


def two_pole(gain, first, second, frequencies=FREQUENCIES):
    return gain / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))


def exact_margin(gain, first, second):
    """Crossing of |T| = 1 and the margin there, from the quadratic in the square of the frequency."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def second_pole(margin, gain=1000.0, first=1e5):
    """The second pole that gives a two-pole loop the wanted margin, by bisection on a log scale."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if exact_margin(gain, first, middle)[0] < margin:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop(margin, gain=1000.0, first=1e5):
    second = second_pole(margin, gain, first)
    return two_pole(gain, first, second), exact_margin(gain, first, second)


# reading the margin
@pytest.mark.parametrize("margin", [45.0, 60.0, 76.0])
def test_margin_of_two_pole_loops(margin):
    gain, (exact, crossing) = loop(margin)
    assert exact == pytest.approx(margin, abs=1e-6)
    found = measure.phase_margin(FREQUENCIES, gain)
    assert found.degrees == pytest.approx(margin, abs=0.5)
    assert found.frequency == pytest.approx(crossing, rel=0.01)


@pytest.mark.parametrize("margin, above", [(59.8, False), (60.2, True)])
def test_margin_just_past_sixty(margin, above):
    found = measure.phase_margin(FREQUENCIES, loop(margin)[0])
    assert (found.degrees > 60) is above
    assert found.degrees == pytest.approx(margin, abs=0.1)


def test_a_lower_loop_gain_crosses_lower():
    high, low = (measure.phase_margin(FREQUENCIES, two_pole(gain, 1e5, 3e8)) for gain in (1000.0, 300.0))
    assert low.frequency < high.frequency and low.degrees > high.degrees


def test_negated_loop_gain_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(FREQUENCIES, -loop(60.0)[0])


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="beyond the sweep"):
        measure.phase_margin(FREQUENCIES, two_pole(1e9, 1e5, 1e9))
    with pytest.raises(MeasureError, match="no crossing"):
        measure.phase_margin(FREQUENCIES, two_pole(0.5, 1e5, 1e9))


@pytest.mark.parametrize("spoil, message", [
    (lambda frequencies, gain: (frequencies, np.where(np.arange(len(gain)) == 40, np.nan, gain)), "not finite"),
    (lambda frequencies, gain: (frequencies[::-1], gain), "positive and rising"),
    (lambda frequencies, gain: (frequencies[:-1], gain), "a value at each"),
    (lambda frequencies, gain: (frequencies[:1], gain[:1]), "two frequencies"),
    (lambda frequencies, gain: (frequencies, gain * np.where(frequencies > 1e8, np.exp(2j), 1)), "too far to unwrap"),
    (lambda frequencies, gain: (frequencies, np.where(np.arange(len(gain)) == 40, 0, gain)), "zero"),
])
def test_garbled_loop_gain_fails(spoil, message):
    with pytest.raises(MeasureError, match=message):
        measure.phase_margin(*spoil(FREQUENCIES, loop(60.0)[0]))


def turned(gain, start):
    """The loop gain with its phase turned by 2 rad from point start on, as a notch turns it."""
    return gain * np.where(np.arange(len(gain)) >= start, np.exp(2j), 1)


def test_a_phase_step_below_the_floor_is_not_read():
    gain = loop(60.0)[0]
    last = int(np.flatnonzero(np.abs(gain) >= measure.UNWRAP_FLOOR)[-1])
    plain = measure.phase_margin(FREQUENCIES, gain)
    found = measure.phase_margin(FREQUENCIES, turned(gain, last + 2))
    assert found == plain and abs(gain[last + 1]) < measure.UNWRAP_FLOOR <= abs(gain[last])


def test_a_phase_step_at_the_floor_fails():
    gain = loop(60.0)[0]
    last = int(np.flatnonzero(np.abs(gain) >= measure.UNWRAP_FLOOR)[-1])
    with pytest.raises(MeasureError, match="too far to unwrap"):
        measure.phase_margin(FREQUENCIES, turned(gain, last + 1))


def crossings(first, rising, second):
    """|T| falls through 1 at 1 MHz, rises through it at 10 MHz and falls again at 100 MHz, with the margin at each given."""
    frequencies = np.logspace(5, 9, 401)
    decades = np.log10(frequencies)
    corners = [5, 6, 6.5, 7, 7.5, 8, 9]
    magnitude = 10 ** np.interp(decades, corners, [1, 0, -0.5, 0, 0.5, 0, -1])
    phase = np.interp(decades, corners, [-10, first - 180, -120, rising - 180, -110, second - 180, -200])
    return frequencies, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, margin, frequency", [(70.0, 50.0, 50.0, 1e8), (50.0, 70.0, 50.0, 1e6)])
def test_least_margin_of_several_crossings(first, second, margin, frequency):
    found = measure.phase_margin(*crossings(first, 80.0, second))
    assert found.degrees == pytest.approx(margin, abs=0.01)
    assert found.frequency == pytest.approx(frequency, rel=1e-6)


def test_rising_crossing_counts():
    found = measure.phase_margin(*crossings(70.0, 40.0, 70.0))
    assert found.degrees == pytest.approx(40.0, abs=0.01) and found.frequency == pytest.approx(1e7, rel=1e-6)


# Tian's probe
def probes(gain, driving=1.0 + 0.2j, driven=0.05 + 0.3j):
    """The two runs of a unilateral loop with admittances on each side of the break, for a given return ratio."""
    transfer = gain * (driving + driven)
    total = driving + driven + transfer
    return -(driven + transfer) / total, driving / total, -driven / total


def test_loop_gain_of_a_unilateral_loop():
    gain = loop(60.0)[0]
    assert np.allclose(measure.loop_gain(*probes(gain)), gain, rtol=1e-9)


def test_loop_gain_needs_the_probe_between_the_sides():
    returned, forward, probe = probes(loop(60.0)[0])
    with pytest.raises(MeasureError, match="1 V above"):
        measure.loop_gain(returned, -forward, probe)


def test_loop_gain_of_spoiled_records_fails():
    returned, forward, probe = probes(loop(60.0)[0])
    with pytest.raises(MeasureError, match="not finite"):
        measure.loop_gain(returned, forward, np.where(np.arange(len(probe)) == 3, np.nan, probe))
    with pytest.raises(MeasureError, match="length"):
        measure.loop_gain(returned, forward, probe[1:])
    with pytest.raises(MeasureError, match="open at the probe"):
        measure.loop_gain(returned, forward, np.zeros_like(probe))


# breaking the loop in the netlist
def test_break_on_the_schematic_line():
    text = "\n".join([".subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias", "XMFP vdd xp gp vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1",
                      "XMFN vdd xn gn vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1", ".ends"])
    broken, device, gate = stability.break_loop(text)
    assert (device, gate) == ("XMFP", "xp")
    assert "XMFP vdd xp_break gp vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1" in broken.splitlines()
    assert "XMFN vdd xn gn vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1" in broken.splitlines()


def test_break_on_an_extracted_line():
    text = (CASES / "stability_extracted.spice").read_text()
    broken, device, gate = stability.break_loop(text)
    assert (device, gate) == ("X9", "xp")
    changed = [line for line in broken.splitlines() if "xp_break" in line]
    assert changed == ["X9 gp xp_break vdd vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0"]
    assert "Cw1 gp xp 7.6e-15" in broken and "X3 vss xp vss vss" in broken


def test_break_on_pieces_of_wire():
    broken, device, gate = stability.break_loop((CASES / "stability_rc_pieces.spice").read_text())
    assert (device, gate) == ("X154", "xp__label3xt18")
    assert "X154 vdd__label0xt53 xp_break gp__label23xt1 vss__label5xt115" in broken
    assert "R1 xp xp__label3xt18 12.5" in broken


def test_deck_probes_the_gate_piece():
    text = stability.deck("* header", "broken.spice", "xp__label3xt18")
    assert re.search(r"^Vprobe xdut\.xp_break xdut\.xp__label3xt18 ", text, re.M)
    assert re.search(r"^Iprobe 0 xdut\.xp__label3xt18 ", text, re.M)
    assert re.search(r"^save xdut\.xp__label3xt18 xdut\.xp_break ", text, re.M)
    assert re.findall(r"^(?!\.nodeset).*\bxdut\.xp\b.*$", text, re.M) == []
    assert re.search(r"^\.nodeset v\(xdut\.xp\)=", text, re.M)


def test_control_text_for_a_gate():
    text = stability.CONTROL.read_text()
    assert stability.control() == stability.control("xp") == text
    assert re.search(r"^Vprobe xdut\.xp_break xdut\.xp ", text, re.M) and re.search(r"^\.control$", text, re.M)
    moved = stability.control("xp__label3xt18")
    assert moved == re.sub(r"\bxdut\.xp\b", "xdut.xp__label3xt18", text) and moved != text


def test_deck_inlines_its_includes():
    text = stability.deck("* header", "broken.spice", "xp__label3xt18")
    assert stability.control("xp__label3xt18").rstrip("\n") in text
    assert not re.search(r"^\.include \$ROOT", text, re.M | re.I)
    assert re.findall(r"^\.include .*$", text, re.M) == [".include broken.spice"]
    assert len(re.findall(r"^\.control$", text, re.M)) == 1 and len(re.findall(r"^\.endc$", text, re.M)) == 1


def test_deck_with_a_missing_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "stability.sp"
    deck.write_text("pga stability: title\n.include $ROOT/benches/pga/none.inc\n.end\n")
    monkeypatch.setattr(stability, "DECK", deck)
    with pytest.raises(MeasureError, match="none.inc, which is not a file"):
        stability.deck("* header", "broken.spice")


def test_break_moves_every_finger_of_the_follower():
    broken, names, gate = stability.break_loop((CASES / "stability_two_followers.spice").read_text())
    assert names == "XMFP, XMFP2" and gate == "xp"
    assert "XMFP vdd xp_break gp vss" in broken and "XMFP2 gp xp_break vdd vss" in broken
    assert "XMFN vdd xn gn vss" in broken


def test_break_needs_a_follower():
    with pytest.raises(MeasureError, match="^0 devices"):
        stability.break_loop((CASES / "stability_no_follower.spice").read_text())


def test_break_refuses_a_netlist_with_the_break_net():
    text = (CASES / "stability_extracted.spice").read_text().replace("X3 vss xp", "X3 vss xp_break")
    with pytest.raises(MeasureError, match="already holds"):
        stability.break_loop(text)


# records of a run
def write_records(folder, gains):
    log = []
    for index, gain in enumerate(gains, start=1):
        returned, forward, probe = probes(gain)
        columns = [FREQUENCIES] + [part for value in (returned, forward, probe) for part in (value.real, value.imag)]
        rows = [" ".join(stability.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
        (folder / f"stability_{index}.txt").write_text("\n".join(rows) + "\n")
        log.append(f"loop record stability_{index}.txt")
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_figures_of_every_code(tmp_path):
    margins = [45.0, 50.0, 60.0, 76.0]
    write_records(tmp_path, [loop(margin)[0] for margin in margins])
    found = stability.figures(tmp_path)
    assert [code for code, _ in found] == list(stability.CODES)
    assert [margin.degrees for _, margin in found] == pytest.approx(margins, abs=0.5)


def test_figures_with_a_missing_record_fail(tmp_path):
    write_records(tmp_path, [loop(60.0)[0]] * 4)
    (tmp_path / "stability_3.txt").unlink()
    with pytest.raises(MeasureError, match="not found"):
        stability.figures(tmp_path)


def test_figures_with_a_garbled_record_fail(tmp_path):
    write_records(tmp_path, [loop(60.0)[0]] * 4)
    shutil.copyfile(CASES / "measure_garbled_wrdata.txt", tmp_path / "stability_2.txt")
    with pytest.raises(MeasureError):
        stability.figures(tmp_path)


def test_figures_with_a_record_short_of_a_column_fail(tmp_path):
    write_records(tmp_path, [loop(60.0)[0]] * 4)
    path = tmp_path / "stability_4.txt"
    path.write_text(path.read_text().replace("probe_im", "probe_imag"))
    with pytest.raises(MeasureError, match="no column probe_im"):
        stability.figures(tmp_path)


def test_figures_of_a_loop_without_margin_name_the_code(tmp_path):
    write_records(tmp_path, [loop(60.0)[0]] * 3 + [two_pole(0.5, 1e5, 1e9)])
    with pytest.raises(MeasureError, match="^code 111: .*no crossing"):
        stability.figures(tmp_path)


def test_figures_need_every_record_announced(tmp_path):
    write_records(tmp_path, [loop(60.0)[0]] * 4)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("loop record stability_4.txt\n", ""))
    with pytest.raises(MeasureError, match="not stability_1.txt"):
        stability.figures(tmp_path)


# the bench against a closed-loop step at tt
FIGURE = re.compile(r"^(pm_deg|fc_mhz) = (\S+)\s*$", re.M)


def kit_run(folder, command):
    # the kit's start-up file leaves ngspice on every core
    (folder / ".spiceinit").write_text((MODELS / ".spiceinit").read_text() + "\nset num_threads=1\n")
    header = [f".lib {MODELS}/models/corner{name}.lib {section}" for name, section in
              [("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", "dio_tt")]]
    (folder / "header.spice").write_text("\n".join(["* tt", *header, ".option seed=1", ".temp 27", ".param vdd=3.3", ""]))
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "SIGNOFF_DIR": str(folder),
                                "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(NETLIST)}
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800, env=environment)


def second_order(margin, crossing):
    """Overshoot and time of the first peak of the closed loop of T = wu / (s (1 + s / p2)) with this margin (degrees) and crossing (Hz).

    Near its crossing the loop gain is taken as an integrator, the low pole at xp well below, with one more pole p2.
    Then tan(PM) = p2 / wc and wu = wc / sin(PM), and T / (1 + T) is second order with wn^2 = wu p2 and damping
    zeta = sqrt(p2 / wu) / 2.
    """
    assert 0 < margin < 90, f"a margin of {margin} degrees gives no peak in this model"
    corner = 2 * math.pi * crossing
    pole, unity = corner * math.tan(math.radians(margin)), corner / math.sin(math.radians(margin))
    natural, damping = math.sqrt(unity * pole), math.sqrt(pole / unity) / 2
    ringing = natural * math.sqrt(1 - damping ** 2)
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), math.pi / ringing


def half_rise(margin, crossing):
    """Time at which the step of the same second-order model first reaches half its final value, by bisection."""
    corner = 2 * math.pi * crossing
    pole, unity = corner * math.tan(math.radians(margin)), corner / math.sin(math.radians(margin))
    natural, damping = math.sqrt(unity * pole), math.sqrt(pole / unity) / 2
    ringing = natural * math.sqrt(1 - damping ** 2)

    def response(time):
        return 1 - math.exp(-damping * natural * time) / math.sqrt(1 - damping ** 2) * math.sin(ringing * time + math.acos(damping))

    low, high = 0.0, math.pi / ringing
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < 0.5 else (low, middle)
    return (low + high) / 2


def test_half_rise_scales_with_the_crossing():
    assert half_rise(65.0, 2e8) == pytest.approx(half_rise(65.0, 1e8) / 2, rel=1e-6)
    assert 0 < half_rise(65.0, 1e8) < second_order(65.0, 1e8)[1]


def test_second_order_model_of_sixty_degrees():
    # p2 = sqrt(3) wc and wu = 2 wc / sqrt(3), so wn = sqrt(2) wc and zeta^2 = 3 / 8
    overshoot, peak = second_order(60.0, 1e8)
    assert overshoot == pytest.approx(math.exp(-math.pi * math.sqrt(0.6)), rel=1e-9)
    assert peak == pytest.approx(math.pi / (math.sqrt(2) * 2 * math.pi * 1e8 * math.sqrt(5 / 8)), rel=1e-9)


def test_second_order_model_needs_a_margin_below_ninety():
    with pytest.raises(AssertionError, match="no peak"):
        second_order(131.0, 1e8)


def test_margin_predicts_the_closed_loop_step(tmp_path):
    """A small current step into xp with the loop closed, seen at sp, against the two-pole model of the bench's figures.

    The step reaches sp through the forward path MFP, M2P and MKP, so sp follows T / (1 + T) of the loop that the
    bench breaks, and the model of second_order() built from the bench's margin and crossing at code 000 must give
    its overshoot within 5 points and the time at which the step first reaches half its final value within 20 %. A
    factor of 2 in the crossing moves that time by 2, and a phase read with the wrong sign gives a margin past 90
    degrees and no peak. The time of the first peak is printed but not held, because above 60 degrees the peak is
    flat and its place follows the poles beyond the second. The run is at tt on the
    schematic netlist, both for the bench and for the step. The transient leaves its operating point with a start-up
    glitch and a slow tail (the doublet at the low pole), so the step comes after 15 ns, once the drift is under 1 % of
    the step, and the peak is searched only after it.
    """
    assert NETLIST.is_file(), f"{NETLIST} is not built (make netlist)"
    bench = tmp_path / "bench"
    bench.mkdir()
    result = kit_run(bench, [sys.executable, str(SCRIPT)])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    assert all(len(figures.get(name, [])) == len(stability.CODES) for name in ("pm_deg", "fc_mhz")), result.stdout
    margin, crossing = figures["pm_deg"][0], figures["fc_mhz"][0] * 1e6
    overshoot, peak = second_order(margin, crossing)

    step = tmp_path / "step"
    step.mkdir()
    # the bench's deck up to its probe and control text, with the header and the netlist
    sources = stability.deck((bench / "header.spice").read_text(), str(NETLIST)).split("\n", 1)[1].split(stability.control().rstrip("\n"))[0]
    title = "pga stability step: code 000, loop closed"
    (step / "run.sp").write_text("\n".join([title, sources, (CASES / "stability_step.sp").read_text()]))
    result = kit_run(step, ["ngspice", "-b", "run.sp"])
    assert result.returncode == 0 and not re.search(r"^\s*(error|fatal)\b", result.stdout, re.I | re.M), result.stdout[-2000:]
    columns = measure.read_columns(step / "step.txt", ["time", "v(xdut.sp)"])
    times, voltage = columns["time"], columns["v(xdut.sp)"]
    start = 15e-9
    before = voltage[times <= start][-1]
    quiet = voltage[(times >= start - 1e-9) & (times <= start)]
    after = voltage[times >= times[-1] - 1e-9]
    change = float(np.mean(after)) - before
    assert np.ptp(after) < 0.01 * abs(change), "the step has not settled"
    assert np.ptp(quiet) < 0.01 * abs(change), "the start of the run has not settled before the step"
    later = times >= start
    excursion = (voltage[later] - before) / change
    index = int(np.argmax(excursion))
    simulated = excursion[index] - 1, times[later][index] - start
    rise = times[later][int(np.argmax(excursion >= 0.5))] - start
    model_rise = half_rise(margin, crossing)
    print(f"code 000: pm {margin:.2f} deg, fc {crossing / 1e6:.1f} MHz; model overshoot {overshoot:.3f}, peak {peak * 1e9:.3f} ns; "
          f"step overshoot {simulated[0]:.3f}, peak {simulated[1] * 1e9:.3f} ns; half rise, model {model_rise * 1e9:.3f} ns, "
          f"step {rise * 1e9:.3f} ns")
    assert simulated[0] == pytest.approx(overshoot, abs=0.05)
    assert rise == pytest.approx(model_rise, rel=0.2)
