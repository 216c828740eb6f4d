"""Shared parts of the scripts that derive specification rows and commit them as generated files."""
import argparse
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "signoff" / "primitives.limits.toml"


def corners(path=CORNERS):
    found = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not found:
        raise SystemExit(f"{path} names no corner")
    return found


def write_or_check(argv, description, default, derive, command):
    """Write the rows that derive() returns to --out, or with --check compare them; returns the exit code."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--check", action="store_true")
    parser.add_argument("--out", type=Path, default=default)
    arguments = parser.parse_args(argv)
    fresh = derive()
    if arguments.check:
        if not arguments.out.is_file() or arguments.out.read_text() != fresh:
            print(f"{arguments.out} differs from a fresh derivation: run {command}")
            return 1
        print(f"{arguments.out} matches a fresh derivation")
        return 0
    arguments.out.write_text(fresh)
    print(f"wrote {arguments.out}")
    return 0
