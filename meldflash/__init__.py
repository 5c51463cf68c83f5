"""meldflash measurements"""

from meldflash.errors import ClockEdgeError, DecisionError, RawFileError

__all__ = ["ClockEdgeError", "DecisionError", "RawFileError"]
