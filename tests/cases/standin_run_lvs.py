"""Stands in for the kit's run_lvs.py in the tests of scripts/kit_lvs.sh, so that CI never runs the kit's deck.

The CDL's first line names what to print and how to exit: '* standin: FILE EXIT', where FILE is the
path of a file to print, or 'none' for no output.
"""
import sys
from pathlib import Path

netlist = next(argument.split("=", 1)[1] for argument in sys.argv[1:] if argument.startswith("--netlist="))
_, _, fixture, code = Path(netlist).read_text().splitlines()[0].split()
if fixture != "none":
    print(Path(fixture).read_text(), end="")
sys.exit(int(code))
