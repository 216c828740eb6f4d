"""Distortion, settling and loop-stability figures of the PGA benches, from the files and log that an ngspice run leaves."""
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HIGHEST_HARMONIC = 9

# notes that ngspice prints when the plain Newton iteration of an operating point failed
FALLBACK = re.compile(r"^.*\b(gmin stepping|source stepping|transient op)\b.*$", re.I | re.M)


class MeasureError(ValueError):
    """A waveform or log that cannot give a figure."""


@dataclass(frozen=True)
class Settling:
    time: float  # last time outside a band, from the start of the run
    settled: bool  # the last tenth of the run lies inside both bands
    diff_db: float  # largest distance from the final differential value in the last tenth, dB
    cm_v: float  # largest distance from the final common mode in the last tenth, V


# the loop gain below which the phase of a sweep is not read
UNWRAP_FLOOR = 0.01


@dataclass(frozen=True)
class Margin:
    degrees: float  # 180 plus the unwrapped phase of the loop gain at the crossing
    frequency: float  # crossing of |T| = 1, Hz


def is_power_of_two(count):
    return isinstance(count, int) and count > 0 and count & (count - 1) == 0


# files
def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by their header names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"data file not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (only {', '.join(header)})")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number} has {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: {' '.join(words)}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name.lower())] for name in names}


def fallbacks(log):
    """The notes of an ngspice log that tell of gmin stepping, source stepping or a transient operating point."""
    return [match.group(0).strip() for match in FALLBACK.finditer(log)]


# distortion
def coherent_record(times, values, frequency, periods, points):
    """Exactly periods whole periods of a waveform sampled points times a period, from a uniform time grid."""
    for name, count in (("periods", periods), ("points a period", points)):
        if not is_power_of_two(count):
            raise MeasureError(f"{name} must be a power of two, not {count!r}")
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, not {frequency!r}")
    length = periods * points
    step = 1 / (frequency * points)
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    if len(times) < length:
        raise MeasureError(f"{len(times)} samples, fewer than the {length} of {periods} periods")
    # wrdata prints times to its numdgt digits, so a step may be off in its last places
    steps = np.diff(times[:length + 1] if len(times) > length else times)
    if not np.allclose(steps, step, rtol=1e-4, atol=0):
        raise MeasureError(f"the samples are not {step:.6g} s apart")
    return values[:length]


def harmonics(samples, periods, highest=HIGHEST_HARMONIC):
    """Peak amplitudes of harmonics 1 to highest of a record of whole periods."""
    return np.abs(phasors(samples, periods, highest))


def phasors(samples, periods, highest=HIGHEST_HARMONIC):
    """Complex peak amplitudes of harmonics 1 to highest of a record of whole periods, as cosines from the first sample."""
    samples = np.asarray(samples, float)
    if not (isinstance(periods, int) and periods > 0):
        raise MeasureError(f"periods must be a positive whole number, not {periods!r}")
    if not is_power_of_two(len(samples)):
        raise MeasureError(f"the record length must be a power of two, not {len(samples)}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not finite")
    if highest * periods >= len(samples) // 2:
        raise MeasureError(f"harmonic {highest} of {periods} periods is past the Nyquist bin of {len(samples)} samples")
    spectrum = np.fft.rfft(samples) * 2 / len(samples)
    return spectrum[periods * np.arange(1, highest + 1)]


def relative_harmonic(samples, periods, order):
    """Harmonic order of a record against its fundamental, as a complex ratio whose phase is the harmonic's less order times the fundamental's."""
    if not (isinstance(order, int) and 2 <= order <= HIGHEST_HARMONIC):
        raise MeasureError(f"the order must be a whole number from 2 to {HIGHEST_HARMONIC}, not {order!r}")
    found = phasors(samples, periods, order)
    if not abs(found[0]) > 0:
        raise MeasureError("the record has no fundamental")
    return complex(found[-1] * np.exp(-1j * order * np.angle(found[0])) / abs(found[0]))


def thd_db(samples, periods, highest=HIGHEST_HARMONIC):
    """Total harmonic distortion from harmonics 2 to highest, in dB of the fundamental."""
    if highest < 2:
        raise MeasureError(f"distortion needs harmonics up to 2 or more, not {highest}")
    amplitudes = harmonics(samples, periods, highest)
    fundamental, rest = amplitudes[0], math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if not fundamental > 0:
        raise MeasureError("the record has no fundamental")
    return 20 * math.log10(rest / fundamental) if rest > 0 else -math.inf


# settling
def settling(times, diff, cm, final_diff, final_cm, band_db, band_v, start=0.0):
    """The last time, from start, at which diff is outside band_db of final_diff or cm outside band_v of final_cm.

    The crossing into the bands is interpolated between the last sample outside and the next one.
    """
    times, diff, cm = (np.asarray(column, float) for column in (times, diff, cm))
    if not len(times) == len(diff) == len(cm) or len(times) < 2:
        raise MeasureError("the waveform needs two samples or more, with as many values as times")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(diff)) and np.all(np.isfinite(cm))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the times do not rise")
    if not (math.isfinite(final_diff) and final_diff != 0 and math.isfinite(final_cm)):
        raise MeasureError(f"final values {final_diff!r} and {final_cm!r} cannot bound a band")
    if not (band_db > 0 and band_v > 0):
        raise MeasureError("the bands must be positive")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start!r} is outside the run")

    # distance from final in units of each band, infinite in dB where the sign differs
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = diff / final_diff
        diff_db = np.where(ratio > 0, np.abs(20 * np.log10(np.where(ratio > 0, ratio, 1))), np.inf)
    cm_v = np.abs(cm - final_cm)
    distance = np.maximum(diff_db / band_db, cm_v / band_v)

    tail = times >= times[-1] - (times[-1] - times[0]) / 10
    settled = bool(np.all(distance[tail] <= 1))
    outside = np.flatnonzero(distance > 1)
    if len(outside) == 0:
        time = times[0]
    elif outside[-1] == len(times) - 1:
        time = times[-1]
    else:
        last = outside[-1]
        before, after = distance[last], distance[last + 1]
        share = 1.0 if math.isinf(before) else (before - 1) / (before - after)
        time = times[last] + share * (times[last + 1] - times[last])
    return Settling(float(max(time, start) - start), settled, float(np.max(diff_db[tail])), float(np.max(cm_v[tail])))


def check_start(diff, cm, start_diff, start_cm, tolerance):
    """Fails unless the first sample of diff and cm lies within tolerance, in V, of start_diff and start_cm."""
    values = [float(np.asarray(column, float)[0]) if len(column) else math.nan for column in (diff, cm)]
    wanted = [start_diff, start_cm]
    if not (tolerance > 0 and all(math.isfinite(value) for value in values + wanted)):
        raise MeasureError(f"first sample {values!r} or start values {wanted!r} cannot be compared")
    for name, value, start in zip(("differential output", "common mode"), values, wanted):
        if abs(value - start) > tolerance:
            raise MeasureError(f"the run starts with its {name} at {value:.6g} V, not at {start:.6g} V")


# loop stability
def loop_gain(returned, forward, probe, tolerance=1e-6):
    """Return ratio T of a loop broken by a series voltage probe and a shunt current probe (Tian's method).

    With the voltage probe on, returned is the voltage on the driving side of the break and forward that on the
    driven side, which the probe holds at returned + 1. With the current probe on, 1 A flows into the driving side
    and probe is the current through the voltage probe from the driven side to the driving side. T is positive
    at low frequency for negative feedback, and equals the return ratio of a unilateral loop (Middlebrook's
    (Tv Ti - 1) / (Tv + Ti + 2)).
    """
    returned, forward, probe = (np.asarray(column, complex) for column in (returned, forward, probe))
    if not len(returned) == len(forward) == len(probe) or len(returned) == 0:
        raise MeasureError("the probe records differ in length or are empty")
    if not all(np.all(np.isfinite(column)) for column in (returned, forward, probe)):
        raise MeasureError("a probe record holds a value that is not finite")
    if np.max(np.abs(forward - returned - 1)) > tolerance:
        raise MeasureError("the voltage probe does not hold the driven side 1 V above the driving side")
    if np.any(forward == 0) or np.any(probe == 0):
        raise MeasureError("a probe record holds a zero, so the loop is open at the probe")
    voltage_ratio = -returned / forward
    current_ratio = -(1 + probe) / probe
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the injections give no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequencies, gain, largest_step=90.0, floor=UNWRAP_FLOOR):
    """Least phase margin over the crossings of |T| = 1 by the loop gain T, and the frequency of that crossing.

    T is a return ratio, positive at low frequency for negative feedback, so its phase starts near 0 and the
    margin is 180 degrees plus its phase at a crossing. The phase is unwrapped from the first frequency, where
    |T| must exceed 1 and the phase lie within 90 degrees of 0, and the sweep must end with |T| below 1. Each
    crossing is interpolated linearly in log |T| and phase against log frequency. The step between points is
    held up to the first point past the last one where |T| reaches floor, since no crossing lies beyond it.
    """
    frequencies, gain = np.asarray(frequencies, float), np.asarray(gain, complex)
    if frequencies.ndim != 1 or len(frequencies) != len(gain) or len(frequencies) < 2:
        raise MeasureError("the loop gain needs two frequencies or more, with a value at each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the frequencies are not positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at the first frequency, so the sweep shows no crossing of 1")
    if magnitude[-1] >= 1:
        raise MeasureError(f"|T| is still {magnitude[-1]:.4g} at the last frequency, so a crossing may lie beyond the sweep")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, which is not negative feedback")
    # a notch far below |T| = 1, such as the one that the extracted block shows near 5 GHz at -90 dB,
    # turns the phase in one step without touching any crossing
    last = int(np.flatnonzero(magnitude >= floor)[-1])
    if np.max(np.abs(np.diff(phase[:last + 2]))) > largest_step:
        raise MeasureError(f"the phase moves more than {largest_step:g} degrees between points, too far to unwrap")

    level, scale = np.log(magnitude), np.log(frequencies)
    margins = []
    for index in np.flatnonzero((level[:-1] > 0) != (level[1:] > 0)):
        share = level[index] / (level[index] - level[index + 1])
        frequency = math.exp(scale[index] + share * (scale[index + 1] - scale[index]))
        margins.append(Margin(float(180 + phase[index] + share * (phase[index + 1] - phase[index])), frequency))
    return min(margins, key=lambda margin: margin.degrees)


# signoff runs
def run_folder():
    """The folder of the current signoff run, from SIGNOFF_DIR."""
    name = os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        raise MeasureError(f"SIGNOFF_DIR is not a folder: {name!r}")
    return Path(name)


def run_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"ngspice log not found: {path}")
    return path.read_text(errors="replace")


def newton_log(folder):
    """The run's ngspice log, refused where an operating point fell back from plain Newton iteration."""
    log = run_log(folder)
    if notes := fallbacks(log):
        raise MeasureError(f"ngspice fell back from plain Newton iteration: {notes[0]}")
    return log
