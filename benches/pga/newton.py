import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ganlay import measure  # noqa: E402


def main():
    try:
        measure.newton_log(measure.run_folder())
    except measure.MeasureError as error:
        sys.exit(f"newton post: {error}")
    print("newton post: every operating point converged by plain Newton iteration")


if __name__ == "__main__":
    main()
