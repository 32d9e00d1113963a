"""Writes the run folders of tests/test_seeds_summary.py into tests/cases/seeds/.

Each run is laid out as make seeds leaves it: SEED/CORNER/BENCH.log with the Makefile's exit
line, and BENCH/spec/BENCH/CORNER_sample_N/run.log with the lines that the range and span
decks print. The nominal run (folder CORNER) carries a figure far outside every sample's, so
a summary that reads it shows up.
Run from anywhere: python3 tests/cases/make_seeds_cases.py
"""
import os
import shutil

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "seeds")


def write(path, text):
    path = os.path.join(HERE, path)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def range_log(c0, c63):
    return (f"start_q_c0_high = 1.08\nperiod_high_c0_ns = 48.88\nratio_error_pct = {c0}\n"
            f"ratio_error_c0_pct = {c0}\nratio_error_pct = {c63}\nratio_error_c63_pct = {c63}\n")


def run(seed, corner, bench, exit_code, samples, nominal):
    stem = f"{seed}/{corner}/{bench}"
    write(f"{stem}.log", f"{bench} {corner}: ...\nNot a sign-off.\nexit {exit_code} {stem}\n")
    write(f"{stem}/spec/{bench}/{corner}/run.log", nominal)
    for number, text in samples.items():
        write(f"{stem}/spec/{bench}/{corner}_sample_{seed}000{number}/run.log", text)


if __name__ == "__main__":
    shutil.rmtree(HERE, ignore_errors=True)
    # range: the lowest code 0 figure in the first sample, the lowest code 63 one in the second
    run(5, "slow_cold", "range", 0, {1: range_log(-0.52, 0.31), 2: range_log(0.40, -1.20)},
        range_log(-9.0, 9.0))
    # span: the least code_spare in the middle sample
    run(5, "fast_hot", "span", 0,
        {1: "freq_c2_mhz = 28.3\ncode_spare = 19\n", 2: "code_est = 59.1\ncode_spare = 4\n",
         3: "code_spare = 7\n"},
        "code_spare = 1\n")
    # range: one sample whose 32 MHz window at code 0 had no operating point, the third missing
    run(6, "tt", "range", 1,
        {1: range_log(0.10, 0.20),
         2: "Error: Transient op failed, timestep too small\nwindow_incomplete_c0 = 1\n"
            "ratio_error_pct = 0.5\nratio_error_c63_pct = 0.5\n"},
        range_log(0.5, 0.7))
