"""Registered codes"""

import numpy as np

from meldflash import edges

__all__ = ["INVALID", "read_codes"]

INVALID = edges.UNDECIDED


def read_codes(time, bits, instants, vdd, margin=0.1):
    """Binary codes of bit traces, most significant first, at the given instants.

    A code with a bit between the margins is INVALID.
    """
    found = edges.levels(time, bits, instants, vdd, margin)
    weights = 1 << np.arange(found.shape[1] - 1, -1, -1)
    return np.where((found != edges.UNDECIDED).all(axis=1), found @ weights, INVALID)
