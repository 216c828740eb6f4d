import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ganlay import measure  # noqa: E402

CASES = ("plain", "offset")
CODES = ("000", "001", "011", "111")
RECORD = re.compile(r"^fft (\S+) frequency (\S+) periods (\S+) points (\S+) input (\S+)\s*$", re.M)


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise measure.MeasureError(f"{what} is not a number: {word!r}") from None
    if not value > 0:
        raise measure.MeasureError(f"{what} is not positive: {word!r}")
    return value


def count(word, what):
    value = number(word, what)
    if value != int(value):
        raise measure.MeasureError(f"{what} is not a whole number: {word!r}")
    return int(value)


def halves(folder, cases=CASES):
    """Name, input amplitude, the records of v(outp) and v(outn), and periods of every record of the cases that the deck announced."""
    announced = {match[1]: match.groups()[1:] for match in RECORD.finditer(measure.newton_log(folder))}
    wanted = [f"thd_{case}_{index}.txt" for case in cases for index in range(1, len(CODES) + 1)]
    if sorted(announced) != sorted(wanted):
        raise measure.MeasureError(f"the log announces {', '.join(sorted(announced)) or 'no record'}, not {', '.join(wanted)}")
    found = []
    for name in wanted:
        frequency, periods, points, amplitude = announced[name]
        frequency = number(frequency, f"the frequency of {name}")
        periods, points = count(periods, f"the periods of {name}"), count(points, f"the points of {name}")
        amplitude = number(amplitude, f"the input amplitude of {name}")
        columns = measure.read_columns(folder / name, ["time", "v(outp)", "v(outn)"])
        outp, outn = (measure.coherent_record(columns["time"], columns[column], frequency, periods, points) for column in ("v(outp)", "v(outn)"))
        found.append((name, amplitude, outp, outn, periods))
    return found


def records(folder):
    """Name, input amplitude, differential record and periods of every record that the deck announced, centred codes first."""
    return [(name, amplitude, outp - outn, periods) for name, amplitude, outp, outn, periods in halves(folder)]


def sample(environment=os.environ):
    """The mismatch sample that signoff runs, from SIGNOFF_SEED, or None in a nominal run, where it is empty."""
    word = environment.get("SIGNOFF_SEED", "")
    if word == "":
        return None
    if not re.fullmatch(r"[1-9][0-9]*", word):
        raise measure.MeasureError(f"SIGNOFF_SEED is neither empty nor a whole number of 1 or more: {word!r}")
    return int(word)


def figures(folder):
    """thd_db of every record that the deck announced, centred codes first."""
    return [(name, amplitude, measure.thd_db(record, periods)) for name, amplitude, record, periods in records(folder)]


def main():
    try:
        seed = sample()
        found = figures(measure.run_folder())
    except measure.MeasureError as error:
        sys.exit(f"thd post: {error}")

    # a sample carries the pair's own offset, so the applied three-sigma offset would count it twice
    for name, amplitude, value in found:
        case, index = name.removesuffix(".txt").split("_")[1:]
        print(f"code {CODES[int(index) - 1]} {case}, input {amplitude * 1e3:.4g} mV peak")
        if seed is not None and case == "offset":
            print(f"not judged in mismatch sample {seed}: {value:.3f} dB")
            continue
        print(f"thd_db = {value:.3f}")


if __name__ == "__main__":
    main()
