"""Project errors."""


class SuviraError(Exception):
    """An error that stops a command with a message and no traceback."""


class KitError(SuviraError):
    """A kit file is missing or can't be read."""


class ExtractionError(SuviraError):
    """Magic or OpenRCX failed, or its output could not be parsed."""


class SolverError(SuviraError):
    """The field solver was given a geometry it can't solve."""


class GateError(SuviraError):
    """A gate's input is missing or inconsistent."""
