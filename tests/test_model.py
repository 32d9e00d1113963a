"""The model's equations, its fit from block-bench figures, and the block decks' parsing."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks, fit, ngspice  # noqa: E402
from model.oscillator import Oscillator, code_bits  # noqa: E402

SEGMENTS = (400.0, 800.0, 1600.0, 3200.0, 6400.0, 12800.0)


def ideal(c_eff=300e-15, td=1.5e-9):
    return Oscillator(37e3, SEGMENTS, c_eff=c_eff, td=td)


# EQUATIONS

def test_period_of_an_ideal_rc():
    # code 0: R = 37 k + 25.2 k = 62.2 k; T = 2 (62.2 k * 300 fF + 1.5 ns) = 40.32 ns
    osc = ideal()
    assert osc.resistance(0) == pytest.approx(62.2e3, rel=1e-12)
    assert osc.period(0) == pytest.approx(40.32e-9, rel=1e-4)
    assert osc.frequency(63) == pytest.approx(1 / (2 * (37e3 * 300e-15 + 1.5e-9)), rel=1e-4)


def test_td_adds_and_segments_subtract_with_set_bits():
    osc = ideal()
    assert osc.period(10) > osc.period(11)  # a set bit shorts its segment: higher frequency
    assert ideal(td=2e-9).period(5) - ideal(td=1e-9).period(5) == pytest.approx(2e-9, rel=1e-9)


def test_bits_msb_first_and_range_checked():
    assert code_bits(0b100110) == [1, 0, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        code_bits(64)
    with pytest.raises(ValueError):
        Oscillator(37e3, SEGMENTS[:5], 300e-15, 1e-9)
    with pytest.raises(ValueError):
        ideal().period(3, low=True)  # the low range was not fitted


# FIT FROM BLOCK-BENCH FIGURES

def figures(osc, codes, start=30e-9, ramp_share=0.85):
    """Block-bench figures of an ideal oscillator: the edges of each half-period."""
    values = {"r_ohm_c63": osc.r_all_on}
    for bit, seg in enumerate(osc.segments):
        values[f"r_ohm_c{63 & ~(1 << bit)}"] = osc.r_all_on + seg
    for code in codes:
        tag = f"c{code}_r0"
        half = osc.half_period(code)
        t_ramp = osc.resistance(code) * osc.c_eff * ramp_share
        values.update({
            f"t0_{tag}": start, f"t1_{tag}": start + t_ramp, f"t2_{tag}": start + half - 0.4e-9,
            f"t2b_{tag}": start + half - 0.25e-9, f"t3_{tag}": start + half,
            f"v_rtop_c{code}": 0.47, f"ib_c{code}": 0.47 / osc.resistance(code), f"v_trip_c{code}": 0.44,
            f"i_ramp_{tag}": 0.47 / osc.resistance(code)})
    return values


@pytest.mark.parametrize("codes", [(0, 63), (63, 0), (7, 50)])
def test_fit_recovers_c_eff_and_td(codes):
    truth = ideal(c_eff=321e-15, td=0.73e-9)
    osc, halves = fit.fit(figures(truth, codes), codes)
    assert osc.c_eff == pytest.approx(321e-15, rel=1e-4)
    assert osc.td == pytest.approx(0.73e-9, rel=1e-4)
    assert osc.segments == pytest.approx(SEGMENTS, rel=1e-9)
    for code in (0, 19, 39, 58, 63):
        assert osc.frequency(code) == pytest.approx(truth.frequency(code), rel=1e-4)
    assert set(halves) == {(codes[0], False), (codes[1], False)}


def test_parts_of_a_half_period():
    truth = ideal()
    values = figures(truth, (0, 63))
    r, half = fit.at_code(values, 0)
    assert r == pytest.approx(62.2e3)
    assert half.t_ramp / r == pytest.approx(0.85 * 300e-15, rel=1e-9)
    assert r * half.t_ramp / r + half.td_cmp + half.t_path == pytest.approx(truth.half_period(0), rel=1e-9)
    assert half.c_ramp == pytest.approx((0.47 / r) * half.t_ramp / 0.44, rel=1e-9)
    assert half.trip_ratio == pytest.approx(0.44 / 0.47)


def test_missing_or_garbled_figures_fail():
    values = figures(ideal(), (0, 63))
    for key in ("t3_c0_r0", "r_ohm_c59", "v_trip_c63"):
        broken = dict(values)
        del broken[key]
        with pytest.raises(fit.FitError):
            fit.fit(broken, (0, 63))
    broken = dict(values, t1_c0_r0=math.nan)
    with pytest.raises(fit.FitError):
        fit.fit(broken, (0, 63))
    broken = dict(values, t2_c63_r0=values["t0_c63_r0"] - 1e-9)  # an edge before the release
    with pytest.raises(fit.FitError):
        fit.fit(broken, (0, 63))
    with pytest.raises(fit.FitError):
        fit.fit(values, (0, 0))
    with pytest.raises(fit.FitError):
        fit.fit(values, (0,))


# BLOCK DECKS

def test_wire_loads_come_from_the_top_level():
    loads = dict((net.upper(), value) for _, net, value in blocks.wire_loads())
    assert loads["VBP"] == "15f" and loads["RSTA"] == "6f" and len(loads) == 18


def test_segment_codes_and_trim_sources():
    assert blocks.segment_codes() == [63, 62, 61, 59, 55, 47, 31]
    # code 5 = 000101: TRIM2 and TRIM0 set, their inverting drivers' sources at 0 V
    lines = blocks._trim_alters(5, 1.2)
    assert lines[3] == "alter Vt2 dc = 0.0" and lines[5] == "alter Vt0 dc = 0.0"
    assert lines[0] == "alter Vt5 dc = 1.2"


def test_deck_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        blocks.dc_deck([0, 63], 1.2, 27)


# NGSPICE RUNNER

def test_figures_read_numbers_only():
    values = ngspice.figures("a = 1.5\nb = nan\nc = fast\n  d = -2e-9\na = 3\n")
    assert values["a"] == 3 and values["d"] == -2e-9 and math.isnan(values["b"]) and "c" not in values


def test_simulate_reads_a_deck_and_fails_on_an_error(tmp_path):
    divider = "V1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n"
    values, _ = ngspice.simulate(f"* ok\n{divider}.control\nop\necho \"x = $&v(b)\"\n.endc\n.end\n",
                                 "ok", tmp_path)
    assert values == {"x": 0.75} and (tmp_path / "ok.log").is_file()
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.simulate(f"* bad\n{divider}.control\nnotacommand 1\n.endc\n.end\n", "bad", tmp_path)
