"""benches/clk_out_post.py on the waveforms written for it in tests/cases/ by tests/cases/make_clk_out_cases.py."""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "clk_out_post.py")
CLOCK = {"freq_high_mhz": 32.0, "duty_high_pct": 40.0, "rise_high_ps": 120.0, "fall_high_ps": 200.0,
         "freq_low_mhz": 8.0, "duty_low_pct": 55.0, "rise_low_ps": 240.0, "fall_low_ps": 280.0,
         "idle_node_move_high_mv": 3.0, "idle_node_move_low_mv": 3.0}


def copy_case(case, tmp_path):
    shutil.copytree(os.path.join(HERE, "cases", case), tmp_path, dirs_exist_ok=True)
    return tmp_path


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().splitlines())}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("case", ["clk_out_high_worse", "clk_out_low_worse"])
def test_clock_in_both_ranges(tmp_path, case):
    # two skipped periods with slower edges and another duty; the slowest measured rise comes
    # first at 32 MHz and last at 8 MHz, the slowest fall the other way round
    values = figures(run_post(copy_case(case, tmp_path)))
    for name, expected in CLOCK.items():
        assert values[name] == pytest.approx(expected, abs=0.01), name


def test_idle_current_worse_in_the_high_range(tmp_path):
    values = figures(run_post(copy_case("clk_out_high_worse", tmp_path)))
    assert values["idle_current_high_na"] == pytest.approx(240.75, abs=0.01)
    assert values["idle_change_high_pct"] == pytest.approx(0.2081, abs=0.001)
    assert values["idle_current_low_na"] == pytest.approx(230.0, abs=0.01)
    assert values["idle_current_na"] == pytest.approx(240.75, abs=0.01)


def test_idle_current_worse_in_the_low_range(tmp_path):
    values = figures(run_post(copy_case("clk_out_low_worse", tmp_path)))
    assert values["idle_current_high_na"] == pytest.approx(6.5, abs=0.001)
    assert values["idle_current_low_na"] == pytest.approx(6.9, abs=0.001)
    assert values["idle_current_na"] == pytest.approx(6.9, abs=0.001)


def test_idle_current_not_settled_fails(tmp_path):
    done = run_post(copy_case("clk_out_not_settled", tmp_path))
    assert done.returncode == 1
    assert "not settled" in done.stderr


@pytest.mark.parametrize("name", ["clk_high.dat", "clk_low.dat", "idle_high.dat", "idle_low_nodes.dat"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_case("clk_out_high_worse", tmp_path)
    (folder / name).unlink()
    assert run_post(folder).returncode == 1


def test_missing_header_fails(tmp_path):
    folder = copy_case("clk_out_high_worse", tmp_path)
    path = folder / "clk_low.dat"
    path.write_text(path.read_text().split("\n", 1)[1])
    assert run_post(folder).returncode == 1


def test_missing_vector_fails(tmp_path):
    folder = copy_case("clk_out_high_worse", tmp_path)
    edit(folder / "idle_low.dat", "i(vd)", "i(vio)")
    done = run_post(folder)
    assert done.returncode == 1
    assert "no i(vd)" in done.stderr


def test_value_not_a_number_fails(tmp_path):
    folder = copy_case("clk_out_high_worse", tmp_path)
    path = folder / "idle_high.dat"
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[5] = "nan"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run_post(folder).returncode == 1


def test_too_few_periods_fail(tmp_path):
    # the 8 MHz clock cut after its fifth rising edge: four periods, not the six needed
    folder = copy_case("clk_out_high_worse", tmp_path)
    path = folder / "clk_low.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1 + 1 + 4 * 5]) + "\n")
    done = run_post(folder)
    assert done.returncode == 1
    assert "rising edges" in done.stderr


def test_clock_running_after_en_fails(tmp_path):
    folder = copy_case("clk_out_high_worse", tmp_path)
    path = folder / "idle_high.dat"
    lines = path.read_text().splitlines()
    fields = lines[-2].split()
    fields[3] = "1.2"
    lines[-2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    done = run_post(folder)
    assert done.returncode == 1
    assert "CLK is not held low" in done.stderr


def test_too_few_nodes_fail(tmp_path):
    folder = copy_case("clk_out_high_worse", tmp_path)
    path = folder / "idle_high_nodes.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:10]) for line in lines) + "\n")
    done = run_post(folder)
    assert done.returncode == 1
    assert "node voltages" in done.stderr


def test_ringing_current_is_averaged_on_points(tmp_path):
    # 5 uA of point-to-point ringing on 6.5 nA, with the windows' edges between points
    values = figures(run_post(copy_case("clk_out_ringing", tmp_path)))
    assert values["idle_current_high_na"] == pytest.approx(6.5, abs=0.01)
    assert values["idle_current_na"] == pytest.approx(6.9, abs=0.01)
