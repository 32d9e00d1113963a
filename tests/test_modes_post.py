"""benches/modes_post.py on pin waveforms written for it in tests/cases/ by tests/cases/make_modes_cases.py."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "modes_post.py")
PARTIAL = "trim_63 trim_32 en_5ns"  # the changes of the older cases, which have no RANGE edge


def run_post(tmp_path, case=None, text=None, changes=None):
    if case:
        with open(os.path.join(HERE, "cases", case)) as f:
            text = f.read()
    if text is not None:
        (tmp_path / "modes_pins.dat").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    env.pop("FC_MODES_CHANGES", None)
    if changes is not None:
        env["FC_MODES_CHANGES"] = changes
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().splitlines())}


@pytest.mark.parametrize("case, first, second", [("modes_settle_long_first.dat", 0.339, 0.1695),
                                                 ("modes_settle_short_first.dat", 0.15875, 0.3858)])
def test_settling_and_runts(tmp_path, case, first, second):
    values = figures(run_post(tmp_path, case, changes=PARTIAL))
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
    values = figures(run_post(tmp_path, "modes_stuck_after_en.dat", changes=PARTIAL))
    assert values["resumed"] == 0
    assert values["stops"] == 1
    assert values["en_pulses"] == 1


def test_full_schedule(tmp_path):
    values = figures(run_post(tmp_path, "modes_full_schedule.dat"))
    assert values["runts"] == 0
    assert values["stops"] == 0
    assert values["resumed"] == 2
    assert values["en_pulses"] == 2
    expected = {"trim_63": 0.10725, "trim_0": 0.015, "trim_32": 0.03, "en_5ns": 0.0003,
                "en_200ns": 0.0003, "range_low": 0.0225, "range_high": 0.1518}
    for change, settle in expected.items():
        assert values[f"settle_{change}_us"] == pytest.approx(settle, abs=1e-4)
    assert values["settle_us"] == pytest.approx(0.1518, abs=1e-4)
    assert values["freq_range_low_mhz"] == pytest.approx(1e3 / 120, abs=0.01)
    assert values["phase_range_low"] == pytest.approx(0.5, abs=0.01)
    assert values["phase_range_high"] == pytest.approx(0.5, abs=0.01)
    assert values["reference_half_period_ns"] == pytest.approx(15.0, abs=0.01)


def test_late_restart_is_a_stop(tmp_path):
    values = figures(run_post(tmp_path, "modes_late_restart.dat"))
    assert values["stops"] == 1
    assert values["resumed"] == 2
    assert values["settle_en_200ns_us"] == pytest.approx(0.1, abs=1e-4)


def test_reference_from_the_high_range(tmp_path):
    values = figures(run_post(tmp_path, "modes_low_range_last.dat", changes="range_low"))
    assert values["reference_half_period_ns"] == pytest.approx(15.0, abs=0.01)
    assert values["half_period_min_ns"] == pytest.approx(10.0, abs=0.01)
    assert values["runts"] == 0


def test_range_edge_outside_mid_ramp_fails(tmp_path):
    done = run_post(tmp_path, "modes_range_late.dat")
    assert done.returncode == 1
    assert "not in mid-ramp" in done.stderr


def test_missing_change_fails(tmp_path):
    done = run_post(tmp_path, "modes_settle_long_first.dat")
    assert done.returncode == 1
    assert "changes missing from the run: en_200ns, range_low, range_high, trim_0" in done.stderr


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
