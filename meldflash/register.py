"""Registered codes"""

import numpy as np

from meldflash import edges

__all__ = ["INVALID", "read_codes"]

INVALID = -1


def read_codes(time, bits, instants, vdd, margin=0.1):
    """Binary codes of bit traces, most significant first, at the given instants.

    A code with a bit between the margins is INVALID.
    """
    if not 0 < margin < 0.5:
        raise ValueError(f"margin must lie between 0 and 0.5, got {margin}")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    bits = list(bits)
    if not bits:
        raise ValueError("no bit traces")

    # sample every bit, one row per instant
    levels = np.stack([np.atleast_1d(edges.value_at(time, trace, instants)) for trace in bits], axis=1)
    high = levels > (1 - margin) * vdd
    low = levels < margin * vdd

    # weigh the bits and mark undecided codes
    weights = 1 << np.arange(len(bits) - 1, -1, -1)
    codes = high.astype(int) @ weights
    return np.where((high | low).all(axis=1), codes, INVALID)
