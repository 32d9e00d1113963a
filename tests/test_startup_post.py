"""benches/startup_post.py on clock waveforms written for it in tests/cases/ by tests/cases/make_clk_cases.py and make_settle_cases.py."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "startup_post.py")


def run_post(case, tmp_path, t_enable_ns="50", count_only=False, fine=False):
    src = os.path.join(HERE, "cases", case)
    (tmp_path / "startup_clk.dat").write_text(open(src).read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", FC_T_ENABLE_NS=t_enable_ns)
    env.pop("FC_COUNT_ONLY", None)
    env.pop("FC_FINE_SETTLE", None)
    if count_only:
        env["FC_COUNT_ONLY"] = "1"
    if fine:
        env["FC_FINE_SETTLE"] = "1"
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)


def test_two_edges_fail(tmp_path):
    done = run_post("clk_stuck_after_two_edges.dat", tmp_path)
    assert done.returncode == 1
    assert "handovers = 2" in done.stdout


def test_count_only_prints_the_count_and_exits_0(tmp_path):
    # the powerup bench: its row judges the count, so two edges are a value, not a crash
    done = run_post("clk_stuck_after_two_edges.dat", tmp_path, count_only=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "handovers = 2"


def test_settling_clock(tmp_path):
    done = run_post("clk_settling.dat", tmp_path)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    # rising edges at 60, 100, 136, 169 ns, then every 31.25 ns (see the case's header)
    assert int(values["handovers"]) >= 3
    assert abs(float(values["settle_us"]) - 0.119) < 0.001


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().splitlines())}


def test_settling_tail_to_1_and_to_0p1_percent(tmp_path):
    # periods 2 % long up to the 3rd, 0.15 % up to the 7th (see the case's header)
    values = figures(run_post("clk_settling_tail.dat", tmp_path, fine=True))
    assert values["settle_us"] == pytest.approx(0.1122, abs=1e-4)
    assert values["settle_0p1_us"] == pytest.approx(0.2377, abs=1e-4)
    assert values["settled_freq_mhz"] == pytest.approx(32.0, abs=1e-3)
    assert values["settled_scatter_pct"] == pytest.approx(0.0, abs=1e-4)


def test_small_scatter_keeps_both_figures(tmp_path):
    values = figures(run_post("clk_settled_scatter_small.dat", tmp_path, fine=True))
    assert values["settled_scatter_pct"] == pytest.approx(0.036, abs=0.001)
    assert values["settle_us"] == pytest.approx(0.1122, abs=1e-4)
    assert values["settle_0p1_us"] == pytest.approx(0.2377, abs=1e-4)


def test_scatter_over_half_the_band_fails_the_fine_run(tmp_path):
    done = run_post("clk_settled_scatter_large.dat", tmp_path, fine=True)
    assert done.returncode == 1
    assert "settle_0p1_us" not in done.stdout
    assert "does not resolve" in done.stderr


def test_startup_row_does_not_depend_on_the_scatter(tmp_path):
    # the startup bench (no FC_FINE_SETTLE): settle_us and the scatter, no 0.1 % figure
    values = figures(run_post("clk_settled_scatter_large.dat", tmp_path))
    assert values["settle_us"] == pytest.approx(0.1122, abs=1e-4)
    assert values["settled_scatter_pct"] == pytest.approx(0.084, abs=0.001)
    assert "settle_0p1_us" not in values


def test_missing_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "startup_clk.dat").write_text("0 0\n1e-9 garbled\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    assert done.returncode != 0
