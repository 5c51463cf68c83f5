"""Measurement errors"""


class RawFileError(ValueError):
    """A raw file that cannot be read as a whole."""


class DecisionError(ValueError):
    """A logic level between the decision margins."""


class ClockEdgeError(ValueError):
    """A clock edge that is missing or runs the wrong way."""
