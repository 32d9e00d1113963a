"""benches/startup_post.py on clock waveforms written for it in tests/cases/ by tests/cases/make_clk_cases.py."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "startup_post.py")


def run_post(case, tmp_path, t_enable_ns="50", count_only=False):
    src = os.path.join(HERE, "cases", case)
    (tmp_path / "startup_clk.dat").write_text(open(src).read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", FC_T_ENABLE_NS=t_enable_ns)
    env.pop("FC_COUNT_ONLY", None)
    if count_only:
        env["FC_COUNT_ONLY"] = "1"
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
