import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ganlay import measure  # noqa: E402


def main():
    try:
        notes = measure.fallbacks(measure.run_log(measure.run_folder()))
    except measure.MeasureError as error:
        sys.exit(f"op post: {error}")
    if notes:
        sys.exit(f"op post: ngspice fell back from plain Newton iteration: {notes[0]}")
    print("op post: every operating point converged by plain Newton iteration")


if __name__ == "__main__":
    main()
