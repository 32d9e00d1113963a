"""The model's equations, its fit from block-bench figures, and the block decks' parsing."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks, fit, ngspice  # noqa: E402
from model.oscillator import (BlockPoint, LinearOscillator, Oscillator, code_bits,  # noqa: E402
                              first_order_ramp, interpolate, resistance)

SEGMENTS = (400.0, 800.0, 1600.0, 3200.0, 6400.0, 12800.0)
C_EFF, T_CMP, T_PATH_A, T_PATH_B = 300e-15, 2.0e-9, 0.28e-9, 0.26e-9


def point(code, c_eff=C_EFF, scale=1.0):
    """An ideal block point: the ramp R * C_eff, the delays fixed."""
    r = resistance(code, 37e3, SEGMENTS)
    return BlockPoint(code, r * c_eff, scale * T_CMP, scale * T_PATH_A, scale * T_PATH_B)


def ideal(codes=(0, 32, 63)):
    return Oscillator(37e3, SEGMENTS, tuple(point(c) for c in codes))


# EQUATIONS

def test_period_of_ideal_parts():
    # code 0: R = 37 k + 25.2 k = 62.2 k; T = 2 (62.2 k * 300 fF + 2 ns) + 0.28 + 0.26 ns = 41.86 ns
    osc = ideal()
    assert osc.resistance(0) == pytest.approx(62.2e3, rel=1e-12)
    assert osc.period(0) == pytest.approx(41.86e-9, rel=1e-4)
    assert osc.half_period(0) == pytest.approx(20.93e-9, rel=1e-4)
    # between the measured codes the ideal parts are read back exactly (ramp linear in R)
    for code in (5, 19, 39, 58):
        r = osc.resistance(code)
        assert osc.period(code) == pytest.approx(2 * (r * C_EFF + T_CMP) + T_PATH_A + T_PATH_B, rel=1e-4)


def test_each_part_counts_once_with_its_sign():
    base = ideal().period(20)
    for name, share in (("t_ramp", 2), ("td_cmp", 2), ("t_path_a", 1), ("t_path_b", 1)):
        points = []
        for code in (0, 32, 63):
            p = point(code)
            points.append(BlockPoint(**{**p.__dict__, name: getattr(p, name) + 1e-9}))
        grown = Oscillator(37e3, SEGMENTS, tuple(points)).period(20)
        assert grown - base == pytest.approx(share * 1e-9, rel=1e-6), name


def test_delays_read_in_inverse_resistance():
    # a delay proportional to 1/R is read exactly between three codes
    points = tuple(BlockPoint(c, 1e-8, 1e-4 / resistance(c, 37e3, SEGMENTS), 1e-10, 1e-10) for c in (0, 32, 63))
    osc = Oscillator(37e3, SEGMENTS, points)
    assert osc.parts(45)[1] == pytest.approx(1e-4 / osc.resistance(45), rel=1e-3)
    assert interpolate([(1.0, 2.0), (3.0, 4.0)], 2.0) == pytest.approx(3.0)
    assert interpolate([(1.0, 1.0), (2.0, 4.0), (3.0, 9.0)], 4.0) == pytest.approx(16.0)


def test_one_code_gives_its_own_figures():
    osc = ideal(codes=(39,))
    assert osc.period(39) == pytest.approx(2 * (point(39).t_ramp + T_CMP) + T_PATH_A + T_PATH_B, rel=1e-12)


def test_bits_msb_first_and_range_checked():
    assert code_bits(0b100110) == [1, 0, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        code_bits(64)
    with pytest.raises(ValueError):
        Oscillator(37e3, SEGMENTS[:5], (point(0),))
    with pytest.raises(ValueError):
        ideal().period(3, low=True)  # the low range was not measured
    with pytest.raises(ValueError):
        Oscillator(37e3, SEGMENTS, (point(0), point(0)))
    with pytest.raises(ValueError):
        BlockPoint(0, 1e-8, -1e-9, 1e-10, 1e-10)


def test_first_order_ramp():
    # 300 fF from 3 mV to 443 mV at 10 uA: 13.2 ns
    assert first_order_ramp(300e-15, 0.443, 0.003, 10e-6) == pytest.approx(13.2e-9, rel=1e-9)


def test_linear_form_of_the_test_shapes():
    shape = LinearOscillator(37e3, SEGMENTS, 300e-15, 1.5e-9)
    assert shape.period(0) == pytest.approx(2 * (62.2e3 * 300e-15 + 1.5e-9), rel=1e-12)


# BLOCKS FROM BENCH FIGURES

def figures(osc, codes, ranges=(0,), start=30e-9):
    """Block-bench figures of an oscillator: the edges each bench measures, and the dc bench."""
    values = {"r_ohm_c63": osc.r_all_on, "c_ramp": 295e-15}
    for bit, seg in enumerate(osc.segments):
        values[f"r_ohm_c{63 & ~(1 << bit)}"] = osc.r_all_on + seg
    for code in codes:
        r = osc.resistance(code)
        values.update({f"v_rtop_c{code}": 0.47, f"ib_c{code}": 0.47 / r, f"v_trip_c{code}": 0.44,
                       f"i_ramp_c{code}": 1.001 * 0.47 / r})
        for low in ranges:
            tag = f"c{code}_r{low}"
            t_ramp, td_cmp, path_a, path_b = osc.parts(code, bool(low))
            values.update({
                f"ramp_t0_{tag}": start, f"ramp_t1_{tag}": start + t_ramp,
                f"cmp_tx_{tag}": start, f"cmp_tc_{tag}": start + td_cmp,
                f"latch_ra_{tag}": start, f"latch_rb_{tag}": start + 0.1e-9, f"latch_rc_{tag}": start + path_a,
                f"latch_sa_{tag}": start + 50e-9, f"latch_sb_{tag}": start + 50.1e-9,
                f"latch_sc_{tag}": start + 50e-9 + path_b})
    return values


@pytest.mark.parametrize("codes", [(0, 32, 63), (63, 0, 32), (7, 50)])
def test_fit_composes_the_blocks(codes):
    truth = ideal()
    osc, dc = fit.fit(figures(truth, codes), codes)
    assert osc.segments == pytest.approx(SEGMENTS, rel=1e-9)
    for code in codes:
        assert osc.frequency(code) == pytest.approx(truth.frequency(code), rel=1e-9)
    for code in (0, 19, 39, 58, 63):
        assert osc.frequency(code) == pytest.approx(truth.frequency(code), rel=1e-4)
    assert dc[codes[0]].mirror_ratio == pytest.approx(1.001)
    assert dc[codes[0]].trip_ratio == pytest.approx(0.44 / 0.47)


def test_both_ranges():
    truth = Oscillator(37e3, SEGMENTS, tuple(point(c) for c in (0, 63)),
                       tuple(point(c, c_eff=4 * C_EFF, scale=3.0) for c in (0, 63)))
    osc, _ = fit.fit(figures(truth, (0, 63), ranges=(0, 1)), (0, 63), ranges=(0, 1))
    assert osc.period(20, low=True) == pytest.approx(truth.period(20, low=True), rel=1e-9)
    r = osc.resistance(20)
    assert osc.period(20, low=True) == pytest.approx(2 * (4 * r * C_EFF + 3 * T_CMP) + 3 * (T_PATH_A + T_PATH_B), rel=1e-9)


def test_missing_or_garbled_figures_fail():
    values = figures(ideal(), (0, 63))
    for key in ("ramp_t1_c0_r0", "r_ohm_c59", "v_trip_c63", "cmp_tc_c63_r0", "latch_sc_c0_r0", "c_ramp"):
        broken = dict(values)
        del broken[key]
        with pytest.raises(fit.FitError):
            fit.fit(broken, (0, 63))
    for key, value in (("ramp_t1_c0_r0", math.nan), ("cmp_tc_c0_r0", 29e-9), ("latch_rc_c63_r0", -1.0),
                       ("i_ramp_c0", 0.0)):
        with pytest.raises(fit.FitError):
            fit.fit(dict(values, **{key: value}), (0, 63))
    with pytest.raises(fit.FitError):
        fit.fit(values, (0, 0))
    with pytest.raises(fit.FitError):
        fit.fit(values, ())


# BLOCK DECKS

def test_wire_loads_come_from_the_top_level():
    loads = dict((net.upper(), value) for _, net, value in blocks.wire_loads())
    assert loads["VBP"] == "15f" and loads["RSTA"] == "6f" and len(loads) == 18


def test_loads_on_named_nets_only():
    text = blocks.loads_on({"RSTA": "rst", "VBP": "vbp"})
    assert "CWRSTA_rst rst 0 6f" in text and "CWVBP_vbp vbp 0 15f" in text
    assert len(text.splitlines()) == 2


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
