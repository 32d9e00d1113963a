"""Summary of make seeds: the range and span benches' mismatch samples under further seeds.

Each run is one bench at one corner and seed, logged by the Makefile as
build/seeds/SEED/CORNER/BENCH.log (the output of signoff sim, then "exit N SEED/CORNER/BENCH"),
with its run folder beside it. A sample has a value when its run.log holds every figure that
the bench's mismatch row judges, prints no window_incomplete and shows no ngspice error,
as signoff voids such a run. A sample folder missing from the count asked for is a sample
without a value.

Prints a Markdown table, one line a run, with the worst figures over the samples that have
a value: the span of the ratio error at codes 0 and 63 (range) and the least code_spare
(span). Exits 1 when a sample has no value, a run's exit line is missing or not 0, or a log
can't be read.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.ngspice import ERROR, figures  # noqa: E402

FIGURES = {"range": ("ratio_error_c0_pct", "ratio_error_c63_pct"), "span": ("code_spare",)}
EXIT = re.compile(r"^exit (-?\d+) (\S+)\s*$", re.M)


class SummaryError(RuntimeError):
    pass


def sample_values(run_log, bench):
    """The judged figures of one sample, or None when the sample has no value."""
    try:
        text = run_log.read_text(errors="replace")
    except OSError:
        return None
    if ERROR.search(text) or re.search(r"^window_incomplete", text, re.M):
        return None
    values = figures(text)
    if any(name not in values for name in FIGURES[bench]):
        return None
    return {name: values[name] for name in FIGURES[bench]}


def summarise(log_path, samples):
    """One run: its bench, corner and seed, the samples with and without a value, the worst
    figures and the exit code that the Makefile recorded."""
    log_path = Path(log_path)
    try:
        seed, corner = log_path.parts[-3], log_path.parts[-2]
    except IndexError:
        raise SummaryError(f"{log_path} is not SEED/CORNER/BENCH.log")
    bench = log_path.stem
    if bench not in FIGURES:
        raise SummaryError(f"{log_path}: no figures known for bench {bench}")
    try:
        text = log_path.read_text(errors="replace")
    except OSError as error:
        raise SummaryError(f"{log_path} can't be read: {error}")
    exits = [int(code) for code, _ in EXIT.findall(text)]
    if not exits:
        raise SummaryError(f"{log_path} has no exit line")

    folder = log_path.with_suffix("") / "spec" / bench
    runs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    found = [values for values in (sample_values(run, bench) for run in runs) if values]
    worst = {}
    for name in FIGURES[bench]:
        column = [values[name] for values in found]
        worst[name] = (min(column), max(column)) if column else None
    return {"bench": bench, "corner": corner, "seed": seed, "with_value": len(found),
            "without_value": max(samples, len(runs)) - len(found), "worst": worst, "exit": exits[-1]}


def worst_text(run):
    worst = run["worst"]
    if run["bench"] == "range":
        parts = []
        for code in ("0", "63"):
            pair = worst[f"ratio_error_c{code}_pct"]
            parts.append(f"code {code}: {pair[0]:+.2f} … {pair[1]:+.2f} %" if pair else f"code {code}: none")
        return ", ".join(parts)
    pair = worst["code_spare"]
    return f"least code_spare {pair[0]:g}" if pair else "none"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples asked of each run")
    parser.add_argument("logs", nargs="+", help="build/seeds/SEED/CORNER/BENCH.log")
    args = parser.parse_args(argv)

    failed = False
    lines = ["| bench | corner | seed | samples with a value | without a value | worst | exit |",
             "|---|---|---|---|---|---|---|"]
    for log in args.logs:
        try:
            run = summarise(log, args.samples)
        except SummaryError as error:
            print(f"seeds: {error}", file=sys.stderr)
            failed = True
            continue
        failed |= run["without_value"] > 0 or run["exit"] != 0
        lines.append(f"| {run['bench']} | {run['corner']} | {run['seed']} | {run['with_value']} | "
                     f"{run['without_value']} | {worst_text(run)} | {run['exit']} |")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
