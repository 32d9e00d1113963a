"""The seven-window nearest-code search (benches/search.py) on made-up frequency curves.

The cases are those the review asks of the search (design review R4): a target above f(63),
below f(0), half an LSB between two codes, exactly on a code; and at most seven windows.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from search import nearest_code  # noqa: E402


def curve(f0=24.0, step=0.25):
    """f(code) = f0 + step * code, a monotonic trim curve in MHz."""
    return lambda code: f0 + step * code


def run(f, target):
    calls = []

    def measure(code):
        calls.append(code)
        return f(code)

    code, freq, error, seen = nearest_code(measure, target)
    return code, freq, error, calls


def test_exact_code():
    code, freq, error, calls = run(curve(), 24.0 + 0.25 * 37)
    assert code == 37 and not error and len(calls) <= 7


def test_nearest_not_below():
    # 0.7 LSB above code 20: the search's bits end on 20 (f(20) <= target < f(21)); the
    # nearer code is 21
    code, _, error, calls = run(curve(), 24.0 + 0.25 * 20.7)
    assert code == 21 and not error and len(calls) <= 7


def test_seventh_window_only_at_code_0():
    # code + 1 is always one of the six trials (the lowest cleared bit of the code was tried
    # and dropped), so the seventh window falls on code 0 alone: 0.7 LSB above f(0)
    code, _, error, calls = run(curve(), 24.0 + 0.25 * 0.7)
    assert code == 1 and not error and len(calls) == 7 and calls[-1] == 0
    for k in range(1, 63):
        assert len(run(curve(), 24.0 + 0.25 * (k + 0.3))[3]) == 6


def test_just_below_half():
    code, _, error, _ = run(curve(), 24.0 + 0.25 * 20.4)
    assert code == 20 and not error


def test_target_above_code_63():
    code, _, error, calls = run(curve(), 24.0 + 0.25 * 63 + 1.0)
    assert code == 63 and error and len(calls) <= 7


def test_target_below_code_0():
    code, _, error, calls = run(curve(), 24.0 - 1.0)
    assert code == 0 and error and 0 in calls and len(calls) == 7


def test_target_half_lsb_below_code_0_is_code_0():
    code, _, error, _ = run(curve(), 24.0 - 0.1)
    assert code == 0 and not error


def test_every_target_gives_nearest_code():
    f = curve()
    for k in range(0, 630):
        target = 24.0 + 0.025 * k
        code, freq, error, calls = run(f, target)
        best = min(range(64), key=lambda c: abs(f(c) - target))
        assert abs(freq - target) <= abs(f(best) - target) + 1e-12
        assert len(calls) <= 7
