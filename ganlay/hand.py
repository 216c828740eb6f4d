"""Hand formulas for the switch-resistor segment, with constants read from the kit's ngspice models."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .errors import KitError, ParameterError

ZERO_CELSIUS = 273.15

# ngspice's default tnom; the rhigh model card states none of its own
NOMINAL_TEMP = 27.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])"


@dataclass(frozen=True)
class RhighModel:
    narrowing: float  # drawn minus electrical width, um
    head: float  # resistance of one head times the drawn width, ohm um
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
        raise KitError(f"no numeric {where}")
    return float(match.group(1))


def sheet_resistance(corner="typ", path=None):
    """rhigh sheet resistance in ohm/sq at a resistor corner of cornerRES.lib."""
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

    # weff is narrowed once in the subcircuit and again by the model's xw (um)
    narrowing = _number(subcircuit, r"\bweff\s*=\s*w\s*-", f"weff in {path}") * 1e6
    narrowing -= _number(card, r"\bxw\s*=", f"xw of rmod_rhigh in {path}")
    head = _number(subcircuit, r"\brzspec\s*=", f"rzspec in {path}") * 1e6
    tc1 = _number(card, r"\btc1\s*=", f"tc1 of rmod_rhigh in {path}")
    tc2 = _number(card, r"\btc2\s*=", f"tc2 of rmod_rhigh in {path}")
    if narrowing < 0 or head < 0:
        raise KitError(f"rhigh narrowing {narrowing} um or head {head} ohm um is negative in {path}")
    return RhighModel(narrowing, head, tc1, tc2)


def mobility_exponent(path=None):
    """STBETO and the reference temperature TR of the sg13_hv_nmos PSP card."""
    path = Path(path) if path else models() / "sg13g2_moshv_parm.lib"
    card = _block(_text(path), r"^\.model\s+sg13g2_hv_nmos_psp\s", r"(?=^\.model\b|\Z)", f"sg13g2_hv_nmos_psp in {path}")
    exponent = _number(card, r"\bstbeto\s*=", f"stbeto in {path}")
    reference = _number(card, r"\btr\s*=", f"tr in {path}")
    if exponent <= 0:
        raise KitError(f"stbeto in {path} is not positive: {exponent}")
    return exponent, reference


def _kelvin(temp):
    if temp <= -ZERO_CELSIUS:
        raise ParameterError("temp", temp, "must be above absolute zero")
    return temp + ZERO_CELSIUS


def resistor_temperature_factor(model, temp):
    _kelvin(temp)
    delta = temp - NOMINAL_TEMP
    return 1 + model.tc1 * delta + model.tc2 * delta * delta


def rhigh_resistance(w, l, sheet, model, temp=NOMINAL_TEMP):
    """Body Rsh L / (w - narrowing) plus two heads, scaled by the quadratic temperature law."""
    if w <= model.narrowing:
        raise ParameterError("w", w, f"must exceed the rhigh narrowing of {model.narrowing:g} um")
    if l <= 0:
        raise ParameterError("l", l, "must be greater than zero")
    if sheet <= 0:
        raise ParameterError("sheet", sheet, "must be greater than zero")
    body = sheet * l / (w - model.narrowing)
    heads = 2 * model.head / w
    return (body + heads) * resistor_temperature_factor(model, temp)


def switch_temperature_bounds(temp, exponent, reference=NOMINAL_TEMP):
    """Least and greatest factor on the switch on-resistance from the reference temperature to temp.

    Mobility alone scales it by (T/TR)^exponent. The threshold falls as the
    temperature rises and cancels part of that, so the true factor lies
    between 1 and the mobility term.
    """
    mobility = (_kelvin(temp) / _kelvin(reference)) ** exponent
    return extremes([1.0, mobility])


def share(switches, resistor):
    """Fraction of the segment resistance taken by the two switches together."""
    if switches < 0 or resistor < 0 or switches + resistor <= 0:
        raise ParameterError("share", (switches, resistor), "resistances must be positive")
    return switches / (switches + resistor)


def extremes(values):
    values = list(values)
    if not values:
        raise ValueError("no values to compare")
    if any(math.isnan(value) for value in values):
        raise ValueError(f"not a number among {values}")
    return min(values), max(values)


def segment_band(resistor_tt, resistor, spread, tolerance):
    """Least and greatest segment resistance and switch share at one corner.

    The sizing rule makes the two switches equal to the resistor at tt,
    within the tolerance. spread bounds their ratio from tt to this corner.
    """
    if not 0 <= tolerance < 1:
        raise ParameterError("tolerance", tolerance, "must lie in [0, 1)")
    low, high = extremes(spread)
    if low <= 0:
        raise ParameterError("spread", spread, "must be positive")
    resistances, shares = [], []
    for ratio in (1 - tolerance, 1 + tolerance):
        for factor in (low, high):
            switches = ratio * resistor_tt * factor
            resistances.append(resistor + switches)
            shares.append(share(switches, resistor))
    return extremes(resistances), extremes(shares)


def outward(least, greatest, step):
    """A band rounded outward to a multiple of step."""
    if step <= 0:
        raise ParameterError("step", step, "must be greater than zero")
    if least > greatest:
        raise ParameterError("band", (least, greatest), "least exceeds greatest")
    digits = max(0, -math.floor(math.log10(step)) + 1)
    return round(math.floor(least / step + 1e-9) * step, digits), round(math.ceil(greatest / step - 1e-9) * step, digits)
