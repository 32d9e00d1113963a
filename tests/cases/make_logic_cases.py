"""Writes tests/cases/logic_cases.toml for benches/logic.py, from any folder."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
from model.oscillator import LinearOscillator  # noqa: E402
from logic import error_expected  # noqa: E402

F_REF = 4e6
WINDOW = 256
TARGET = round(32e6 * WINDOW / F_REF)
SWEEP = 40
BUILDS = {"default": (16, 64), "other": (40, 32)}  # SETTLE, TIMEOUT
RULE = "rule"  # expect_error from the error rule, where the counts' quantisation decides it


def binary(unit, top=None):
    segments = [float(unit * 2 ** bit) for bit in range(6)]
    if top is not None:
        segments[5] = round(top, 6)
    return tuple(segments)


# PARAMETER SETS SHAPED LIKE THE CORNERS
SHAPED = {
    "tt": LinearOscillator(36.7e3, binary(410), 297e-15, 1.8e-9),
    "slow_cold": LinearOscillator(40.4e3, binary(451), 319e-15, 2.0e-9),
    "fast_hot": LinearOscillator(33.0e3, binary(369), 285e-15, 1.6e-9),
    "carry": LinearOscillator(36.7e3, binary(410, 1.025 * 32 * 410), 297e-15, 1.8e-9),
}


def counts(oscillator, window=WINDOW, f_ref=F_REF):
    return [oscillator.frequency(code) * window / f_ref for code in range(64)]


def whole_counts(code, lower, upper):
    """The tt shape with C_eff and td solved so that code and code + 1 give whole counts."""
    shape = SHAPED["tt"]
    half = [WINDOW / F_REF / (2 * n) for n in (lower, upper)]
    r = [shape.resistance(c) for c in (code, code + 1)]
    c_eff = (half[0] - half[1]) / (r[0] - r[1])
    return LinearOscillator(shape.r_all_on, shape.segments, c_eff, half[0] - r[0] * c_eff)


# PARAMETER SETS WITH WHOLE COUNTS AT TWO CODES
WHOLE = {
    "whole_39": (39, 2040, 2056),
    "whole_62": (62, 2496, 2520),
    "whole_0": (0, 1570, 1580),
}
SETS = dict(SHAPED)
SETS.update({name: whole_counts(*pair) for name, pair in WHOLE.items()})

# A CLOCK SLOWER THAN THE REFERENCE (0.74 TO 1.2 MHZ)
# Each osc_clk edge then takes several reference cycles, so a count read before the
# handshake has finished, or a gate of one reference cycle, shows.
SLOW_WINDOW = 4096
SETS["slow_clock"] = LinearOscillator(36.7e3, binary(410), 10e-12, 50e-9)

# CLOCKS FAR SLOWER THAN THE REFERENCE
# 247 to 400 kHz is 10 to 16 reference cycles a period, within the handshake's reach at
# TIMEOUT 64 (3 periods and 3 cycles under TIMEOUT) and beyond it at 32. 93 to 150 kHz is
# beyond it at both. A window of 32768 gives steps of 13 to 20 counts.
CRAWL_WINDOW = 32768
SETS["crawl_clock"] = LinearOscillator(36.7e3, binary(410), 30e-12, 150e-9)
SETS["stalled_clock"] = LinearOscillator(36.7e3, binary(410), 80e-12, 400e-9)

# A REFERENCE FAR SLOWER THAN THE OSCILLATOR
# 80 kHz is 400 tt cycles at 32 MHz: a window of 2 gives steps of about 6 counts, and 4 or
# more resolve a tenth of a step. 16 kHz (2000 cycles) resolves from a window of 2.
SLOW_REF = 80e3
SLOWEST_REF = 16e3

cases = []


def case(name, set_name, target, **fields):
    fields = dict(fields)
    if fields.get("expect_error") == RULE:
        x = counts(SETS[set_name], fields.get("window", WINDOW), fields.get("f_ref_hz", F_REF))
        expected = error_expected(x, target)
        if expected is None:
            del fields["expect_error"]
        else:
            fields["expect_error"] = expected
    cases.append(dict(name=name, set=set_name, target=int(target), **fields))


def nearest(x, target):
    return min(range(64), key=lambda c: (abs(x[c] - target), c))


def around(name, set_name, x, code, **fields):
    """Targets a fifth of an LSB (at least 3 counts) either side of the half between two codes."""
    half = (x[code] + x[code + 1]) / 2
    offset = max(3, 0.2 * (x[code + 1] - x[code]))
    case(f"{name}_half_low_{code}", set_name, round(half - offset), expect_code=code,
         expect_error=RULE, **fields)
    case(f"{name}_half_high_{code}", set_name, round(half + offset), expect_code=code + 1,
         expect_error=RULE, **fields)


# BEYOND THE SPAN, HALF AN LSB, EXACT CODES
# The error of each follows the rule on the model's counts: near code 0 the step of the
# shaped sets is 8 to 11 counts, so the resolution rule sets it or leaves it to the counts.
for name in SHAPED:
    x = counts(SETS[name])
    trimmed = nearest(x, TARGET)
    case(f"{name}_nominal", name, TARGET, expect_code=trimmed, expect_error=0)
    case(f"{name}_above_63", name, round(x[63] + 3 * (x[63] - x[62])), expect_code=63,
         expect_error=1)
    case(f"{name}_above_63_within", name, round(x[63] + 0.5 * (x[63] - x[62])), expect_code=63,
         expect_error=RULE)
    case(f"{name}_below_0", name, round(x[0] - 3 * (x[1] - x[0])), expect_code=0, expect_error=1)
    case(f"{name}_below_0_within", name, round(x[0] - 0.5 * (x[1] - x[0])), expect_code=0,
         expect_error=RULE)
    around(name, name, x, trimmed)
    if name == "carry":
        around(name, name, x, 31)
    for code in sorted({0, 31, 32, trimmed, 63}):
        if code == trimmed and round(x[code]) == TARGET:
            continue
        case(f"{name}_exact_{code}", name, round(x[code]), expect_code=code, expect_error=RULE)

# WHOLE COUNTS: TIES, THE STRICT LSB RULE
case("whole_39_tie", "whole_39", 2048, expect_code=39, expect_error=0)
case("whole_39_above_tie", "whole_39", 2049, expect_code=40, expect_error=0)
case("whole_39_below_tie", "whole_39", 2047, expect_code=39, expect_error=0)
case("whole_62_one_lsb_above_63", "whole_62", 2544, expect_code=63, expect_error=0)
case("whole_62_past_one_lsb_above_63", "whole_62", 2545, expect_code=63, expect_error=1)
case("whole_62_exact_63", "whole_62", 2520, expect_code=63, expect_error=0)
case("whole_0_tie", "whole_0", 1575, expect_code=0, expect_error=0)
case("whole_0_above_tie", "whole_0", 1576, expect_code=1, expect_error=0)
case("whole_0_one_lsb_below_0", "whole_0", 1560, expect_code=0, expect_error=0)
case("whole_0_past_one_lsb_below_0", "whole_0", 1559, expect_code=0, expect_error=1)

# SLOW CLOCK
# At 0.74 to 1.2 MHz a window of 4096 gives steps of 5 to 10 counts, so the resolution
# rule ends most of these with error.
x = counts(SETS["slow_clock"], SLOW_WINDOW)
slow = nearest(x, 1000)
case("slow_clock_nominal", "slow_clock", 1000, window=SLOW_WINDOW, expect_code=slow,
     expect_error=RULE)
case(f"slow_clock_half_low_{slow}", "slow_clock", round((x[slow] + x[slow + 1]) / 2 - 3),
     window=SLOW_WINDOW, expect_code=slow, expect_error=RULE)
case(f"slow_clock_half_high_{slow}", "slow_clock", round((x[slow] + x[slow + 1]) / 2 + 3),
     window=SLOW_WINDOW, expect_code=slow + 1, expect_error=RULE)
case("slow_clock_below_0", "slow_clock", round(x[0] - 3 * (x[1] - x[0])), window=SLOW_WINDOW,
     expect_code=0, expect_error=1)
case("slow_clock_above_63", "slow_clock", round(x[63] + 3 * (x[63] - x[62])),
     window=SLOW_WINDOW, expect_code=63, expect_error=1)
case("slow_clock_restart_at_17", "slow_clock", 1000, window=SLOW_WINDOW, event="restart", at=17,
     target2=1100)
case("slow_clock_stop_mid_window", "slow_clock", 1000, window=SLOW_WINDOW, event="stop", at=10000,
     level=0, expect_error=1, expect_windows=2)

# OSCILLATOR FAULTS, RESET AND RESTART
# With a window of 256 the first window opens at cycle 17 after start and its gate closes at
# 273. The handshake waits through 273 and 274, the count is read on the edge after 275 and
# compared on the edge after 276, and the decision is taken after 1657. The third window
# opens about 570 and closes about 830, so cycle 700 falls inside it. The restarts land in
# the settle interval (5), in each wait of the handshake (273, 274), on the edge where the
# count is read (275), on the compare and decision edges (276, 1657) and in an open window
# (700).
case("no_edges", "tt", TARGET, event="no_edges", expect_error=1, expect_windows=0)
case("stop_low_mid_window", "tt", TARGET, event="stop", at=700, level=0, expect_error=1,
     expect_windows=2)
case("stop_high_mid_window", "tt", TARGET, event="stop", at=700, level=1, expect_error=1,
     expect_windows=2)
case("reset_mid_window", "tt", TARGET, event="reset", at=700, target2=1800)
case("reset_in_settle", "tt", TARGET, event="reset", at=5, target2=2300)
for at, target2 in ((5, 2200), (273, 1700), (274, 2400), (275, 1900), (700, 2300)):
    case(f"restart_at_{at}", "tt", TARGET, event="restart", at=at, target2=target2)
case("again_after_done", "tt", TARGET, event="again", target2=1700)
case("tt_window_1024", "tt", 4 * TARGET, window=1024, expect_code=nearest(counts(SETS["tt"], 1024),
                                                                           4 * TARGET))

# SWEEP FROM 2 LSB BELOW CODE 0 TO 2 LSB ABOVE CODE 63
for name in SHAPED:
    x = counts(SETS[name])
    low = x[0] - 2 * (x[1] - x[0])
    high = x[63] + 2 * (x[63] - x[62])
    for k in range(SWEEP):
        case(f"{name}_sweep_{k:02d}", name, round(low + (high - low) * k / (SWEEP - 1)))

# RESTART ON THE COMPARE AND DECISION EDGES
for at, target2 in ((276, 2100), (1657, 1950)):
    case(f"restart_at_{at}", "tt", TARGET, event="restart", at=at, target2=target2)

# START WHILE THE RESET SYNCHRONISER HOLDS THE SEARCH
# The start is sampled on the first, second or third reference edge after rst_n rises; the
# search leaves reset on the second.
for build in BUILDS:
    suffix = "" if build == "default" else f"_{build}"
    for at in range(3):
        case(f"start_{at + 1}_edges_after_reset{suffix}", "tt", TARGET, event="early", at=at,
             build=build, expect_code=39, expect_error=0)

# SHORT WINDOWS
# At 4 MHz a window of 16 counts about 128 at 32 MHz, with steps of about one count, and the
# result must not be trusted. Windows under 2 cycles end before any gate opens.
x = counts(SETS["tt"])
for window in (2, 4, 8, 16):
    case(f"tt_window_{window}", "tt", round(TARGET * window / WINDOW), window=window,
         expect_error=1)
for window in (0, 1):
    case(f"tt_window_{window}", "tt", 0, window=window, expect_error=1, expect_windows=0,
         aborts=1)
for f_ref in (SLOW_REF, SLOWEST_REF):
    for window in (2, 4, 8, 16):
        target = round(32e6 * window / f_ref)
        code = nearest(counts(SETS["tt"], window, f_ref), target)
        case(f"tt_window_{window}_ref_{f_ref / 1e3:.0f}k", "tt", target, window=window,
             f_ref_hz=f_ref, expect_code=code, expect_error=RULE)
x = counts(SETS["fast_hot"], 64, SLOW_REF)
case("fast_hot_window_64_ref_80k", "fast_hot", round(32e6 * 64 / SLOW_REF), window=64,
     f_ref_hz=SLOW_REF, expect_code=nearest(x, round(32e6 * 64 / SLOW_REF)), expect_error=0)
case("fast_hot_window_64_ref_80k_exact_63", "fast_hot", round(x[63]), window=64,
     f_ref_hz=SLOW_REF, expect_code=63, expect_error=0)

# A REFERENCE FAR FASTER THAN THE OSCILLATOR
x = counts(SETS["crawl_clock"], CRAWL_WINDOW)
for label, code in (("nominal", 32), ("exact_0", 0), ("exact_63", 63)):
    case(f"crawl_clock_{label}", "crawl_clock", round(x[code]), window=CRAWL_WINDOW,
         expect_code=code, expect_error=RULE)
case("crawl_clock_half_high_20", "crawl_clock", round((x[20] + x[21]) / 2 + 0.2 * (x[21] - x[20])),
     window=CRAWL_WINDOW, expect_code=21, expect_error=RULE)
# The osc side leaves reset on its own second edge, up to 32 reference cycles after rst_n,
# and a start on the first edge would open the first gate at 19.
case("crawl_clock_start_1_edge_after_reset", "crawl_clock", round(x[32]), window=CRAWL_WINDOW,
     event="early", at=0, expect_code=32, expect_error=RULE)
case("stalled_clock", "stalled_clock", 1000, window=CRAWL_WINDOW, expect_error=1,
     expect_windows=0, aborts=1)

# OSCILLATOR STOPPED AND RESUMED WITHOUT RESET
# Stopped in the third window, the search ends with error; the clock resumes and a new start
# trims. Stopped in the settle interval and resumed before the gate, the search never sees it.
case("resume_after_stop_low", "tt", TARGET, event="resume", at=700, level=0, target2=2100,
     expect_code=nearest(counts(SETS["tt"]), 2100), expect_error=0)
case("resume_after_stop_high", "tt", TARGET, event="resume", at=700, level=1, target2=1900,
     expect_code=nearest(counts(SETS["tt"]), 1900), expect_error=0)
case("resume_in_settle", "tt", TARGET, event="resume", at=3, resume=12, level=1, target2=TARGET,
     expect_code=39, expect_error=0)

# OTHER SETTLE AND TIMEOUT
# The first window then opens at cycle 41 and its gate closes at 297, the count is read after
# 299 and compared after 300.
OTHER = {"build": "other"}
for name in SHAPED:
    x = counts(SETS[name])
    trimmed = nearest(x, TARGET)
    case(f"{name}_nominal_other", name, TARGET, expect_code=trimmed, expect_error=0, **OTHER)
    around(f"{name}_other", name, x, trimmed, **OTHER)
case("whole_39_tie_other", "whole_39", 2048, expect_code=39, expect_error=0, **OTHER)
case("whole_0_past_one_lsb_below_0_other", "whole_0", 1559, expect_code=0, expect_error=1,
     **OTHER)
x = counts(SETS["tt"])
case("tt_below_0_other", "tt", round(x[0] - 3 * (x[1] - x[0])), expect_code=0, expect_error=1,
     **OTHER)
case("no_edges_other", "tt", TARGET, event="no_edges", expect_error=1, expect_windows=0, **OTHER)
case("stop_low_mid_window_other", "tt", TARGET, event="stop", at=700, level=0, expect_error=1,
     expect_windows=2, **OTHER)
for at, target2 in ((5, 2200), (297, 1700), (298, 2400), (299, 1900), (300, 2100),
                    (700, 2300)):
    case(f"restart_at_{at}_other", "tt", TARGET, event="restart", at=at, target2=target2,
         **OTHER)
case("resume_after_stop_low_other", "tt", TARGET, event="resume", at=700, level=0, target2=2100,
     expect_code=nearest(counts(SETS["tt"]), 2100), expect_error=0, **OTHER)
x = counts(SETS["slow_clock"], SLOW_WINDOW)
case("slow_clock_below_0_other", "slow_clock", round(x[0] - 3 * (x[1] - x[0])),
     window=SLOW_WINDOW, expect_code=0, expect_error=1, **OTHER)
case("slow_clock_nominal_other", "slow_clock", 1000, window=SLOW_WINDOW, expect_code=slow,
     expect_error=RULE, **OTHER)
x = counts(SETS["crawl_clock"], CRAWL_WINDOW)
case("crawl_clock_nominal_other", "crawl_clock", round(x[32]), window=CRAWL_WINDOW,
     expect_error=1, expect_windows=0, aborts=1, **OTHER)
for window in (2, 16):
    case(f"tt_window_{window}_other", "tt", round(TARGET * window / WINDOW), window=window,
         expect_error=1, **OTHER)
case("tt_window_1_other", "tt", 0, window=1, expect_error=1, expect_windows=0, aborts=1,
     **OTHER)
case("tt_window_4_ref_80k_other", "tt", round(32e6 * 4 / SLOW_REF), window=4, f_ref_hz=SLOW_REF,
     expect_code=nearest(counts(SETS["tt"], 4, SLOW_REF), round(32e6 * 4 / SLOW_REF)),
     expect_error=RULE, **OTHER)


def value(v):
    return f'"{v}"' if isinstance(v, str) else repr(v)


with open(os.path.join(HERE, "logic_cases.toml"), "w") as f:
    f.write("# Generated by tests/cases/make_logic_cases.py for benches/logic.py: do not edit.\n"
            "# The sets are test inputs shaped like the corners' fits of model.oscillator, not\n"
            "# fitted values; the carry set has a 2.5 % heavy segment 5, so the 31 -> 32 step is\n"
            "# about 1.8 LSB, and the whole_* sets have C_eff and td solved so that two codes\n"
            "# give whole counts (the ties and the strict LSB rule are then exact).\n"
            "# Counts are osc_clk cycles in a window of reference cycles at f_ref. A case runs\n"
            "# on the build of the testbench named by build, with that SETTLE and TIMEOUT.\n")
    f.write(f"f_ref_hz = {F_REF:.0f}\nwindow = {WINDOW}\n\n")
    f.write("cases = [\n")
    for c in cases:
        f.write("  { " + ", ".join(f"{k} = {value(v)}" for k, v in c.items()) + " },\n")
    f.write("]\n")
    for name, (settle, timeout) in BUILDS.items():
        f.write(f"\n[builds.{name}]\nsettle = {settle}\ntimeout = {timeout}\n")
    for name, osc in SETS.items():
        f.write(f"\n[sets.{name}]\nr_all_on = {osc.r_all_on!r}\n")
        f.write("segments = [" + ", ".join(repr(s) for s in osc.segments) + "]\n")
        f.write(f"c_eff = {osc.c_eff!r}\ntd = {osc.td!r}\n")
print(f"{len(cases)} cases in logic_cases.toml")
