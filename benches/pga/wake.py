import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ganlay import measure  # noqa: E402

CODES = ("000", "001", "011", "111")
BAND_DB = 0.2
BAND_V = 0.01
START_V = 1e-3
RECORD = re.compile(r"^settle (\S+) final_diff (\S+) final_cm (\S+) down_diff (\S+) down_cm (\S+)\s*$", re.M)


def number(word, what):
    try:
        return float(word)
    except ValueError:
        raise measure.MeasureError(f"{what} is not a number: {word!r}") from None


def figures(folder):
    """The start and settling of every record that the deck announced, in code order."""
    log = measure.newton_log(folder)
    records = {match[1]: match.groups()[1:] for match in RECORD.finditer(log)}
    wanted = [f"wake_{index}.txt" for index in range(1, len(CODES) + 1)]
    if sorted(records) != sorted(wanted):
        raise measure.MeasureError(f"the log announces {', '.join(sorted(records)) or 'no record'}, not {', '.join(wanted)}")
    found = []
    for name in wanted:
        final_diff, final_cm, down_diff, down_cm = (number(word, f"a value of {name}") for word in records[name])
        columns = measure.read_columns(folder / name, ["time", "v(outp)", "v(outn)"])
        diff = columns["v(outp)"] - columns["v(outn)"]
        cm = (columns["v(outp)"] + columns["v(outn)"]) / 2

        # a run that starts enabled shows no wake-up
        try:
            measure.check_start(diff, cm, down_diff, down_cm, START_V)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name} does not start powered down: {error}") from None
        result = measure.settling(columns["time"], diff, cm, final_diff, final_cm, BAND_DB, BAND_V)
        if result.time <= 0:
            raise measure.MeasureError(f"{name} starts inside the bands, so it shows no wake-up")
        found.append((diff[0], cm[0], result))
    return found


def main():
    try:
        found = figures(measure.run_folder())
    except measure.MeasureError as error:
        sys.exit(f"wake post: {error}")
    for code, (diff, cm, result) in zip(CODES, found):
        print(f"code {code}: starts powered down at {diff * 1e3:.3g} mV differential and {cm:.4g} V common mode")
        print(f"code {code}: last tenth within {result.diff_db:.3g} dB and {result.cm_v * 1e3:.3g} mV of final")
        print(f"settle_ns = {result.time * 1e9:.2f}" if result.settled else "settle_ns = unsettled")


if __name__ == "__main__":
    main()
