"""Hand figures for the switch-resistor segment, with constants read from the kit's ngspice models."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .errors import KitError, ParameterError

# ngspice's default tnom, since the rhigh model card states none
NOMINAL_TEMP = 27.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])"

# sizing rule: the two switches take half the segment at tt, within this much share
SHARE = 0.5
SHARE_TOLERANCE = 0.05

# switch on-resistance at a process corner against tt, as (least, greatest)
SWITCH_SPREAD = {"tt": (1.0, 1.0), "ss": (1.0, 2.5), "ff": (0.4, 1.0)}


@dataclass(frozen=True)
class RhighModel:
    narrowing: float  # drawn minus electrical width, um
    head: float  # one head's resistance times the drawn width, ohm um
    tc1: float
    tc2: float


def models():
    return tech.kit_root() / "libs.tech" / "ngspice" / "models"


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"model file not found: {path}")
    return path.read_text()


def _block(text, start, end, where):
    match = re.search(start + r"(.*?)" + end, text, re.S | re.I | re.M)
    if match is None:
        raise KitError(f"{where} not found")
    return match.group(1)


def _number(block, pattern, where):
    match = re.search(pattern + r"\s*(" + NUMBER + ")", block, re.I | re.M)
    if match is None:
        raise KitError(f"no number for {where}")
    return float(match.group(1))


def sheet_resistance(corner="typ", path=None):
    """rhigh sheet resistance in ohm/sq at one resistor corner of cornerRES.lib."""
    path = Path(path) if path else models() / "cornerRES.lib"
    section = _block(_text(path), rf"^\.lib\s+res_{re.escape(corner)}\s*$", r"^\.endl\b", f"res_{corner} in {path}")
    value = _number(section, r"^\s*\.param\s+rsh_rhigh\s*=", f"rsh_rhigh in res_{corner} of {path}")
    if value <= 0:
        raise KitError(f"rsh_rhigh in res_{corner} of {path} is not positive: {value}")
    return value


def rhigh_model(path=None):
    """Width narrowing, head resistance and temperature coefficients of rhigh, from resistors_mod.lib."""
    path = Path(path) if path else models() / "resistors_mod.lib"
    text = _text(path)
    subcircuit = _block(text, r"^\.subckt\s+rhigh\b", r"^\.ends\s+rhigh\b", f"rhigh subcircuit in {path}")
    card = _block(subcircuit, r"^\.model\s+rmod_rhigh\s+r3_cmc\b", r"(?:^\s*$|\Z)", f"rmod_rhigh in {path}")

    # weff is narrowed once in the subcircuit and again by the card's xw, in um
    narrowing = _number(subcircuit, r"\bweff\s*=\s*w\s*-", f"weff in {path}") * 1e6
    narrowing -= _number(card, r"\bxw\s*=", f"xw of rmod_rhigh in {path}")
    head = _number(subcircuit, r"\brzspec\s*=", f"rzspec in {path}") * 1e6
    tc1 = _number(card, r"\btc1\s*=", f"tc1 of rmod_rhigh in {path}")
    tc2 = _number(card, r"\btc2\s*=", f"tc2 of rmod_rhigh in {path}")
    if narrowing < 0 or head < 0:
        raise KitError(f"rhigh narrowing {narrowing} um or head {head} ohm um is negative in {path}")
    return RhighModel(narrowing, head, tc1, tc2)


def rhigh_resistance(w, l, sheet, model, temp=NOMINAL_TEMP):
    """Body Rsh L / (w - narrowing) plus two heads, with the quadratic temperature law."""
    if w <= model.narrowing:
        raise ParameterError("w", w, f"must exceed the rhigh narrowing of {model.narrowing:g} um")
    if l <= 0:
        raise ParameterError("l", l, "must be greater than zero")
    if sheet <= 0:
        raise ParameterError("sheet", sheet, "must be greater than zero")
    if temp <= -273.15:
        raise ParameterError("temp", temp, "must be above absolute zero")
    delta = temp - NOMINAL_TEMP
    body = sheet * l / (w - model.narrowing)
    heads = 2 * model.head / w
    return (body + heads) * (1 + model.tc1 * delta + model.tc2 * delta * delta)


def extremes(values):
    values = list(values)
    if not values:
        raise ValueError("no values to compare")
    if any(math.isnan(value) for value in values):
        raise ValueError(f"not a number among {values}")
    return min(values), max(values)


def segment_band(resistor_tt, resistor, spread, tolerance=SHARE_TOLERANCE):
    """Least and greatest segment resistance and switch share at one corner.

    At tt the switches take SHARE of the segment within the tolerance, so
    they are resistor_tt * s / (1 - s). At the corner the resistor is
    resistor and the switches move by a factor within spread.
    """
    if not 0 <= tolerance < SHARE:
        raise ParameterError("tolerance", tolerance, f"must lie in [0, {SHARE})")
    if resistor_tt <= 0 or resistor <= 0:
        raise ParameterError("resistor", (resistor_tt, resistor), "must be greater than zero")
    low, high = extremes(spread)
    if low <= 0:
        raise ParameterError("spread", spread, "must be greater than zero")
    resistances, shares = [], []
    for share in (SHARE - tolerance, SHARE + tolerance):
        for factor in (low, high):
            switches = resistor_tt * share / (1 - share) * factor
            resistances.append(resistor + switches)
            shares.append(switches / (resistor + switches))
    return extremes(resistances), extremes(shares)


def outward(least, greatest, step):
    """A band widened to the next multiple of step on each side."""
    if step <= 0:
        raise ParameterError("step", step, "must be greater than zero")
    if least > greatest:
        raise ParameterError("band", (least, greatest), "least exceeds greatest")
    digits = max(0, -math.floor(math.log10(step)) + 1)
    return round(math.floor(least / step + 1e-9) * step, digits), round(math.ceil(greatest / step - 1e-9) * step, digits)
