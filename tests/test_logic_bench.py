import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import logic  # noqa: E402

HEADER = {"settle": 16, "timeout": 64}
X = [1000.0 + 20.0 * code for code in range(64)]  # counts at each code, 20 a step
WINDOWS = [(32, 1640), (48, 1960), (40, 1800), (36, 1720), (38, 1760), (39, 1780)]


def case(**fields):
    fields.setdefault("name", "made_up")
    fields.setdefault("event", "none")
    fields.setdefault("window", 256)
    fields.setdefault("target", 1788)
    return fields


def log(windows=WINDOWS, result=("done", 1658, 39, 0, 1), reset=None, first=None):
    return {"windows": list(windows), "result": list(result), "reset": reset, "first": first}


def judged(test_case, test_log, x=X):
    check = logic.Checks()
    logic.judge(test_case, test_log, x, HEADER, check)
    return check, {failed.split(":")[0].split()[-1] for failed in check.failed}


def test_a_right_search_passes():
    check, failed = judged(case(expect_code=39, expect_error=0), log())
    assert failed == set() and check.count > 10


def test_the_nearer_code_above():
    # 1794 is 14 counts above 39 and 6 below 40: more than the 2 counts of quantisation apart
    _, failed = judged(case(target=1794), log(result=("done", 1658, 40, 0, 1)))
    assert failed == set()
    _, failed = judged(case(target=1794), log())
    assert failed == {"model_code", "nearest"}
    # 1791: 11 and 9 counts, within the quantisation, so only the model's rule tells
    _, failed = judged(case(target=1791), log())
    assert failed == {"model_code"}


def test_wrong_error():
    _, failed = judged(case(), log(result=("done", 1658, 39, 1, 1)))
    assert failed == {"model_error", "error_rule"}


def test_missing_window():
    _, failed = judged(case(), log(windows=WINDOWS[:5], result=("done", 1658, 38, 0, 1)))
    assert "windows" in failed


def test_count_off_by_two():
    windows = WINDOWS[:5] + [(39, 1782)]
    _, failed = judged(case(), log(windows=windows))
    assert failed == {"count_39"}


def test_hang_and_late_done():
    assert logic.search_bound(16, 64, 256) == 3408
    _, failed = judged(case(), log(result=("hang", 13653)))
    assert failed == {"done"}
    _, failed = judged(case(), log(result=("done", 3409, 39, 0, 1)))
    assert failed == {"done"}
    _, failed = judged(case(), log(result=("done", 3408, 39, 0, 1)))
    assert failed == set()


def test_an_early_start_may_take_two_cycles_more():
    _, failed = judged(case(event="early"), log(result=("done", 3410, 39, 0, 1)))
    assert failed == set()
    _, failed = judged(case(event="early"), log(result=("done", 3411, 39, 0, 1)))
    assert failed == {"done"}


def test_outputs_moved_after_done():
    _, failed = judged(case(), log(result=("done", 1658, 39, 0, 0)))
    assert failed == {"held"}


def test_no_edges_must_raise_error():
    test_case = case(event="no_edges", expect_error=1, expect_windows=0)
    _, failed = judged(test_case, log(windows=[], result=("done", 81, 0, 1, 1)))
    assert failed == set()
    _, failed = judged(test_case, log(windows=[], result=("done", 81, 0, 0, 1)))
    assert failed == {"expected_error", "aborted"}


def test_an_aborted_search_must_raise_error():
    test_case = case(window=1, aborts=1)
    _, failed = judged(test_case, log(windows=[], result=("done", 17, 0, 1, 1)))
    assert failed == set()
    _, failed = judged(test_case, log(windows=[], result=("done", 17, 0, 0, 1)))
    assert failed == {"aborted"}


def test_reset_outputs():
    test_case = case(event="reset", target2=1788)
    _, failed = judged(test_case, log(reset=(0, 0, 0)))
    assert failed == set()
    _, failed = judged(test_case, log(reset=(32, 0, 0)))
    assert failed == {"reset_outputs"}


def test_resume_after_a_stop():
    test_case = case(event="resume", target=500, target2=1788)
    _, failed = judged(test_case, log(first=(889, 32, 1)))
    assert failed == set()
    _, failed = judged(test_case, log(first=(889, 32, 0)))
    assert failed == {"stopped_error"}
    _, failed = judged(test_case, log(first=None))
    assert failed == {"stopped_error"}


# RESOLUTION
def test_steps_under_10_counts_must_raise_error():
    # 5 counts a step: the right code, but its error must be set
    x = [1000.0 + 5.0 * code for code in range(64)]
    windows = [(32, 1160), (16, 1080), (8, 1040), (4, 1020), (6, 1030), (7, 1035)]
    test_case = case(target=1035)
    _, failed = judged(test_case, log(windows=windows, result=("done", 1658, 7, 1, 1)), x)
    assert failed == set()
    _, failed = judged(test_case, log(windows=windows, result=("done", 1658, 7, 0, 1)), x)
    assert failed == {"error_rule", "model_error"}


@pytest.mark.parametrize("step, target, expected", [
    (20.0, 1788, 0),     # 8 from code 39, steps of 20
    (20.0, 1000 - 25, 1),  # 25 below code 0, more than the 20 of its step
    (20.0, 1000 - 22, None),  # 22 against 20, within the quantisation
    (8.0, 1000 + 8 * 20, 1),  # an exact hit on steps of 8
    (11.0, 1000 + 11 * 20, None),  # steps of 11, within 2 of 10
    (12.5, 1000 + 12.5 * 20, 0),
])
def test_error_expected(step, target, expected):
    x = [1000.0 + step * code for code in range(64)]
    assert logic.error_expected(x, target) == expected


def test_error_expected_takes_the_step_at_the_result():
    # steps of 20 except 8 from 19 to 20: only a target between 19 and 20 sees it
    x = [1000.0 + 20.0 * code - (12.0 if code >= 20 else 0.0) for code in range(64)]
    assert logic.error_expected(x, x[19]) == 1
    assert logic.error_expected(x, x[20]) == 0
    assert logic.error_expected(x, x[18]) == 0


# LOG
LOG = """settle 16 timeout 64
case 0 ref_half_ns 125.000000
start
window 32 1320
done 400 32 0 1
case 1 ref_half_ns 6250.000000
start
window 32 1320
first 889 32 1
start
window 32 1321
done 1658 39 0 1
end 2
"""


def test_log_read(tmp_path):
    path = tmp_path / "windows.log"
    path.write_text(LOG)
    header, logs = logic.read_log(path, 2)
    assert header == HEADER and logs[0]["windows"] == [(32, 1320)]
    assert logs[0]["result"] == ["done", 400, 32, 0, 1]
    assert logs[0]["f_ref_hz"] == pytest.approx(4e6) and logs[1]["f_ref_hz"] == pytest.approx(80e3)
    assert logs[1]["first"] == (889, 32, 1) and logs[1]["windows"] == [(32, 1321)]


@pytest.mark.parametrize("text, count", [
    (LOG, 3),
    (LOG.replace("done 400 32 0 1\n", ""), 2),
    (LOG.replace("window 32 1320", "windw 32 1320", 1), 2),
    (LOG.replace("settle 16 timeout 64", "x"), 2),
    (LOG.replace("case 0 ref_half_ns 125.000000", "case 0"), 2),
    (LOG.replace("ref_half_ns 125.000000", "ref_half_ns 0"), 2),
    (LOG.replace("done 400 32 0 1", "done 400 32"), 2),
    (LOG.replace("window 32 1321", "window 32 x"), 2),
    (LOG.replace("case 0 ref_half_ns 125.000000\n", ""), 2),
    ("", 1),
])
def test_garbled_log_fails(tmp_path, text, count):
    path = tmp_path / "windows.log"
    path.write_text(text)
    with pytest.raises(SystemExit):
        logic.read_log(path, count)
