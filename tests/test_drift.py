"""The drift bench's largest move over the grid."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from drift import largest_move, pushing, tag, worst_error  # noqa: E402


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


def test_pushing_is_the_steepest_supply_slope():
    # at 27 C: +0.24 MHz over 0.24 V on 32 MHz = 3.125 %/V; at 85 C: -0.48 MHz, 6.25 %/V
    grid = {(27, 1.08): 31.88, (27, 1.2): 32.0, (27, 1.32): 32.12,
            (85, 1.32): 31.76, (85, 1.2): 32.0, (85, 1.08): 32.24}
    assert pushing(grid, (27, 1.2)) == pytest.approx(6.25, rel=1e-9)
    flipped = {(t, v): 64.0 - f for (t, v), f in grid.items()}
    assert pushing(flipped, (27, 1.2)) == pytest.approx(6.25, rel=1e-9)


def test_pushing_needs_two_supplies():
    with pytest.raises(ValueError):
        pushing({(27, 1.2): 32.0, (85, 1.2): 31.9, (85, 1.32): 32.0}, (27, 1.2))


def test_worst_error_scales_the_grid_to_the_fine_nominal():
    # the grid's nominal reads 31.90 at the coarse step, the fine window 32.16 (+0.5 %);
    # the grid's lowest point is 2 % under its nominal: 32.16 * 0.98 / 32 - 1 = -1.51 %
    grid = {(27, 1.2): 31.90, (-40, 1.08): 31.90 * 0.98, (85, 1.32): 31.90 * 1.002}
    assert worst_error(grid, (27, 1.2), 32.16, 32.0) == pytest.approx(1.51, abs=1e-6)
    high = {(27, 1.2): 31.90, (-40, 1.08): 31.90 * 1.01, (85, 1.32): 31.90 * 0.998}
    assert worst_error(high, (27, 1.2), 32.16, 32.0) == pytest.approx(100 * (32.16 * 1.01 / 32 - 1), rel=1e-9)
    with pytest.raises(ValueError):
        worst_error(grid, (27, 1.2), 0.0, 32.0)
