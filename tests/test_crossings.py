"""Level crossings of the post scripts."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from crossings import crossings  # noqa: E402


def test_rising_and_falling_are_told_apart():
    # a triangle 0 -> 1.2 V over 1 ns and back over 3 ns: 0.6 V at 0.5 ns rising, 2.5 ns falling
    t = np.array([0.0, 1e-9, 4e-9])
    v = np.array([0.0, 1.2, 0.0])
    assert crossings(t, v, 0.6, True) == pytest.approx([0.5e-9])
    assert crossings(t, v, 0.6, False) == pytest.approx([2.5e-9])
    assert crossings(t, v, 0.3, False) == pytest.approx([3.25e-9])


def test_no_crossing_is_empty():
    t = np.array([0.0, 1e-9])
    assert len(crossings(t, np.array([0.0, 0.5]), 0.6, True)) == 0
