"""The trim bench's counts, as fc_trim_search takes them."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from trim import TARGET_COUNT, count, search  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.oscillator import LinearOscillator  # noqa: E402


def test_count_is_whole_cycles_of_the_window():
    # 256 cycles of 4 MHz are 64 us: 32 MHz gives 2048, a hair under it 2047
    assert TARGET_COUNT == 2048
    assert count(32e6) == 2048
    assert count(31.9999e6) == 2047
    assert count(16e6) == 1024


def test_search_picks_the_nearest_count():
    shape = LinearOscillator(36.7e3, tuple(410.0 * 2 ** b for b in range(6)), 297e-15, 1.8e-9)
    code, value, error, _ = search(shape)
    near = min(range(64), key=lambda c: abs(count(shape.frequency(c)) - TARGET_COUNT))
    assert (code, error) == (near, False)
    assert value == count(shape.frequency(code))
