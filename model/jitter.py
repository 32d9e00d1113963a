"""Period jitter of the relaxation oscillator, from small-signal noise densities of its blocks.

Each half-period charges one ramp from its reset level with a copy of IB and ends where that
ramp's comparator trips. A period holds one crossing of each comparator and one charge of each
ramp, so three sources add in quadrature:

    comparator   sigma_T^2 = 2 (v_n / S)^2                  one crossing of each comparator
    ramp current sigma_T^2 = 2 tau^2 var(i_own) / I^2  +  (2 tau)^2 var(i_shared) / I^2
    reset kT/C   sigma_T^2 = 2 kT / (C S^2)                 one release of each ramp

with S the ramp's slope at the trip, tau the charge time and var(i) the variance of the ramp
current's noise averaged over a charge. Noise that both halves share (the bias, through VBP)
is averaged over both charges, half a period apart, and noise that only one ramp's source or
one comparator makes is independent from half to half. A white one-sided density S_I averaged
over a window tau has a variance S_I / (2 tau), so for white noise both lines of the ramp
current give sigma_T^2 = tau S_I / I^2.

Flicker noise is integrated with the same window weights from FLICKER_FLOOR_HZ up, which is
the period jitter of a record of 1 ms: slower wander counts as frequency drift. The comparator's
input-referred density is integrated up to the noise bandwidth of its input stage, pi/2 times
the -3 dB bandwidth from its input to node A at the static trip. Node C's own pole there is not
used: it moves by a factor of two with the exact operating point, and in operation C integrates
the input stage's current over the comparator's delay td, so the bench prints the mean over a
window td beside it as a cross-check.

This is an estimate. ngspice has no periodic noise analysis, so every density is taken at one
operating point of the cycle (the comparator at its static trip, the ramp at mid-swing), and
the bias noise that moves the ramp current and the comparator's trip together is added in
quadrature, not with its sign.

Densities are one-sided, per hertz (V^2/Hz, or 1/Hz relative to I^2), on ascending frequencies
in hertz; times in seconds, voltages in volts, slopes in V/s, capacitances in farads.
"""
import math

BOLTZMANN = 1.380649e-23
FLICKER_FLOOR_HZ = 1e3
COMPARATOR_BANDWIDTHS = math.pi / 2   # noise bandwidth of one pole
_STEPS_PER_DECADE = 400
_ENVELOPE_CYCLES = 8    # beyond 8 / tau the window weight is replaced by its mean over a lobe


def _check_spectrum(freqs, density):
    if len(freqs) < 2 or len(freqs) != len(density):
        raise ValueError(f"a spectrum needs two or more points and one density a frequency "
                         f"({len(freqs)} frequencies, {len(density)} densities)")
    for f, s in zip(freqs, density):
        if not (math.isfinite(f) and f > 0):
            raise ValueError(f"frequency {f} is not a positive number")
        if not (math.isfinite(s) and s >= 0):
            raise ValueError(f"density {s} at {f:g} Hz is not a non-negative number")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ValueError("frequencies must ascend")


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be a positive number")


def _interpolate(freqs, density, f):
    """Density at f, log-log between points (linear where a point is zero)."""
    lo, hi = 0, len(freqs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if freqs[mid] <= f:
            lo = mid
        else:
            hi = mid
    f0, f1, s0, s1 = freqs[lo], freqs[hi], density[lo], density[hi]
    x = math.log(f / f0) / math.log(f1 / f0)
    if s0 > 0 and s1 > 0:
        return s0 * (s1 / s0) ** x
    return s0 + (s1 - s0) * x


def integrate(freqs, density, weight=lambda f: 1.0, f_low=None, f_high=None):
    """Integral of density(f) * weight(f) df from f_low to f_high (default: the spectrum's ends).

    The density is interpolated log-log onto a fine logarithmic grid, so a weight that swings
    within a decade (a window's sinc squared) is sampled densely enough.
    """
    _check_spectrum(freqs, density)
    f_low = freqs[0] if f_low is None else f_low
    f_high = freqs[-1] if f_high is None else f_high
    if f_low < freqs[0] * (1 - 1e-9) or f_high > freqs[-1] * (1 + 1e-9) or f_high <= f_low:
        raise ValueError(f"band {f_low:g}..{f_high:g} Hz is not within the spectrum "
                         f"{freqs[0]:g}..{freqs[-1]:g} Hz")
    f_low, f_high = max(f_low, freqs[0]), min(f_high, freqs[-1])
    steps = max(2, math.ceil(_STEPS_PER_DECADE * math.log10(f_high / f_low)))
    ratio = (f_high / f_low) ** (1 / steps)
    total = 0.0
    f0 = f_low
    y0 = _interpolate(freqs, density, f0) * weight(f0)
    for k in range(1, steps + 1):
        f1 = f_high if k == steps else f_low * ratio ** k
        y1 = _interpolate(freqs, density, f1) * weight(f1)
        total += 0.5 * (y0 + y1) * (f1 - f0)
        f0, y0 = f1, y1
    return total


def rms(freqs, density, f_high, f_low=FLICKER_FLOOR_HZ):
    """Rms value of a one-sided density from f_low to f_high."""
    return math.sqrt(integrate(freqs, density, f_low=f_low, f_high=f_high))


def window_weight(f, tau):
    """|W(f)|^2 of the mean over a window tau: sinc^2(pi f tau), its lobes averaged far out."""
    x = math.pi * f * tau
    if f * tau > _ENVELOPE_CYCLES:
        return 1 / (2 * x * x)
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def pair_weight(f, spacing):
    """|1 + exp(-j 2 pi f spacing)|^2 / 4: two samples (or windows) spacing apart, averaged."""
    if f * spacing > _ENVELOPE_CYCLES:
        return 0.5
    return math.cos(math.pi * f * spacing) ** 2


def mean_variance(freqs, density, tau, f_low=FLICKER_FLOOR_HZ):
    """Variance of the mean over one window tau of noise with the one-sided density."""
    _positive(tau=tau)
    return integrate(freqs, density, lambda f: window_weight(f, tau), f_low=f_low)


def pair_mean_variance(freqs, density, tau, spacing, f_low=FLICKER_FLOOR_HZ):
    """Variance of the mean over two windows tau, their starts spacing apart."""
    _positive(tau=tau, spacing=spacing)
    return integrate(freqs, density, lambda f: window_weight(f, tau) * pair_weight(f, spacing),
                     f_low=f_low)


def crossing_jitter(vn, slope):
    """Time error of one crossing: sigma_t = v_n / S."""
    if not (math.isfinite(vn) and vn >= 0):
        raise ValueError(f"v_n = {vn} must be a non-negative number")
    _positive(slope=slope)
    return vn / slope


def crossing_pair_jitter(vn, slope):
    """Two independent crossings a period, each of v_n rms: sqrt(2) v_n / S."""
    return math.sqrt(2) * crossing_jitter(vn, slope)


def shared_crossing_jitter(freqs, density, f_high, spacing, slope, f_low=FLICKER_FLOOR_HZ):
    """Two crossings half a period apart of one noise that both comparators see (the bias).

    sigma_T^2 = 4 integral S(f) cos^2(pi f spacing) df / S^2: coherent below 1 / spacing,
    independent above, so white noise far wider than 1 / spacing gives sqrt(2) v_n / S.
    """
    _positive(f_high=f_high, spacing=spacing, slope=slope)
    variance = 4 * integrate(freqs, density, lambda f: pair_weight(f, spacing), f_low=f_low, f_high=f_high)
    return math.sqrt(variance) / slope


def own_charge_jitter(freqs, relative_density, tau, f_low=FLICKER_FLOOR_HZ):
    """Each ramp's own source, averaged over its own charge of tau: two independent charges.

    relative_density is S_I(f) / I^2 (1/Hz); sigma_T^2 = 2 tau^2 var.
    """
    return math.sqrt(2 * tau * tau * mean_variance(freqs, relative_density, tau, f_low))


def shared_charge_jitter(freqs, relative_density, tau, spacing, f_low=FLICKER_FLOOR_HZ):
    """Noise on both ramps' current (the bias): both charges, spacing apart, in one period.

    sigma_T = 2 tau sigma of the mean over both windows.
    """
    return 2 * tau * math.sqrt(pair_mean_variance(freqs, relative_density, tau, spacing, f_low))


def reset_jitter(capacitance, kelvin, slope):
    """kT/C left on each ramp when its reset opens, one release of each ramp a period."""
    _positive(capacitance=capacitance, kelvin=kelvin)
    return crossing_pair_jitter(math.sqrt(BOLTZMANN * kelvin / capacitance), slope)


def total(*parts):
    """Root-sum-square of independent parts."""
    if not parts:
        raise ValueError("no parts to add")
    for part in parts:
        if not (math.isfinite(part) and part >= 0):
            raise ValueError(f"part {part} must be a non-negative number")
    return math.sqrt(sum(p * p for p in parts))
