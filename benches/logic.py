import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.oscillator import LinearOscillator  # noqa: E402
from model.search import RESOLUTION, nearest_code  # noqa: E402

RTL = ROOT / "rtl" / "fc_trim_search.sv"
TESTBENCH = ROOT / "tb" / "fc_trim_search_tb.sv"
RESET_TESTBENCH = ROOT / "tb" / "fc_trim_search_reset_tb.sv"
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
EVENTS = {"none": 0, "no_edges": 1, "stop": 2, "reset": 3, "restart": 4, "again": 5, "early": 6,
          "resume": 7}
SECOND_SEARCH = ("reset", "restart", "again", "resume")
QUANTISATION = 2  # counts: each of two compared counts may be off by up to one
LSB_QUANTISATION = 3  # a miss off by up to one against a step off by up to two
LOG_WORDS = {"settle": 4, "case": 4, "start": 1, "window": 3, "reset": 4, "first": 4, "done": 5,
             "hang": 2, "end": 2}
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.M)


def fail(message):
    sys.exit(f"logic: {message}")


def run(command, folder, log):
    if shutil.which(command[0]) is None:
        fail(f"{command[0]} is not on PATH")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    return done


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    (ROOT / "build" / "logic").mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(dir=ROOT / "build" / "logic"))


# LINT
def lint(folder, build):
    done = run(["verilator", "--lint-only", "-Wall", f"-GSETTLE={build['settle']}",
                f"-GTIMEOUT={build['timeout']}", str(RTL)], folder, "lint.log")
    text = done.stdout + done.stderr
    warnings = re.findall(r"^%Warning.*$", text, re.M)
    if re.search(r"^%Error", text, re.M) and not warnings:
        fail(f"verilator could not read the RTL (lint.log):\n{text}")
    return warnings


def compile_bench(folder, testbench, build, name):
    """Icarus build of a testbench with the build's SETTLE and TIMEOUT on the RTL."""
    simulation = folder / f"{name}.vvp"
    top = testbench.stem
    done = run(["iverilog", "-g2012", "-o", str(simulation), f"-P{top}.SETTLE={build['settle']}",
                f"-P{top}.TIMEOUT={build['timeout']}", str(testbench), str(RTL)],
               folder, f"{name}_compile.log")
    if done.returncode:
        fail(f"iverilog could not compile {testbench.name}:\n{done.stderr}")
    return simulation


# CASES
def load_cases():
    with open(CASES, "rb") as f:
        spec = tomllib.load(f)
    sets = {name: LinearOscillator(s["r_all_on"], tuple(s["segments"]), s["c_eff"], s["td"])
            for name, s in spec["sets"].items()}
    builds = spec["builds"]
    cases = spec["cases"]
    for case in cases:
        case.setdefault("window", spec["window"])
        case.setdefault("event", "none")
        case.setdefault("build", "default")
        case.setdefault("f_ref_hz", spec["f_ref_hz"])
        if case["set"] not in sets or case["event"] not in EVENTS or case["build"] not in builds:
            fail(f"case {case['name']}: unknown set, event or build")
    return builds, sets, cases


def write_cases(path, sets, cases):
    with open(path, "w") as f:
        for case in cases:
            osc = sets[case["set"]]
            f.write(f"{EVENTS[case['event']]} {case['window']} {case['target']} "
                    f"{case.get('target2', 0)} {case.get('at', -1)} {case.get('level', 0)} "
                    f"{case.get('resume', -1)} {0.5e9 / case['f_ref_hz']:.6f}\n")
            f.write(" ".join(f"{osc.half_period(c) * 1e9:.7f}" for c in range(64)) + "\n")


def read_log(path, count):
    """The log of each case: the lines after its last start, the reset line and the result."""
    logs = []
    header = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != LOG_WORDS.get(words[0], len(words)):
                raise ValueError(words[0])
            if words[0] == "settle":
                header = {"settle": int(words[1]), "timeout": int(words[3])}
            elif words[0] == "case":
                logs.append({"windows": [], "reset": None, "first": None, "result": None,
                             "f_ref_hz": 0.5e9 / float(words[3])})
            elif words[0] == "start":
                logs[-1]["windows"] = []
            elif words[0] == "window":
                logs[-1]["windows"].append((int(words[1]), int(words[2])))
            elif words[0] == "reset":
                logs[-1]["reset"] = tuple(int(w) for w in words[1:4])
            elif words[0] == "first":
                logs[-1]["first"] = tuple(int(w) for w in words[1:4])
            elif words[0] in ("done", "hang"):
                logs[-1]["result"] = [words[0]] + [int(w) for w in words[1:]]
            elif words[0] != "end":
                raise ValueError(words[0])
        except (ValueError, IndexError, ZeroDivisionError):
            fail(f"unread line in {path.name}: {line}")
    if header is None or len(logs) != count or any(log["result"] is None for log in logs):
        fail(f"{path.name} holds {len(logs)} finished cases of {count}")
    return header, logs


# CHECKS
class Checks:
    def __init__(self):
        self.count = 0
        self.failed = []
        self.near_boundary = 0

    def __call__(self, name, passed, detail):
        self.count += 1
        if not passed:
            self.failed.append(f"{name}: {detail}")


def error_expected(x, target):
    """The error rule on the model's counts x: 1 or 0, or None within the counts' quantisation.

    error is set when the nearest count misses the target by more than one step between the
    neighbours, or when that step is under RESOLUTION counts.
    """
    best = min(range(64), key=lambda c: abs(x[c] - target))
    miss = abs(x[best] - target)
    lower = max([c for c in range(64) if x[c] <= target], default=0)
    lsb = x[63] - x[62] if lower == 63 else x[lower + 1] - x[lower]
    miss_rule = None if abs(miss - lsb) <= LSB_QUANTISATION else miss > lsb
    step_rule = None if abs(lsb - RESOLUTION) < QUANTISATION else lsb < RESOLUTION
    if miss_rule or step_rule:
        return 1
    if miss_rule is False and step_rule is False:
        return 0
    return None


def search_bound(settle, timeout, window):
    """Reference cycles from a start to done at most: a window under way, then seven windows."""
    return 7 * (settle + 3 * timeout + window + 4) + 2 * timeout + 4


def judge(case, log, x, header, check):
    """x[code] is the model's count at each code, from the parameter set's frequencies."""
    name = case["name"]
    target = case["target2"] if case["event"] in SECOND_SEARCH else case["target"]
    bound = search_bound(header["settle"], header["timeout"], case["window"])
    if case["event"] == "early":
        bound += 2
    result = log["result"]
    check(f"{name} done", result[0] == "done" and result[1] <= bound,
          f"{result[0]} after {result[1]} reference cycles, bound {bound}")
    if result[0] != "done":
        return
    _, _, code, error, held = result
    check(f"{name} held", held == 1, "code, done or error moved after done")
    for field, value in (("code", code), ("error", error), ("windows", len(log["windows"]))):
        if f"expect_{field}" in case:
            check(f"{name} expected_{field}", value == case[f"expect_{field}"],
                  f"{field} {value}, expected {case[f'expect_{field}']}")
    for window_code, count in log["windows"]:
        check(f"{name} count_{window_code}", abs(count - x[window_code]) < 1 + 1e-9,
              f"count {count} at code {window_code}, model {x[window_code]:.3f}")
    if case["event"] == "reset":
        check(f"{name} reset_outputs", log["reset"] == (0, 0, 0),
              f"code, done, error {log['reset']} in reset")
    if case["event"] == "resume" and case.get("resume", -1) < 0:
        check(f"{name} stopped_error", log["first"] is not None and log["first"][2] == 1,
              f"the search on the stopped oscillator ended with {log['first']}")
    if case["event"] in ("no_edges", "stop") or case.get("aborts"):
        check(f"{name} aborted", error == 1, f"error {error} where the search cannot finish")
        return

    # NEAREST IN FREQUENCY
    best = min(range(64), key=lambda c: abs(x[c] - target))
    miss = abs(x[best] - target)
    check(f"{name} nearest", abs(x[code] - target) <= miss + QUANTISATION,
          f"code {code} misses by {abs(x[code] - target):.2f} counts, code {best} by {miss:.2f}")
    expected = error_expected(x, target)
    if expected is None:
        check.near_boundary += 1
    else:
        check(f"{name} error_rule", error == expected,
              f"error {error}, the rule on the model's counts gives {expected}")

    # THE MODEL'S SEARCH ON THE RTL'S OWN COUNTS
    measured = dict(log["windows"])
    order = [c for c, _ in log["windows"]]
    try:
        model_code, _, model_error, seen = nearest_code(lambda c: measured[c], target)
    except KeyError as missing:
        check(f"{name} windows", False, f"the model asks for code {missing}, which the RTL did "
              f"not measure (RTL windows {order})")
        return
    except ValueError as garbled:
        check(f"{name} windows", False, str(garbled))
        return
    check(f"{name} windows", list(seen) == order, f"RTL windows {order}, model {list(seen)}")
    check(f"{name} model_code", code == model_code, f"RTL {code}, model {model_code}")
    check(f"{name} model_error", error == int(model_error),
          f"RTL {error}, model {int(model_error)}")


# RESET TEST
def reset_test(folder, build, name):
    simulation = compile_bench(folder, RESET_TESTBENCH, build, f"reset_{name}")
    done = run(["vvp", "-n", str(simulation)], folder, f"reset_{name}.log")
    figures = dict(FIGURE.findall(done.stdout))
    if done.returncode or not {"reset_checks", "reset_unknowns"} <= figures.keys():
        fail(f"the reset testbench did not finish (reset_{name}.log):\n"
             f"{done.stdout}{done.stderr}")
    if int(figures["reset_checks"]) == 0:
        fail("the reset testbench made no check")
    return int(figures["reset_checks"]), int(figures["reset_unknowns"]), done.stdout


# ONE BUILD
def run_build(folder, name, build, sets, cases, check):
    """The cases, lint and reset test of one SETTLE and TIMEOUT."""
    warnings = lint(folder / name, build)
    simulation = compile_bench(folder / name, TESTBENCH, build, "logic")
    write_cases(folder / name / "cases.txt", sets, cases)
    done = run(["vvp", "-n", str(simulation), "+cases=cases.txt", "+log=windows.log"],
               folder / name, "run.log")
    if done.returncode:
        fail(f"the testbench stopped ({name}/run.log):\n{done.stdout}{done.stderr}")
    header, logs = read_log(folder / name / "windows.log", len(cases))
    if (header["settle"], header["timeout"]) != (build["settle"], build["timeout"]):
        fail(f"build {name} ran with SETTLE {header['settle']} and TIMEOUT "
             f"{header['timeout']}, not {build['settle']} and {build['timeout']}")

    for case, log in zip(cases, logs):
        if abs(log["f_ref_hz"] / case["f_ref_hz"] - 1) > 1e-6:
            fail(f"case {case['name']}: the testbench's reference is {log['f_ref_hz']:.0f} Hz, "
                 f"the case's {case['f_ref_hz']:.0f} Hz")
        osc = sets[case["set"]]
        x = [osc.frequency(c) * case["window"] / case["f_ref_hz"] for c in range(64)]
        judge(case, log, x, header, check)

    reset_checks, unknowns, reset_log = reset_test(folder / name, build, name)
    failed = [f"lint ({name}): {warning}" for warning in warnings]
    failed += [f"reset ({name}): {line}" for line in reset_log.splitlines()
               if line.startswith("unknown")]
    return {"failed": failed, "failures": len(warnings) + unknowns,
            "windows": sum(len(log["windows"]) for log in logs),
            "lint_warnings": len(warnings), "reset_checks": reset_checks,
            "reset_unknowns": unknowns}


def main():
    began = time.monotonic()
    folder = work_folder()
    builds, sets, cases = load_cases()

    check = Checks()
    failed = []
    totals = dict.fromkeys(("failures", "windows", "lint_warnings", "reset_checks",
                            "reset_unknowns"), 0)
    for name, build in builds.items():
        (folder / name).mkdir(exist_ok=True)
        own = [case for case in cases if case["build"] == name]
        if not own:
            fail(f"build {name} has no case")
        result = run_build(folder, name, build, sets, own, check)
        failed += result["failed"]
        for figure in totals:
            totals[figure] += result[figure]

    for line in failed + check.failed:
        print(f"failed {line}")
    print(f"failures = {totals['failures'] + len(check.failed)}")
    print(f"cases = {len(cases)}")
    for name in builds:
        print(f"cases_{name} = {sum(case['build'] == name for case in cases)}")
    print(f"checks = {check.count + totals['reset_checks'] + len(builds)}")
    print(f"windows = {totals['windows']}")
    print(f"error_rule_near_boundary = {check.near_boundary}")
    for figure in ("lint_warnings", "reset_checks", "reset_unknowns"):
        print(f"{figure} = {totals[figure]}")
    print(f"run_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    main()
