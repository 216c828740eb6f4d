"""Mismatch hand figures for the mirror, the resistor string and the pair, from the kit's ngspice mismatch data."""
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

from . import hand
from .errors import KitError, ParameterError
from .hand import NUMBER, _block, _number, _text

PREFIXES = {"n": "sg13g2_hv_nmos", "p": "sg13g2_hv_pmos"}
SUBCIRCUITS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
RESISTORS = ("rhigh", "rppd")

# q/kT at the nominal temperature, the weak-inversion ceiling of gm/Id
BOLTZMANN_OVER_Q = 8.617333e-5
GM_OVER_ID_CEILING = 1 / (BOLTZMANN_OVER_Q * (hand.NOMINAL_TEMP + 273.15))


@dataclass(frozen=True)
class MosMismatch:
    vt: float  # threshold sigma of one instance times sqrt(W L), V um
    mobility: float  # relative mobility sigma times sqrt(W L), um
    width: float  # width sigma of one instance, um
    length: float  # length sigma of one instance, um


@dataclass(frozen=True)
class ResistorMismatch:
    sheet: float  # ohm/sq
    widen: float  # subcircuit width minus drawn width, um
    xw: float  # model width minus subcircuit width, um
    head: float  # one head's resistance times the drawn width, ohm um
    rsh: float  # relative sheet sigma times sqrt(W L), % um
    w: float  # width sigma times sqrt(L), um^1.5
    l: float  # length sigma times sqrt(W), um^1.5
    effective: bool = False  # sw_mmgeo: geometry of the sigmas from effective sizes


def _positive(value, where):
    if not value > 0:
        raise KitError(f"{where} is not positive: {value}")
    return value


def _squeezed(text):
    return re.sub(r"\s+", "", text).lower()


# kit data
def mos_mismatch(kind, path=None, model_path=None):
    """Per-instance sigmas of sg13_hv_nmos or sg13_hv_pmos from the moshv mismatch libraries."""
    if kind not in PREFIXES:
        raise ParameterError("kind", kind, f"must be one of {', '.join(PREFIXES)}")
    prefix = PREFIXES[kind]
    path = Path(path) if path else hand.models() / "sg13g2_moshv_mismatch.lib"
    model_path = Path(model_path) if model_path else hand.models() / "sg13g2_moshv_mod_mismatch.lib"
    text = _text(path)
    values = {}
    for name in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
        where = f"{prefix}_{name} in {path}"
        values[name] = _positive(_number(text, rf"^\s*\.param\s+{prefix}_{name}\s*=", where), where)

    # the sigmas are only meaningful with the scaling that the model file applies
    subcircuit = _squeezed(_block(_text(model_path), rf"^\.subckt\s+{SUBCIRCUITS[kind]}\b",
                                  rf"^\.ends\b", f"{SUBCIRCUITS[kind]} subcircuit in {model_path}"))
    applied = {
        "delvto_mm": f"delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),",
        "factuo_mm": f"factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),",
        "dw_mm": f"w='agauss(w,{prefix}_dw_mm,",
        "dl_mm": f"l='agauss(l,{prefix}_dl_mm,",
    }
    for name, form in applied.items():
        if form not in subcircuit:
            raise KitError(f"{model_path} does not apply {prefix}_{name} as {form}...)")
    return MosMismatch(values["delvto_mm"], values["factuo_mm"], values["dw_mm"] * 1e6, values["dl_mm"] * 1e6)


def sheet_resistance(model, corner="typ", path=None):
    if model not in RESISTORS:
        raise ParameterError("model", model, f"must be one of {', '.join(RESISTORS)}")
    path = Path(path) if path else hand.models() / "cornerRES.lib"
    section = _block(_text(path), rf"^\.lib\s+res_{re.escape(corner)}\s*$", r"^\.endl\b", f"res_{corner} in {path}")
    where = f"rsh_{model} in res_{corner} of {path}"
    return _positive(_number(section, rf"^\s*\.param\s+rsh_{model}\s*=", where), where)


def resistor_mismatch(model, corner="typ", path=None, corner_path=None):
    """Geometry and local-variation data of rhigh or rppd from the resistor mismatch library."""
    sheet = sheet_resistance(model, corner, corner_path)
    path = Path(path) if path else hand.models() / "resistors_mod_mismatch.lib"
    subcircuit = _block(_text(path), rf"^\.subckt\s+{model}\b", rf"^\.ends\s+{model}\b", f"{model} subcircuit in {path}")
    instance = re.search(r"^\s*N\w+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)(.*?)(?=^\.model|\Z)", subcircuit, re.S | re.M | re.I)
    if instance is None:
        raise KitError(f"no r3_cmc instance in the {model} subcircuit of {path}")
    card_name, switches = instance.group(1), _squeezed(instance.group(2))

    # the instance must draw its own deviations for mismatch to act at all
    for form in ("sw_mman=1", "nsmm_rsh='gauss(", "nsmm_w='gauss(", "nsmm_l='gauss("):
        if form not in switches:
            raise KitError(f"the {model} instance in {path} does not set {form}")
    card = _block(subcircuit, rf"^\.model\s+{card_name}\s+r3_cmc\b", r"(?:^\s*$|\Z)", f"{card_name} in {path}")

    where = f"{model} in {path}"
    widen = _number(subcircuit, r"\bweff\s*=\s*w\s*(?=[-+])", f"weff of {where}") * 1e6
    head = _positive(_number(subcircuit, r"\brzspec\s*=", f"rzspec of {where}") * 1e6, f"rzspec of {where}")
    xw = _number(card, r"\bxw\s*=", f"xw of {where}")
    sigmas = [_positive(_number(card, rf"\b{name}\s*=", f"{name} of {where}"), f"{name} of {where}")
              for name in ("smm_rsh", "smm_w", "smm_l")]
    effective = re.search(r"\bsw_mmgeo\s*=\s*1\b", card) is not None
    return ResistorMismatch(sheet, widen, xw, head, *sigmas, effective)


# parameter checks
def _size(parameter, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
        raise ParameterError(parameter, value, "must be greater than zero")
    return float(value)


def _count(parameter, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ParameterError(parameter, value, f"must be a whole number of at least {least}")
    return value


def _gm_over_id(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < GM_OVER_ID_CEILING:
        raise ParameterError("gm_over_id", value, f"must lie between 0 and q/kT, {GM_OVER_ID_CEILING:.2f} /V")
    return float(value)


# MOS hand sigmas
@dataclass(frozen=True)
class OperatingPoint:
    """gm/Id of a finger, and the change of its gate voltage at fixed current per um of width and of length.

    Without slopes the current factor is taken as W / L, so a width step
    moves the gate voltage by -1 / (gm/Id W) per um and a length step by
    1 / (gm/Id L) per um.
    """

    gm_over_id: float
    width_slope: float = None  # V/um
    length_slope: float = None  # V/um

    def __post_init__(self):
        _gm_over_id(self.gm_over_id)
        if (self.width_slope is None) != (self.length_slope is None):
            raise ParameterError("length_slope", self.length_slope, "must be given together with width_slope")


def finger_sigmas(data, w, l, point=None):
    """Threshold sigma (V) and relative current-factor sigma of one single-finger instance of w x l um."""
    w, l = _size("w", w), _size("l", l)
    area = w * l
    if point is None or point.width_slope is None:
        width, length = data.width / w, data.length / l
    else:
        width = point.gm_over_id * point.width_slope * data.width
        length = point.gm_over_id * point.length_slope * data.length
    beta = math.sqrt(data.mobility ** 2 / area + width ** 2 + length ** 2)
    return data.vt / math.sqrt(area), beta


def mirror_sigma(data, w, l, reference, output, point):
    """Relative sigma of Iout / (ratio Iref) with both drains at one voltage.

    reference and output count single-finger instances of w x l. Each
    finger's current moves by its current-factor deviation less gm/Id
    times its threshold deviation, and a device's is the mean over its fingers.
    """
    reference, output = _count("reference", reference), _count("output", output)
    vt, beta = finger_sigmas(data, w, l, point)
    return math.sqrt(((point.gm_over_id * vt) ** 2 + beta ** 2) * (1 / reference + 1 / output))


def offset_sigma(data, w, l, fingers, point):
    """Sigma of the gate-voltage difference (V) that equalises the drain currents of a pair of fingers devices."""
    fingers = _count("fingers", fingers)
    vt, beta = finger_sigmas(data, w, l, point)
    return math.sqrt(2 / fingers * (vt ** 2 + (beta / point.gm_over_id) ** 2))


# resistor hand sigmas
def resistor_sigma(data, w, l):
    """Relative sigma of one resistor of drawn w x l um, heads included; the heads do not vary."""
    w, l = _size("w", w), _size("l", l)
    inner = w + data.widen
    width = inner + data.xw
    if inner <= 0 or width <= 0:
        raise ParameterError("w", w, f"must exceed the narrowing of {-min(data.widen, data.widen + data.xw):g} um")
    body = data.sheet * l / width
    heads = 2 * data.head / w
    across, along = (width, l) if data.effective else (inner, l)
    sheet = data.rsh / 100 / math.sqrt(across * along)
    narrow = data.w / math.sqrt(along) / width
    short = data.l / math.sqrt(across) / l
    return math.sqrt(sheet ** 2 + narrow ** 2 + short ** 2) * body / (body + heads)


def tap_sigma(sigma_r, k, n):
    """Sigma of V(tk) / V(tN) for N equal segments of relative sigma sigma_r."""
    n = _count("n", n, 2)
    k = _count("k", k)
    if k >= n:
        raise ParameterError("k", k, f"must lie below n = {n}")
    if isinstance(sigma_r, bool) or not isinstance(sigma_r, (int, float)) or not sigma_r >= 0:
        raise ParameterError("sigma_r", sigma_r, "must be zero or more")
    return sigma_r * math.sqrt(k * (n - k) / n ** 3)


def normalised_tap_sigma(sigma_r, k, n):
    """Sigma of V(tk) / V(tN) over its nominal k / N."""
    return tap_sigma(sigma_r, k, n) * n / k


# limits over samples
def coverage(samples, probability):
    """The z for which every one of samples normal draws lies within z sigma with the given probability."""
    samples = _count("samples", samples)
    if isinstance(probability, bool) or not isinstance(probability, (int, float)) or not 0 < probability < 1:
        raise ParameterError("probability", probability, "must lie between 0 and 1")
    each = probability ** (1 / samples)
    return NormalDist().inv_cdf((1 + each) / 2)


# operating point
def operating_point(kind, w, l, current, gate=None, drain=None, supply=3.3, process="tt", step=0.002):
    """gm/Id and gate-voltage slopes of one single-finger instance, from the kit's model at the nominal temperature.

    With gate None the finger is diode connected, its source on the rail
    (ground for n, supply for p) and current fed into its drain. Otherwise
    its gate and drain sit at those voltages and current leaves its source.
    The slopes come from two more fingers, step um wider and step um longer.
    """
    if kind not in SUBCIRCUITS:
        raise ParameterError("kind", kind, f"must be one of {', '.join(SUBCIRCUITS)}")
    w, l, current = _size("w", w), _size("l", l), _size("current", current)
    supply, step = _size("supply", supply), _size("step", step)
    if (gate is None) != (drain is None):
        raise ParameterError("drain", drain, "must be given together with gate")
    subcircuit = SUBCIRCUITS[kind]
    rail = 0 if kind == "n" else supply
    lines = [f"{subcircuit} operating point",
             f".lib {hand.models() / 'cornerMOShv.lib'} mos_{process}",
             f".temp {hand.NOMINAL_TEMP:g}",
             f"Vrail rail 0 {rail:g}"]
    if gate is not None:
        lines += [f"Vg g 0 {gate:g}", f"Vd d 0 {drain:g}"]
    for index, (width, length) in enumerate(((w, l), (w + step, l), (w, l + step)), 1):
        device = f"{subcircuit} w={width:.6g}u l={length:.6g}u ng=1"
        if gate is None:
            feed = f"0 d{index}" if kind == "n" else f"d{index} 0"
            lines += [f"X{index} d{index} d{index} rail rail {device}", f"I{index} {feed} {current:g}"]
        else:
            feed = f"s{index} 0" if kind == "n" else f"0 s{index}"
            lines += [f"X{index} d g s{index} rail {device}", f"I{index} {feed} {current:g}"]
    probe = f"@n.x1.n{subcircuit}"
    node = "d" if gate is None else "s"
    lines += [".control", "set numdgt=12", "op", f"let gm = {probe}[gm]", f"let ids = {probe}[ids]",
              *(f"let v{index} = v({node}{index})" for index in (1, 2, 3)), "print gm ids v1 v2 v3", ".endc", ".end"]
    printed = _ngspice("\n".join(lines) + "\n")
    found = {name: float(value) for name, value in re.findall(rf"^(?:\w+\.)?(gm|ids|v1|v2|v3) = ({NUMBER})\s*$", printed, re.M)}
    if set(found) != {"gm", "ids", "v1", "v2", "v3"}:
        raise KitError(f"ngspice printed no operating point of {subcircuit}:\n{printed[-1500:]}")
    gm, ids = found["gm"], abs(found["ids"])
    if not gm > 0 or abs(ids / current - 1) > 1e-3:
        raise KitError(f"{subcircuit} did not reach its operating point: gm {gm}, ids {ids} for {current}")

    # gate-source voltage of each finger, positive for both kinds
    if gate is None:
        swing = [abs(found[f"v{index}"] - rail) for index in (1, 2, 3)]
    else:
        swing = [abs(gate - found[f"v{index}"]) for index in (1, 2, 3)]
    return OperatingPoint(gm / ids, (swing[1] - swing[0]) / step, (swing[2] - swing[0]) / step)


def _ngspice(deck):
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    start = hand.models().parent / ".spiceinit"
    if not start.is_file():
        raise KitError(f"ngspice start-up file not found: {start}")
    with tempfile.TemporaryDirectory(prefix="ganlay-op-") as folder:
        shutil.copyfile(start, Path(folder) / ".spiceinit")
        (Path(folder) / "op.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                             env=environment)
    if run.returncode != 0 or re.search(r"^\s*(error|fatal)\b", run.stdout + run.stderr, re.I | re.M):
        raise KitError(f"ngspice failed on the operating point:\n{(run.stdout + run.stderr)[-1500:]}")
    return run.stdout
