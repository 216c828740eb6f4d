class ParameterError(ValueError):
    """A primitive parameter outside what the kit or the generator allows."""

    def __init__(self, parameter, value, limit):
        self.parameter = parameter
        self.value = value
        self.limit = limit
        super().__init__(f"{parameter} = {value!r}: {limit}")


class KitError(RuntimeError):
    """The process kit is missing or does not hold what the generators need."""
