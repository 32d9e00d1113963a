import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import logic  # noqa: E402

HEADER = {"settle": 16, "timeout": 64, "f_ref_hz": 4e6}
X = [1000.0 + 10.0 * code for code in range(64)]  # counts at each code, 10 a step
WINDOWS = [(32, 1320), (48, 1480), (40, 1400), (36, 1360), (38, 1380), (39, 1390)]


def case(**fields):
    fields.setdefault("name", "made_up")
    fields.setdefault("event", "none")
    fields.setdefault("window", 256)
    fields.setdefault("target", 1394)
    return fields


def log(windows=WINDOWS, result=("done", 1652, 39, 0, 1), reset=None):
    return {"windows": list(windows), "result": list(result), "reset": reset}


def judged(test_case, test_log):
    check = logic.Checks()
    logic.judge(test_case, test_log, X, HEADER, check)
    return check, {failed.split(":")[0].split()[-1] for failed in check.failed}


def test_a_right_search_passes():
    check, failed = judged(case(expect_code=39, expect_error=0), log())
    assert failed == set() and check.count > 10


def test_the_nearer_code_above():
    # 1397 is 7 counts above 39 and 3 below 40: more than the 2 counts of quantisation apart
    _, failed = judged(case(target=1397), log(result=("done", 1652, 40, 0, 1)))
    assert failed == set()
    _, failed = judged(case(target=1397), log())
    assert failed == {"model_code", "nearest"}
    # 1396: 6 and 4 counts, within the quantisation, so only the model's rule tells
    _, failed = judged(case(target=1396), log())
    assert failed == {"model_code"}


def test_wrong_error():
    _, failed = judged(case(), log(result=("done", 1652, 39, 1, 1)))
    assert failed == {"model_error", "error_rule"}


def test_missing_window():
    _, failed = judged(case(), log(windows=WINDOWS[:5], result=("done", 1652, 38, 0, 1)))
    assert "windows" in failed


def test_count_off_by_two():
    windows = WINDOWS[:5] + [(39, 1392)]
    _, failed = judged(case(), log(windows=windows))
    assert failed == {"count_39"}


def test_hang_and_late_done():
    _, failed = judged(case(), log(result=("hang", 13653)))
    assert failed == {"done"}
    _, failed = judged(case(), log(result=("done", 4000, 39, 0, 1)))
    assert failed == {"done"}


def test_outputs_moved_after_done():
    _, failed = judged(case(), log(result=("done", 1652, 39, 0, 0)))
    assert failed == {"held"}


def test_no_edges_must_raise_error():
    test_case = case(event="no_edges", expect_error=1, expect_windows=0)
    _, failed = judged(test_case, log(windows=[], result=("done", 337, 0, 1, 1)))
    assert failed == set()
    _, failed = judged(test_case, log(windows=[], result=("done", 337, 0, 0, 1)))
    assert failed == {"expected_error"}


def test_reset_outputs():
    test_case = case(event="reset", target2=1394)
    _, failed = judged(test_case, log(reset=(0, 0, 0)))
    assert failed == set()
    _, failed = judged(test_case, log(reset=(32, 0, 0)))
    assert failed == {"reset_outputs"}


LOG = """settle 16 timeout 64 ref_half_ns 125.000
case 0
start
window 32 1320
done 400 32 0 1
end 1
"""


def test_log_read(tmp_path):
    path = tmp_path / "windows.log"
    path.write_text(LOG)
    header, logs = logic.read_log(path, 1)
    assert header == HEADER and logs[0]["windows"] == [(32, 1320)]
    assert logs[0]["result"] == ["done", 400, 32, 0, 1]


@pytest.mark.parametrize("text, count", [(LOG, 2), (LOG.replace("done 400 32 0 1\n", ""), 1),
                                         (LOG.replace("window 32", "windw 32"), 1),
                                         (LOG.replace("settle 16 timeout 64", "x"), 1),
                                         ("", 1)])
def test_garbled_log_fails(tmp_path, text, count):
    path = tmp_path / "windows.log"
    path.write_text(text)
    with pytest.raises(SystemExit):
        logic.read_log(path, count)
