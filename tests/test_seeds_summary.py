"""benches/seeds_summary.py on run folders written for it in tests/cases/seeds/ by tests/cases/make_seeds_cases.py."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import seeds_summary  # noqa: E402

CASES = os.path.join(HERE, "cases", "seeds")


def case(stem):
    return os.path.join(CASES, stem + ".log")


def test_range_worst_over_both_samples():
    run = seeds_summary.summarise(case("5/slow_cold/range"), 2)
    assert (run["bench"], run["corner"], run["seed"]) == ("range", "slow_cold", "5")
    assert (run["with_value"], run["without_value"], run["exit"]) == (2, 0, 0)
    assert run["worst"]["ratio_error_c0_pct"] == (-0.52, 0.40)
    assert run["worst"]["ratio_error_c63_pct"] == (-1.20, 0.31)
    assert seeds_summary.worst_text(run) == "code 0: -0.52 … +0.40 %, code 63: -1.20 … +0.31 %"


def test_span_least_spare_in_the_middle():
    run = seeds_summary.summarise(case("5/fast_hot/span"), 3)
    assert run["worst"]["code_spare"] == (4, 19)
    assert seeds_summary.worst_text(run) == "least code_spare 4"


def test_failed_and_missing_samples_have_no_value():
    run = seeds_summary.summarise(case("6/tt/range"), 3)
    assert (run["with_value"], run["without_value"], run["exit"]) == (1, 2, 1)
    assert run["worst"]["ratio_error_c63_pct"] == (0.20, 0.20)


def test_main_fails_on_a_sample_without_value(capsys):
    assert seeds_summary.main(["--samples", "2", case("5/slow_cold/range")]) == 0
    assert seeds_summary.main(["--samples", "3", case("5/slow_cold/range")]) == 1
    assert seeds_summary.main(["--samples", "3", case("6/tt/range")]) == 1
    table = capsys.readouterr().out
    assert "| range | tt | 6 | 1 | 2 |" in table


def test_missing_exit_line_fails(tmp_path, capsys):
    copy = tmp_path / "5" / "slow_cold"
    shutil.copytree(os.path.join(CASES, "5", "slow_cold"), copy)
    log = copy / "range.log"
    log.write_text(log.read_text().replace("exit 0", "exited"))
    with pytest.raises(seeds_summary.SummaryError):
        seeds_summary.summarise(log, 2)
    assert seeds_summary.main(["--samples", "2", str(log)]) == 1
    assert "no exit line" in capsys.readouterr().err


def test_missing_log_and_unknown_bench_fail(tmp_path):
    with pytest.raises(seeds_summary.SummaryError):
        seeds_summary.summarise(tmp_path / "5" / "tt" / "range.log", 20)
    other = tmp_path / "5" / "tt" / "startup.log"
    other.parent.mkdir(parents=True)
    other.write_text("exit 0 5/tt/startup\n")
    with pytest.raises(seeds_summary.SummaryError):
        seeds_summary.summarise(other, 20)


def test_garbled_figure_is_no_value(tmp_path):
    copy = tmp_path / "5" / "fast_hot"
    shutil.copytree(os.path.join(CASES, "5", "fast_hot"), copy)
    sample = copy / "span" / "spec" / "span" / "fast_hot_sample_50002" / "run.log"
    sample.write_text("code_spare = four\n")
    run = seeds_summary.summarise(copy / "span.log", 3)
    assert (run["with_value"], run["without_value"]) == (2, 1)
    assert run["worst"]["code_spare"] == (7, 19)
