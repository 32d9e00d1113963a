"""The drift bench's largest move over the grid."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from drift import largest_move, tag  # noqa: E402


def test_largest_move_either_sign_and_order():
    low_first = {(27, 1.2): 32.0, (-40, 1.08): 31.36, (85, 1.32): 32.32}   # -2 %, +1 %
    high_first = {(27, 1.2): 32.0, (-40, 1.08): 32.64, (85, 1.32): 31.68}  # +2 %, -1 %
    assert largest_move(low_first, (27, 1.2)) == pytest.approx(2.0, rel=1e-9)
    assert largest_move(high_first, (27, 1.2)) == pytest.approx(2.0, rel=1e-9)


def test_nominal_missing_or_zero_fails():
    with pytest.raises(KeyError):
        largest_move({(85, 1.32): 32.0}, (27, 1.2))
    with pytest.raises(ValueError):
        largest_move({(27, 1.2): 0.0, (85, 1.32): 32.0}, (27, 1.2))


def test_tags_are_names():
    assert tag(-40, 1.08) == "tm40_v1p08" and tag(27, 1.2) == "t27_v1p2"
