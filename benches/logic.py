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
from model.search import nearest_code  # noqa: E402

RTL = ROOT / "rtl" / "fc_trim_search.sv"
TESTBENCH = ROOT / "tb" / "fc_trim_search_tb.sv"
RESET_TESTBENCH = ROOT / "tb" / "fc_trim_search_reset_tb.sv"
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
EVENTS = {"none": 0, "no_edges": 1, "stop": 2, "reset": 3, "restart": 4, "again": 5}
QUANTISATION = 2  # counts: each of two compared counts may be off by up to one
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
def lint(folder):
    done = run(["verilator", "--lint-only", "-Wall", str(RTL)], folder, "lint.log")
    text = done.stdout + done.stderr
    warnings = re.findall(r"^%Warning.*$", text, re.M)
    if re.search(r"^%Error", text, re.M) and not warnings:
        fail(f"verilator could not read the RTL (lint.log):\n{text}")
    return warnings


# CASES
def load_cases():
    with open(CASES, "rb") as f:
        spec = tomllib.load(f)
    sets = {name: LinearOscillator(s["r_all_on"], tuple(s["segments"]), s["c_eff"], s["td"])
            for name, s in spec["sets"].items()}
    cases = spec["cases"]
    for case in cases:
        case.setdefault("window", spec["window"])
        case.setdefault("event", "none")
        if case["set"] not in sets or case["event"] not in EVENTS:
            fail(f"case {case['name']}: unknown set or event")
    return spec["f_ref_hz"], sets, cases


def write_cases(path, sets, cases):
    with open(path, "w") as f:
        for case in cases:
            osc = sets[case["set"]]
            f.write(f"{EVENTS[case['event']]} {case['window']} {case['target']} "
                    f"{case.get('target2', 0)} {case.get('at', -1)} {case.get('level', 0)}\n")
            f.write(" ".join(f"{osc.half_period(c) * 1e9:.7f}" for c in range(64)) + "\n")


def read_log(path, count):
    """The log of each case: the lines after its last start, the reset line and the result."""
    logs = []
    header = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "settle":
            header = {"settle": int(words[1]), "timeout": int(words[3]),
                      "f_ref_hz": 0.5e9 / float(words[5])}
        elif words[0] == "case":
            logs.append({"windows": [], "reset": None, "result": None})
        elif words[0] == "start":
            logs[-1]["windows"] = []
        elif words[0] == "window":
            logs[-1]["windows"].append((int(words[1]), int(words[2])))
        elif words[0] == "reset":
            logs[-1]["reset"] = tuple(int(w) for w in words[1:4])
        elif words[0] in ("done", "hang"):
            logs[-1]["result"] = [words[0]] + [int(w) for w in words[1:]]
        elif words[0] not in ("first", "end"):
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


def judge(case, log, x, header, check):
    """x[code] is the model's count at each code, from the parameter set's frequencies."""
    name = case["name"]
    target = case["target"]
    if case["event"] in ("reset", "restart", "again"):
        target = case["target2"]
    bound = 7 * (header["settle"] + 3 * header["timeout"] + case["window"] + 4) \
        + 2 * header["timeout"] + 4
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
    if case["event"] in ("no_edges", "stop"):
        return

    # NEAREST IN FREQUENCY
    best = min(range(64), key=lambda c: abs(x[c] - target))
    miss = abs(x[best] - target)
    check(f"{name} nearest", abs(x[code] - target) <= miss + QUANTISATION,
          f"code {code} misses by {abs(x[code] - target):.2f} counts, code {best} by {miss:.2f}")
    lower = max([c for c in range(64) if x[c] <= target], default=0)
    lsb = x[63] - x[62] if lower == 63 else x[lower + 1] - x[lower]
    if abs(miss - lsb) > QUANTISATION:
        check(f"{name} error_rule", error == int(miss > lsb),
              f"error {error}, miss {miss:.2f} counts against one LSB of {lsb:.2f}")
    else:
        check.near_boundary += 1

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
def reset_test(folder):
    simulation = folder / "reset.vvp"
    done = run(["iverilog", "-g2012", "-o", str(simulation), str(RESET_TESTBENCH), str(RTL)],
               folder, "reset_compile.log")
    if done.returncode:
        fail(f"iverilog could not compile the reset testbench:\n{done.stderr}")
    done = run(["vvp", "-n", str(simulation)], folder, "reset.log")
    figures = dict(FIGURE.findall(done.stdout))
    if done.returncode or not {"reset_checks", "reset_unknowns"} <= figures.keys():
        fail(f"the reset testbench did not finish (reset.log):\n{done.stdout}{done.stderr}")
    if int(figures["reset_checks"]) == 0:
        fail("the reset testbench made no check")
    return int(figures["reset_checks"]), int(figures["reset_unknowns"]), done.stdout


def main():
    began = time.monotonic()
    folder = work_folder()
    f_ref, sets, cases = load_cases()

    warnings = lint(folder)

    simulation = folder / "logic.vvp"
    done = run(["iverilog", "-g2012", "-o", str(simulation), str(TESTBENCH), str(RTL)],
               folder, "compile.log")
    if done.returncode:
        fail(f"iverilog could not compile the testbench:\n{done.stderr}")
    write_cases(folder / "cases.txt", sets, cases)
    done = run(["vvp", "-n", str(simulation), "+cases=cases.txt", "+log=windows.log"], folder,
               "run.log")
    if done.returncode:
        fail(f"the testbench stopped (run.log):\n{done.stdout}{done.stderr}")
    header, logs = read_log(folder / "windows.log", len(cases))
    if abs(header["f_ref_hz"] / f_ref - 1) > 1e-9:
        fail(f"the testbench's reference is {header['f_ref_hz']:.0f} Hz, "
             f"the cases' {f_ref:.0f} Hz")

    check = Checks()
    for case, log in zip(cases, logs):
        osc = sets[case["set"]]
        x = [osc.frequency(c) * case["window"] / f_ref for c in range(64)]
        judge(case, log, x, header, check)

    reset_checks, unknowns, reset_log = reset_test(folder)

    for warning in warnings:
        print(f"failed lint: {warning}")
    for failed in check.failed:
        print(f"failed {failed}")
    for line in reset_log.splitlines():
        if line.startswith("unknown"):
            print(f"failed reset: {line}")
    failures = len(check.failed) + unknowns + len(warnings)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"checks = {check.count + reset_checks + 1}")
    print(f"windows = {sum(len(log['windows']) for log in logs)}")
    print(f"error_rule_near_boundary = {check.near_boundary}")
    print(f"lint_warnings = {len(warnings)}")
    print(f"reset_checks = {reset_checks}")
    print(f"reset_unknowns = {unknowns}")
    print(f"run_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    main()
