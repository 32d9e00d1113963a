"""benches/modes_post.py on pin waveforms written for it in tests/cases/ by tests/cases/make_modes_cases.py."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "modes_post.py")


def run_post(tmp_path, case=None, text=None):
    if case:
        with open(os.path.join(HERE, "cases", case)) as f:
            text = f.read()
    if text is not None:
        (tmp_path / "modes_pins.dat").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().splitlines())}


@pytest.mark.parametrize("case, first, second", [("modes_settle_long_first.dat", 0.339, 0.1695),
                                                 ("modes_settle_short_first.dat", 0.15875, 0.3858)])
def test_settling_and_runts(tmp_path, case, first, second):
    values = figures(run_post(tmp_path, case))
    assert values["settle_trim_63_us"] == pytest.approx(first, abs=1e-4)
    assert values["settle_trim_32_us"] == pytest.approx(second, abs=1e-4)
    assert values["settle_en_5ns_us"] == pytest.approx(0.0003, abs=1e-4)
    assert values["settle_us"] == pytest.approx(max(first, second), abs=1e-4)
    # the 5.25 ns high time is a runt, the 6.75 ns one is not (40 % of 15 ns is 6 ns)
    assert values["runts"] == 1
    assert values["half_period_min_ns"] == pytest.approx(5.25, abs=0.01)
    assert values["reference_half_period_ns"] == pytest.approx(15.0, abs=0.01)
    assert values["freq_trim_63_mhz"] == pytest.approx(40.0, abs=0.01)
    assert values["stops"] == 0
    assert values["resumed"] == 1
    assert values["en_pulses"] == 1


def test_clock_stuck_after_en(tmp_path):
    values = figures(run_post(tmp_path, "modes_stuck_after_en.dat"))
    assert values["resumed"] == 0
    assert values["stops"] == 1
    assert values["en_pulses"] == 1


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


@pytest.mark.parametrize("text", ["", "0 0 0 1.2\n1e-9 1.2 1e-9 1.2\n", "time clk\n0 0\n",
                                  "0 0 0 1.2 0 0 0 0\n1e-9 1.2 2e-9 1.2 1e-9 0 1e-9 0\n"])
def test_garbled_file_fails(tmp_path, text):
    done = run_post(tmp_path, text=text)
    assert done.returncode == 1
    assert "modes_post:" in done.stderr
