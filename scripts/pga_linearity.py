"""Distortion of the PGA over the Monte Carlo samples of one corner of a signoff sim folder: THD and the second and third harmonics of the differential output and of each output alone, the output offset from the op runs, and with --groups the share of each device group's mismatch in the differential HD2."""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "pga"))

from ganlay import measure  # noqa: E402

import thd  # noqa: E402

CODES = thd.CODES
LIMIT_DB = -60.0
SAMPLE = re.compile(r"(?P<corner>\w+?)_sample_(?P<number>[1-9][0-9]*)")
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
GROUP_LINE = re.compile(r"^hd2 (\w+) code ([01]{3}) re (\S+) im (\S+)\s*$", re.M)
GROUP_COUNT = re.compile(r"^group (\w+) devices (\S+)\s*$", re.M)
OFFSET_CODES = ("000", "111")
NOMINAL = "nominal"


class LinearityError(Exception):
    pass


class Code(NamedTuple):
    thd_db: float
    diff2: complex  # each harmonic against its own fundamental, phase less k times the fundamental's
    diff3: complex
    outp2: complex
    outp3: complex
    outn2: complex
    outn3: complex


class Sample(NamedTuple):
    number: int
    codes: tuple  # one Code for each of CODES
    offsets: tuple | None  # vod_mv of each code, None where the folder holds no op run


def db(value):
    return 20 * math.log10(value) if value > 0 else -math.inf


def distortion(outp, outn, periods):
    """Figures of one code from the records of the two outputs."""
    diff = np.asarray(outp) - np.asarray(outn)
    try:
        return Code(measure.thd_db(diff, periods),
                    *(measure.relative_harmonic(record, periods, order) for record in (diff, outp, outn) for order in (2, 3)))
    except measure.MeasureError as error:
        raise LinearityError(str(error)) from None


def estimate(a, b, phi):
    """Differential HD2 from the halves' own HD2 magnitudes a and b and the phase difference phi of their second harmonics.

    Each second harmonic's phase is taken against twice its own fundamental's, which takes out the sign flip of the
    fundamental between the halves, and HD2_diff ~ sqrt(a^2 + b^2 - 2 a b cos(phi)) / 2. This assumes that the two
    fundamentals are equal in magnitude and opposite in phase, so that the differential fundamental is twice either.
    """
    return math.sqrt(max(a * a + b * b - 2 * a * b * math.cos(phi), 0.0)) / 2


def hand(code):
    """Hand estimate of a code's differential HD2 from its halves."""
    return estimate(abs(code.outp2), abs(code.outn2), np.angle(code.outp2) - np.angle(code.outn2))


# run folders
def sample_folders(out, bench, corner):
    """Folders of the samples of a bench at the corner, by sample number."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise LinearityError(f"no {bench} runs in {out} ({folder} is not a folder)")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.fullmatch(path.name)
        if match and match["corner"] == corner and path.is_dir():
            found[int(match["number"])] = path
    if not found:
        raise LinearityError(f"no sample of corner {corner} in {folder}")
    return dict(sorted(found.items()))


def read_codes(folder):
    """Figures of the centred codes of one thd run."""
    try:
        return tuple(distortion(outp, outn, periods) for _, _, outp, outn, periods in thd.halves(folder)[:len(CODES)])
    except (measure.MeasureError, LinearityError) as error:
        raise LinearityError(f"{folder}: {error}") from None


def read_offsets(folder):
    """vod_mv of every code of one op run."""
    try:
        text = measure.newton_log(folder)
    except measure.MeasureError as error:
        raise LinearityError(f"{folder}: {error}") from None
    if (folder / "post.log").is_file():
        text += (folder / "post.log").read_text(errors="replace")
    values = []
    for name, word in ECHO.findall(text):
        if name != "vod_mv":
            continue
        try:
            value = float(word)
        except ValueError:
            raise LinearityError(f"{folder}: vod_mv is printed as {word!r}") from None
        if not math.isfinite(value):
            raise LinearityError(f"{folder}: vod_mv is printed as {word!r}")
        values.append(value)
    if len(values) != len(CODES):
        raise LinearityError(f"{folder}: {len(values)} values of vod_mv printed, not {len(CODES)}")
    return tuple(values)


def collect(out, corner):
    """Every sample of the thd runs at the corner, with the op run of each where the folder holds op runs."""
    thd_folders = sample_folders(out, "thd", corner)
    op_folders = None
    if (Path(out) / "spec" / "op").is_dir():
        op_folders = sample_folders(out, "op", corner)
        if sorted(op_folders) != sorted(thd_folders):
            raise LinearityError(f"the op samples {sorted(op_folders)} are not the thd samples {sorted(thd_folders)}")
    return [Sample(number, read_codes(folder), read_offsets(op_folders[number]) if op_folders else None)
            for number, folder in thd_folders.items()]


# summary
class Summary(NamedTuple):
    worst_sample: int
    worst_code: str
    worst_db: float
    missing: tuple  # sample numbers with a code above the limit
    median_worst_db: float
    misses: dict  # code: samples above the limit
    sigma_mv: dict | None  # code: standard deviation of vod_mv
    correlation: float | None  # of the 000 and 111 offsets
    hd2_offset: dict | None  # code: correlation of the magnitudes of the differential HD2 and of the offset


def worst_code(sample):
    index = max(range(len(CODES)), key=lambda index: sample.codes[index].thd_db)
    return CODES[index], sample.codes[index].thd_db


def summarise(samples, limit=LIMIT_DB):
    if not samples:
        raise LinearityError("no samples")
    worst = [(sample.number, *worst_code(sample)) for sample in samples]
    number, code, value = max(worst, key=lambda entry: entry[2])
    missing = tuple(entry[0] for entry in worst if entry[2] > limit)
    misses = {code: sum(sample.codes[index].thd_db > limit for sample in samples) for index, code in enumerate(CODES)}
    sigma = correlation = hd2_offset = None
    if samples[0].offsets is not None:
        if len(samples) < 2:
            raise LinearityError("an offset sigma needs two samples or more")
        sigma = {code: statistics.stdev(sample.offsets[index] for sample in samples) for index, code in enumerate(CODES)}
        first, last = ([sample.offsets[CODES.index(code)] for sample in samples] for code in OFFSET_CODES)
        if statistics.pstdev(first) == 0 or statistics.pstdev(last) == 0:
            raise LinearityError("the offsets of 000 or 111 do not vary, so they have no correlation")
        correlation = float(np.corrcoef(first, last)[0, 1])
        hd2_offset = {code: float(np.corrcoef([abs(sample.codes[index].diff2) for sample in samples],
                                              [abs(sample.offsets[index]) for sample in samples])[0, 1]) for index, code in enumerate(CODES)}
    return Summary(number, code, value, missing, statistics.median(entry[2] for entry in worst), misses, sigma, correlation, hd2_offset)


# tables
def cells(values, form):
    return " / ".join(format(value, form) for value in values)


def sample_table(samples):
    offsets = samples[0].offsets is not None
    heading = ["sample", "THD (dB)", "HD2 diff (dB)", "HD3 diff (dB)", "HD2 outp / outn (dB)", "HD3 outp / outn (dB)"]
    if offsets:
        heading.append("offset 000 / 111 (mV)")
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for sample in samples:
        row = [str(sample.number), cells((code.thd_db for code in sample.codes), ".2f"),
               cells((db(abs(code.diff2)) for code in sample.codes), ".1f"),
               cells((db(abs(code.diff3)) for code in sample.codes), ".1f"),
               " ; ".join(f"{db(abs(code.outp2)):.1f} / {db(abs(code.outn2)):.1f}" for code in sample.codes),
               " ; ".join(f"{db(abs(code.outp3)):.1f} / {db(abs(code.outn3)):.1f}" for code in sample.codes)]
        if offsets:
            row.append(cells((sample.offsets[CODES.index(code)] for code in OFFSET_CODES), ".3f"))
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def summary_text(summary, limit=LIMIT_DB):
    lines = [f"| figure | value |", "|---|---|",
             f"| worst sample | {summary.worst_sample}, code {summary.worst_code}, {summary.worst_db:.2f} dB |",
             f"| samples above {limit:g} dB | {len(summary.missing)} ({', '.join(map(str, summary.missing)) or 'none'}) |",
             f"| median of each sample's worst code | {summary.median_worst_db:.2f} dB |",
             f"| samples above {limit:g} dB at 000 / 001 / 011 / 111 | {cells(summary.misses.values(), 'd')} |"]
    if summary.sigma_mv is not None:
        lines.append(f"| offset sigma at 000 / 001 / 011 / 111 | {cells(summary.sigma_mv.values(), '.3f')} mV |")
        lines.append(f"| correlation of the 000 and 111 offsets | {summary.correlation:.3f} |")
        lines.append(f"| correlation of the magnitudes of HD2 diff and offset at 000 / 001 / 011 / 111 | {cells(summary.hd2_offset.values(), '.3f')} |")
    return "\n".join(lines)


def hand_table(samples):
    lines = ["| sample | code | HD2 outp a (dB) | HD2 outn b (dB) | phi (deg) | hand HD2 diff (dB) | FFT HD2 diff (dB) | hand - FFT (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for sample in samples:
        for code, figures in zip(CODES, sample.codes):
            phi = math.degrees(float(np.angle(figures.outp2 / figures.outn2)))
            estimated, measured = db(hand(figures)), db(abs(figures.diff2))
            lines.append(f"| {sample.number} | {code} | {db(abs(figures.outp2)):.1f} | {db(abs(figures.outn2)):.1f} | {phi:.1f} | "
                         f"{estimated:.2f} | {measured:.2f} | {estimated - measured:+.2f} |")
    return "\n".join(lines)


# device groups
def read_groups(folder):
    """Device counts of every group, and the complex differential HD2 of every group and of the block without mismatch at every code, from one run of the thd_groups command."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise LinearityError(f"command output not found: {path}")
    text = path.read_text(errors="replace")
    counts = {}
    for name, word in GROUP_COUNT.findall(text):
        if not word.isdigit() or int(word) == 0:
            raise LinearityError(f"{path}: group {name} has {word!r} devices")
        if name == NOMINAL or name in counts:
            raise LinearityError(f"{path}: group {name} is listed twice or is named {NOMINAL}")
        counts[name] = int(word)
    if not counts:
        raise LinearityError(f"{path}: no group is listed")
    found = {name: {} for name in (NOMINAL, *counts)}
    for name, code, real, imaginary in GROUP_LINE.findall(text):
        if name not in found:
            raise LinearityError(f"{path}: HD2 of group {name}, which is not listed")
        if code in found[name]:
            raise LinearityError(f"{path}: HD2 of group {name} at code {code} is printed twice")
        try:
            value = complex(float(real), float(imaginary))
        except ValueError:
            raise LinearityError(f"{path}: HD2 of group {name} at code {code} is printed as {real!r}, {imaginary!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise LinearityError(f"{path}: HD2 of group {name} at code {code} is not finite")
        found[name][code] = value
    for name, codes in found.items():
        if sorted(codes) != sorted(CODES):
            raise LinearityError(f"{path}: group {name} has HD2 at codes {', '.join(sorted(codes)) or 'none'}, not {', '.join(CODES)}")
    return counts, found


def collect_groups(out, corner):
    """Counts of every group and the HD2 of every sample; every sample must list the same groups and counts."""
    runs = {number: read_groups(folder) for number, folder in sample_folders(out, "thd_groups", corner).items()}
    counts = next(iter(runs.values()))[0]
    for number, (found, _) in runs.items():
        if found != counts:
            raise LinearityError(f"sample {number} lists the groups {found}, not {counts}")
    return counts, {number: values for number, (_, values) in runs.items()}


def group_powers(counts, runs, samples):
    """Mean power over the samples of each group's HD2 less the block's own without mismatch, the same for the full run, and the block's own, at every code.

    The complex HD2 of a group's run less that of the block without mismatch is the group's part. A group's devices
    take other draws than in the full run of the same seed, so a share is a statistical one.
    """
    numbers = [sample.number for sample in samples]
    if sorted(runs) != sorted(numbers):
        raise LinearityError(f"the group samples {sorted(runs)} are not the thd samples {numbers}")
    power = {name: {code: float(np.mean([abs(values[name][code] - values[NOMINAL][code]) ** 2 for values in runs.values()]))
                    for code in CODES} for name in counts}
    full = {code: float(np.mean([abs(sample.codes[index].diff2 - runs[sample.number][NOMINAL][code]) ** 2 for sample in samples]))
            for index, code in enumerate(CODES)}
    own = {code: float(np.mean([abs(values[NOMINAL][code]) for values in runs.values()])) for code in CODES}
    return power, full, own


def group_table(counts, runs, samples):
    """Each group's rms HD2 over the samples and its share of the summed power, at every code, against the full run."""
    power, full, own = group_powers(counts, runs, samples)
    total = {code: sum(power[name][code] for name in counts) for code in CODES}
    lines = ["| group | devices | rms HD2 000 / 001 / 011 / 111 (dB) | share of the summed power 000 / 001 / 011 / 111 (%) |",
             "|---|---|---|---|"]
    for name in sorted(counts, key=lambda name: -sum(power[name].values())):
        lines.append(f"| {name} | {counts[name]} | {cells((db(math.sqrt(power[name][code])) for code in CODES), '.1f')} | "
                     f"{cells((100 * power[name][code] / total[code] for code in CODES), '.1f')} |")
    lines.append(f"| sum of the groups | {sum(counts.values())} | {cells((db(math.sqrt(total[code])) for code in CODES), '.1f')} | |")
    lines.append(f"| full run, rms over {len(samples)} samples | | {cells((db(math.sqrt(full[code])) for code in CODES), '.1f')} | |")
    lines.append(f"| sum of the groups over the full run (dB) | | {cells((10 * math.log10(total[code] / full[code]) for code in CODES), '+.2f')} | |")
    lines.append(f"| {NOMINAL}: the block without mismatch | | {cells((db(own[code]) for code in CODES), '.1f')} | |")
    return "\n".join(lines)


def report(out, corner, groups=None):
    samples = collect(out, corner)
    parts = [f"### Samples at {corner}", "", sample_table(samples), "", "### Summary", "", summary_text(summarise(samples)),
             "", "### Hand estimate of the differential HD2", "", hand_table(samples)]
    if groups is not None:
        counts, runs = collect_groups(groups, corner)
        parts += ["", "### Device groups", "", group_table(counts, runs, samples)]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the PGA's distortion over the samples of a signoff sim folder")
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim with the thd runs, and the op runs where wanted")
    parser.add_argument("--corner", default="fast_hot_high")
    parser.add_argument("--groups", type=Path, help="the --out folder of signoff sim with the thd_groups runs")
    parser.add_argument("--output", type=Path, help="write the tables here as well as to the terminal")
    arguments = parser.parse_args(argv)
    try:
        text = report(arguments.out, arguments.corner, arguments.groups)
    except LinearityError as error:
        sys.exit(f"pga_linearity: {error}")
    if arguments.output:
        arguments.output.write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
