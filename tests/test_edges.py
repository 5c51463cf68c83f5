"""Edge pairing tests"""

import numpy as np
import pytest

from meldflash import edges


def test_following_pairs_each_start():
    found = edges.following([1.0e-9, 5.0e-9], [0.5e-9, 1.3e-9, 5.2e-9, 9e-9], 1e-9)
    assert np.allclose(found, [1.3e-9, 5.2e-9])


def test_following_skips_earlier_edges():
    found = edges.following([5.0e-9], [5.2e-9, 1.3e-9, 4.9e-9], 1e-9)
    assert np.allclose(found, [5.2e-9])


def test_following_edge_too_late_raises():
    with pytest.raises(ValueError, match="beyond"):
        edges.following([1.0e-9], [2.5e-9], 1e-9)


def test_following_no_edge_raises():
    with pytest.raises(ValueError, match="no edge"):
        edges.following([1.0e-9, 5.0e-9], [1.3e-9], 1e-9)


def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0])
    trace = np.array([0.0, 1.0, 0.0])
    assert np.allclose(edges.crossings(time, trace, 0.5, "rising"), [0.5])
    assert np.allclose(edges.crossings(time, trace, 0.5, "falling"), [1.5])
