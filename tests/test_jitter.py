"""The jitter model (model/jitter.py) and the bench's reading of ngspice noise plots on known
spectra: white and flicker densities whose integrals are known in closed form."""
import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]  # the model package ahead of the benches
from model import jitter as m  # noqa: E402
import jitter as bench  # noqa: E402

TAU = 14e-9
HALF = 16e-9


def near(value, rel):
    """Relative only: pytest's default absolute 1e-12 would pass any picosecond."""
    return pytest.approx(value, rel=rel, abs=0)


def log_grid(f_low, f_high, per_decade=20):
    steps = round(per_decade * math.log10(f_high / f_low))
    return [f_low * (f_high / f_low) ** (k / steps) for k in range(steps + 1)]


def white(level, f_low=1e3, f_high=1e11):
    freqs = log_grid(f_low, f_high)
    return freqs, [level] * len(freqs)


# ---- crossings -------------------------------------------------------------------

def test_crossing_is_vn_over_slope():
    assert m.crossing_jitter(0.5e-3, 30e6) == near(0.5e-3 / 30e6, 1e-12)


def test_two_crossings_add_sqrt2():
    assert m.crossing_pair_jitter(0.5e-3, 30e6) == near(0.5e-3 / 30e6 * math.sqrt(2), 1e-12)


def test_shared_crossing_noise_wide_band_is_independent():
    # white far wider than 1 / HALF: the two samples are uncorrelated, sqrt(2) vn / S
    freqs, density = white(1e-15, f_high=1e10)
    vn = math.sqrt(1e-15 * (1e10 - 1e3))
    got = m.shared_crossing_jitter(freqs, density, 1e10, HALF, 30e6, f_low=1e3)
    assert got == near(math.sqrt(2) * vn / 30e6, 0.01)


def test_shared_crossing_noise_slow_is_coherent():
    # noise only below 10 kHz: both crossings see the same value, 2 vn / S
    freqs, density = white(1e-12, f_high=1e4)
    vn = math.sqrt(1e-12 * (1e4 - 1e3))
    got = m.shared_crossing_jitter(freqs, density, 1e4, HALF, 30e6, f_low=1e3)
    assert got == near(2 * vn / 30e6, 1e-3)


# ---- integrals -------------------------------------------------------------------

def test_rms_of_white():
    freqs, density = white(1e-16, f_high=1e9)
    assert m.rms(freqs, density, 1e8, f_low=1e3) == near(math.sqrt(1e-16 * (1e8 - 1e3)), 1e-3)


def test_rms_of_flicker():
    freqs = log_grid(1e2, 1e7)
    density = [1e-12 / f for f in freqs]
    assert m.rms(freqs, density, 1e6, f_low=1e3) == near(math.sqrt(1e-12 * math.log(1e3)), 1e-3)


def test_mean_of_white_over_a_window():
    # S / (2 tau): a factor of 2 off either way fails
    freqs, density = white(1e-14)
    assert m.mean_variance(freqs, density, TAU, f_low=1e3) == near(1e-14 / (2 * TAU), 0.01)


def test_window_weight():
    assert m.window_weight(1.0, TAU) == pytest.approx(1.0, abs=1e-12)
    assert m.window_weight(1 / TAU, TAU) == pytest.approx(0.0, abs=1e-12)
    assert m.window_weight(0.5 / TAU, TAU) == near(4 / math.pi ** 2, 1e-9)


# ---- ramp current ----------------------------------------------------------------

def test_white_current_own_and_shared_agree():
    # tau S_I / I^2 for white noise, whether each ramp's source or both ramps' bias makes it
    freqs, density = white(1e-14)
    expected = math.sqrt(TAU * 1e-14)
    assert m.own_charge_jitter(freqs, density, TAU, f_low=1e3) == near(expected, 0.01)
    assert m.shared_charge_jitter(freqs, density, TAU, HALF, f_low=1e3) == near(expected, 0.01)


def test_slow_current_noise_shared_is_sqrt2_above_own():
    # below 10 kHz both charges see the same current: (2 tau)^2 against 2 tau^2
    freqs, density = white(1e-12, f_high=1e4)
    sigma = math.sqrt(1e-12 * (1e4 - 1e3))
    own = m.own_charge_jitter(freqs, density, TAU, f_low=1e3)
    shared = m.shared_charge_jitter(freqs, density, TAU, HALF, f_low=1e3)
    assert own == near(math.sqrt(2) * TAU * sigma, 1e-3)
    assert shared == near(2 * TAU * sigma, 1e-3)


def test_flicker_floor_bounds_the_integral():
    freqs = log_grid(1e2, 1e11)
    density = [1e-10 / f for f in freqs]
    low = m.shared_charge_jitter(freqs, density, TAU, HALF, f_low=1e2)
    high = m.shared_charge_jitter(freqs, density, TAU, HALF, f_low=1e4)
    assert low > high
    # 1/f within the window adds ln(f2 / f1) per decade pair: 1e-10 ln(100) more variance
    assert (low / (2 * TAU)) ** 2 - (high / (2 * TAU)) ** 2 == near(1e-10 * math.log(100), 1e-3)


# ---- reset and total -------------------------------------------------------------

def test_reset_kt_over_c():
    kt_c = m.BOLTZMANN * 300.0 / 300e-15
    assert m.reset_jitter(300e-15, 300.0, 30e6) == near(math.sqrt(2 * kt_c) / 30e6, 1e-12)


def test_total_is_root_sum_square():
    assert m.total(3.0, 4.0) == near(5.0, 1e-12)
    assert m.total(3.0, 4.0, 12.0) == near(13.0, 1e-12)


# ---- missing or garbled inputs ---------------------------------------------------

@pytest.mark.parametrize("freqs, density", [
    ([], []),
    ([1e3], [1e-16]),
    ([1e3, 1e4, 1e5], [1e-16, 1e-16]),
    ([1e3, 1e4, 1e5], [1e-16, -1e-16, 1e-16]),
    ([1e3, 1e4, 1e5], [1e-16, math.nan, 1e-16]),
    ([1e3, 1e4, 1e5], [1e-16, math.inf, 1e-16]),
    ([1e3, 1e5, 1e4], [1e-16, 1e-16, 1e-16]),
    ([0.0, 1e4, 1e5], [1e-16, 1e-16, 1e-16]),
])
def test_garbled_spectrum_raises(freqs, density):
    with pytest.raises(ValueError):
        m.mean_variance(freqs, density, TAU, f_low=1e3 if freqs and freqs[0] else None)


def test_band_beyond_the_spectrum_raises():
    freqs, density = white(1e-16, f_high=1e8)
    with pytest.raises(ValueError):
        m.rms(freqs, density, 1e9, f_low=1e3)
    with pytest.raises(ValueError):
        m.rms(freqs, density, 1e7, f_low=1e2)


@pytest.mark.parametrize("vn, slope", [(math.nan, 30e6), (-1e-3, 30e6), (1e-3, 0.0), (1e-3, -30e6),
                                       (1e-3, math.nan)])
def test_garbled_crossing_raises(vn, slope):
    with pytest.raises(ValueError):
        m.crossing_pair_jitter(vn, slope)


def test_garbled_parts_raise():
    with pytest.raises(ValueError):
        m.total()
    with pytest.raises(ValueError):
        m.total(3.0, math.nan)
    with pytest.raises(ValueError):
        m.total(3.0, -4.0)
    with pytest.raises(ValueError):
        m.reset_jitter(0.0, 300.0, 30e6)
    with pytest.raises(ValueError):
        m.own_charge_jitter(*white(1e-14), 0.0)


# ---- the bench's reading of a noise plot -----------------------------------------

def write_raw(path, names, rows):
    """An ASCII raw file as ngspice writes one plot."""
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xa.m1.nsg13_lv_nmos",
         "onoise_n.xa.m1.nsg13_lv_nmos_flicker", "onoise_n.xa.m1.nsg13_lv_nmos_idid", "onoise_n.xr.x1.nr1", "onoise_n.xr.x1.nr1_body thermal noise",
         "onoise_spectrum"]


def rows(gain=10.0, m1=(3e-9, 4e-9), r1=(4e-9, 3e-9)):
    out = [math.hypot(a, b) for a, b in zip(m1, r1)]
    return [[f, o / gain, a, a * 0.6, a * 0.8, b, b, o] for f, o, a, b in zip((1e3, 1e4), out, m1, r1)]


def test_noise_plot_devices_and_generators(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, NAMES, rows())
    noise = bench.Noise(path)
    assert sorted(noise.devices) == ["n.xa.m1.nsg13_lv_nmos", "n.xr.x1.nr1"]
    assert "n.xr.x1.nr1_body thermal noise" in noise.generators
    assert noise.total == near([25e-18, 25e-18], 1e-9)
    assert noise.gain2 == near([100.0, 100.0], 1e-9)
    assert noise.sum(lambda d: d.startswith("n.xr.")) == near([16e-18, 9e-18], 1e-9)
    assert noise.input_referred(noise.total) == near([25e-20, 25e-20], 1e-9)


def test_noise_plot_that_does_not_add_up_raises(tmp_path):
    path = tmp_path / "noise.raw"
    broken = rows()
    broken[1][-1] *= 2
    write_raw(path, NAMES, broken)
    with pytest.raises(bench.SimulationFailed):
        bench.Noise(path)


def test_noise_plot_with_nan_raises(tmp_path):
    path = tmp_path / "noise.raw"
    broken = rows()
    broken[0][2] = math.nan
    write_raw(path, NAMES, broken)
    with pytest.raises(bench.SimulationFailed):
        bench.Noise(path)


def test_truncated_noise_plot_raises(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, NAMES, rows())
    path.write_text(path.read_text().rsplit("\n", 3)[0])
    with pytest.raises(bench.SimulationFailed):
        bench.Noise(path)


def test_plot_without_noise_densities_raises(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "v(out)"], [[1e3, 1.0], [1e4, 1.0]])
    with pytest.raises(bench.SimulationFailed):
        bench.Noise(path)
