from .errors import KitError, ParameterError
from .primitive import Primitive

__all__ = ["KitError", "ParameterError", "Primitive"]
