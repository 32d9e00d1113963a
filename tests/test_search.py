import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.oscillator import LinearOscillator  # noqa: E402
from model.search import RESOLUTION, nearest_code  # noqa: E402


def linear(f0=24.0, step=0.25):
    return lambda code: f0 + step * code


def counts(steps):
    """A count curve from its 63 steps: count(0) = 1000."""
    values = [1000]
    for step in steps:
        values.append(values[-1] + step)
    return lambda code: values[code]


def carry(step=10, jump=25):
    """Equal steps except a large one at the 31 -> 32 carry."""
    return counts([jump if code == 31 else step for code in range(63)])


def ends(first=20, last=20, step=10):
    """Equal steps except at the code ends (0 -> 1 and 62 -> 63)."""
    return counts([first] + [step] * 61 + [last])


def run(f, target):
    calls = []

    def measure(code):
        calls.append(code)
        return f(code)

    code, value, error, seen = nearest_code(measure, target)
    assert value == f(code) and list(seen) == calls
    return code, error, calls


def nearest(f, target):
    return min(range(64), key=lambda code: (abs(f(code) - target), code))


def bracket_lsb(f, target):
    """The step between the codes either side of the target, 0 -> 1 or 62 -> 63 past the ends."""
    lower = max([code for code in range(64) if f(code) <= target], default=0)
    return f(63) - f(62) if lower == 63 else f(lower + 1) - f(lower)


# NEAREST CODE
def test_every_code_exactly():
    f = linear()
    for code in range(64):
        assert run(f, f(code))[:2] == (code, False)


def test_nearest_not_below():
    # 0.7 LSB above code 20: the six windows end on 20, and 21 is nearer
    assert run(linear(), 24.0 + 0.25 * 20.7)[:2] == (21, False)


def test_just_below_half():
    assert run(linear(), 24.0 + 0.25 * 20.4)[:2] == (20, False)


def test_tie_to_the_lower_code():
    f = counts([10] * 63)
    assert run(f, 1205)[:2] == (20, False)
    assert run(f, 1005)[:2] == (0, False)
    assert run(f, 1615)[:2] == (61, False)
    assert run(f, 1625)[:2] == (62, False)


def test_one_count_from_the_tie_both_ways():
    f = counts([10] * 63)
    assert run(f, 1204)[0] == 20
    assert run(f, 1206)[0] == 21
    assert run(f, 1004)[0] == 0
    assert run(f, 1006)[0] == 1


def test_unequal_steps_at_the_carry():
    f = carry()
    # f(31) = 1310, f(32) = 1335
    assert run(f, 1322)[:2] == (31, False)
    assert run(f, 1323)[:2] == (32, False)
    assert run(f, 1310 + 25)[:2] == (32, False)


# WINDOWS
def test_at_most_seven_windows_and_seven_only_at_code_0():
    f = linear()
    for k in range(-40, 670):
        target = 24.0 + 0.025 * k
        code, _, calls = run(f, target)
        kept_none = f(1) > target
        assert len(calls) == (7 if kept_none else 6)
        assert len(set(calls)) == len(calls)
        if kept_none:
            assert calls[-1] == 0


def test_six_windows_msb_first():
    _, _, calls = run(linear(), 24.0 + 0.25 * 39.2)
    assert calls == [32, 48, 40, 36, 38, 39]


# CODE 63
def test_target_above_code_63():
    code, error, _ = run(linear(), 24.0 + 0.25 * 63 + 1.0)
    assert (code, error) == (63, True)


def test_code_63_lsb_is_the_last_step():
    # the 62 -> 63 step is 30 counts, the others 10: f(63) = 1650
    f = ends(first=10, last=30)
    assert run(f, 1650 + 29)[:2] == (63, False)
    assert run(f, 1650 + 30)[:2] == (63, False)
    assert run(f, 1650 + 31)[:2] == (63, True)
    # the other order: a last step smaller than the others, f(63) = 2252
    f = ends(first=20, last=12, step=20)
    assert run(f, 2252 + 12)[:2] == (63, False)
    assert run(f, 2252 + 13)[:2] == (63, True)


# CODE 0
def test_target_below_code_0():
    code, error, calls = run(linear(), 24.0 - 1.0)
    assert (code, error) == (0, True) and calls[-1] == 0 and len(calls) == 7


def test_half_an_lsb_below_code_0():
    assert run(linear(), 24.0 - 0.1)[:2] == (0, False)


def test_code_0_lsb_is_the_first_step():
    f = ends(first=30, last=10)
    assert run(f, 1000 - 30)[:2] == (0, False)
    assert run(f, 1000 - 31)[:2] == (0, True)
    f = ends(first=12, last=20, step=20)
    assert run(f, 1000 - 12)[:2] == (0, False)
    assert run(f, 1000 - 13)[:2] == (0, True)


# SWEEPS
@pytest.mark.parametrize("curve", [counts([10] * 63), carry(), carry(step=10, jump=3),
                                   ends(first=25, last=4)])
def test_every_target_of_a_sweep(curve):
    for target in range(curve(0) - 40, curve(63) + 60):
        code, error, calls = run(curve, target)
        best = nearest(curve, target)
        assert code == best, target
        lsb = bracket_lsb(curve, target)
        assert error == (abs(curve(best) - target) > lsb or lsb < RESOLUTION), target
        assert len(calls) <= 7


# RESOLUTION
def test_steps_of_9_counts_are_not_trusted():
    assert RESOLUTION == 10
    assert run(counts([9] * 63), 1000 + 9 * 20)[:2] == (20, True)
    assert run(counts([10] * 63), 1000 + 10 * 20)[:2] == (20, False)


def test_only_the_final_neighbours_step_counts():
    # 5 counts from 0 to 1 and from 62 to 63, 20 elsewhere: f(1) = 1005, f(40) = 1785
    f = ends(first=5, last=5, step=20)
    assert run(f, 1785)[:2] == (40, False)
    assert run(f, 1005)[:2] == (1, False)
    assert run(f, 1003)[:2] == (1, True)
    assert run(f, 1000)[:2] == (0, True)
    assert run(f, 1005 + 61 * 20)[:2] == (62, True)
    assert run(f, 1005 + 61 * 20 + 5)[:2] == (63, True)


def test_step_at_the_result_in_both_orders():
    # 9 then 11 counts from code 19 to 21, and 11 then 9
    f = counts([20] * 19 + [9, 11] + [20] * 42)
    assert run(f, f(19))[:2] == (19, True)
    assert run(f, f(20))[:2] == (20, False)
    f = counts([20] * 19 + [11, 9] + [20] * 42)
    assert run(f, f(19))[:2] == (19, False)
    assert run(f, f(20))[:2] == (20, True)


def test_a_window_of_4_cycles_is_not_trusted():
    # tt at a 4 MHz reference: a window of 4 cycles counts 25 to 39, under one count a step
    osc = LinearOscillator(36.7e3, tuple(410.0 * 2 ** bit for bit in range(6)), 297e-15, 1.8e-9)
    for target in range(20, 45):
        assert run(lambda code: round(osc.frequency(code) * 4 / 4e6), target)[1]
    code, _, error, _ = nearest_code(lambda code: round(osc.frequency(code) * 256 / 4e6), 2048)
    assert (code, error) == (39, False)


def test_frequencies_carry_no_resolution_rule():
    f = counts([9] * 63)
    assert run(lambda code: float(f(code)), 1000.0 + 9 * 20)[:2] == (20, False)
    assert run(f, 1000 + 9 * 20)[:2] == (20, True)


def test_frequency_of_the_model():
    osc = LinearOscillator(36.7e3, tuple(410.0 * 2 ** bit for bit in range(6)), 297e-15, 1.8e-9)
    code, freq, error, seen = nearest_code(osc.frequency, 32e6)
    assert code == 39 and not error and freq == osc.frequency(39)
    assert abs(freq / 32e6 - 1) < 0.004


# GARBLED INPUT
@pytest.mark.parametrize("bits", [5, 7, 0])
def test_wrong_bit_count(bits):
    calls = []
    with pytest.raises(ValueError):
        nearest_code(lambda code: calls.append(code) or 1.0, 1.0, bits=bits)
    assert calls == []


@pytest.mark.parametrize("bad", [None, "2048", math.nan, True, [2048]])
def test_measure_not_a_number(bad):
    with pytest.raises(ValueError):
        nearest_code(lambda code: bad if code == 16 else 1000 + 10 * code, 1100)


@pytest.mark.parametrize("target", [None, math.nan, "32e6"])
def test_target_not_a_number(target):
    with pytest.raises(ValueError):
        nearest_code(linear(), target)


def test_falling_curve():
    with pytest.raises(ValueError):
        nearest_code(lambda code: 2000 - code, 1990)


def test_curve_falling_at_one_code():
    # code 40 reads below code 32, both kept
    f = counts([10] * 63)
    with pytest.raises(ValueError):
        nearest_code(lambda code: f(code) - 100 if code == 40 else f(code), 1395)


def test_code_outside_the_trim_raises_in_the_model():
    osc = LinearOscillator(36.7e3, tuple(410.0 * 2 ** bit for bit in range(6)), 297e-15, 1.8e-9)
    with pytest.raises(ValueError):
        nearest_code(osc.frequency, 32e6, bits=7)
    with pytest.raises(ValueError):
        osc.frequency(64)
