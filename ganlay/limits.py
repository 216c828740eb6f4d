import numbers

from . import devices, tech
from .errors import ParameterError
from .geometry import on_grid


def size(parameter, value, minimum=None):
    """A size in um: a positive number on the kit's grid and at least the kit's minimum."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(parameter, value, "must be a number in um")
    if value <= 0:
        raise ParameterError(parameter, value, "must be greater than zero")
    if not on_grid(value):
        raise ParameterError(parameter, value, f"must lie on the {tech.grid() * 1000:g} nm grid")
    if minimum is not None and value < minimum - 1e-9:
        raise ParameterError(parameter, value, f"kit minimum is {minimum:g} um")
    return float(value)


def count(parameter, value, allowed):
    if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
        raise ParameterError(parameter, value, f"must be one of {sorted(allowed)}")
    return value


def choice(parameter, value, allowed):
    if value not in allowed:
        raise ParameterError(parameter, value, f"must be one of {', '.join(map(str, allowed))}")
    return value


def device_minimum(pcell, key):
    """A device minimum as the kit's PCell declares it (Wmin, Lmin), in um."""
    import klayout.db as db

    tech.load_device_library()
    declaration = db.Library.library_by_name(devices.LIBRARY).layout().pcell_declaration(pcell)
    for parameter in declaration.get_parameters():
        if parameter.name == key:
            return float(str(parameter.default).rstrip("u"))
    raise tech.KitError(f"{pcell} declares no {key}")
