"""The model's parameters from the block benches' figures (model/blocks.py).

Nothing is fitted through the oscillator: R(code) comes from fc_rdac's segments, and at each
measured code the half-period is the sum of what fc_ramp, fc_cmp, fc_rdly and fc_latch gave on
their own benches. The bias and trip figures are kept beside them, so that the first-order
ramp C_ramp * V_trip / I_ramp can be set against the measured one.
"""
import math
from dataclasses import dataclass

from model.oscillator import BITS, TOP_CODE, BlockPoint, Oscillator, first_order_ramp


class FitError(ValueError):
    pass


def _get(values, key):
    value = values.get(key)
    if value is None or not math.isfinite(value):
        raise FitError(f"block bench figure {key} is missing or not a number")
    return value


def _span(values, tag, start, end, what):
    t0, t1 = _get(values, f"{start}_{tag}"), _get(values, f"{end}_{tag}")
    if not 0 < t0 < t1:
        raise FitError(f"{what} {tag}: edges out of order or missing ({t0}, {t1})")
    return t1 - t0


@dataclass(frozen=True)
class Bias:
    """The dc bench at one code (volts, amperes, farads)."""
    code: int
    v_rtop: float
    ib: float
    v_trip: float
    i_ramp: float
    c_ramp: float

    @property
    def trip_ratio(self):
        return self.v_trip / self.v_rtop

    @property
    def mirror_ratio(self):
        return self.i_ramp / self.ib

    @property
    def first_order_ramp(self):
        return first_order_ramp(self.c_ramp, self.v_trip, 0.0, self.i_ramp)


def bias(values, code):
    figures = [_get(values, f"{key}_c{code}") for key in ("v_rtop", "ib", "v_trip", "i_ramp")]
    c_ramp = _get(values, "c_ramp")
    if min(figures) <= 0 or c_ramp <= 0:
        raise FitError(f"dc bench at code {code}: V(RTOP), IB, trip, ramp current or C_ramp not positive")
    return Bias(code, *figures, c_ramp)


def point(values, code, low=False):
    """The BlockPoint of one code and range from the ramp, cmp and latch benches."""
    tag = f"c{code}_r{int(low)}"
    try:
        return BlockPoint(
            code,
            t_ramp=_span(values, tag, "ramp_t0", "ramp_t1", "ramp"),
            td_cmp=_span(values, tag, "cmp_tx", "cmp_tc", "comparator"),
            t_path_a=_span(values, tag, "latch_ra", "latch_rc", "hand-over A"),
            t_path_b=_span(values, tag, "latch_sa", "latch_sc", "hand-over B"))
    except ValueError as failure:
        raise FitError(str(failure)) from failure


def segments(values):
    """R63 and the six segments (ohms) from the rdac bench."""
    r63 = _get(values, f"r_ohm_c{TOP_CODE}")
    segs = tuple(_get(values, f"r_ohm_c{TOP_CODE & ~(1 << bit)}") - r63 for bit in range(BITS))
    if r63 <= 0 or min(segs) <= 0:
        raise FitError(f"rdac bench: R63 {r63} or a segment {segs} not positive")
    return r63, segs


def fit(values, codes, ranges=(0,)):
    """The Oscillator from one block run at the given codes and ranges, and the dc figures
    {code: Bias}."""
    if not codes or len(set(codes)) != len(codes):
        raise FitError(f"codes {codes}: at least one, each once")
    r63, segs = segments(values)
    points = {low: tuple(point(values, code, low) for code in codes) for low in ranges}
    if 0 not in points:
        raise FitError("the 32 MHz range was not measured")
    return Oscillator(r63, segs, points[0], points.get(1, ())), {code: bias(values, code) for code in codes}
