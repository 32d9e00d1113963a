"""The model's parameters from the block benches' figures (model/blocks.py).

R(code) comes from the rdac bench's segments. C_eff and td are the slope and intercept of the
half-period against R through the two fitted codes of the half-period bench, so the
half-period's own bends between them (V(RTOP) moving with IB, the comparator's delay moving
with the slope) are left to the model's error. The parts of each fitted half-period are kept
beside it: the ramp to the static trip, the comparator's delay, the path through fc_rdly and
the latch, the trip against V(RTOP) (MN3 against MN1) and the ramp mirror's ratio.
"""
import math
from dataclasses import dataclass

from model.oscillator import BITS, TOP_CODE, Oscillator, resistance


class FitError(ValueError):
    pass


def _get(values, key):
    value = values.get(key)
    if value is None or not math.isfinite(value):
        raise FitError(f"block bench figure {key} is missing or not a number")
    return value


@dataclass(frozen=True)
class HalfPeriod:
    """One fitted half-period and its parts (seconds, volts, amperes, farads)."""
    code: int
    low: bool
    t_half: float
    t_ramp: float
    td_cmp: float
    t_rdly: float
    t_path: float
    v_rtop: float
    ib: float
    v_trip: float
    i_ramp: float

    @property
    def trip_ratio(self):
        return self.v_trip / self.v_rtop

    @property
    def mirror_ratio(self):
        return self.i_ramp / self.ib

    @property
    def c_ramp(self):
        """Charge into the ramp node up to the trip, over the trip voltage."""
        return self.i_ramp * self.t_ramp / self.v_trip

    @property
    def slope(self):
        """Ramp slope at the trip, V/s, taken as the mean over the ramp."""
        return self.v_trip / self.t_ramp


def half_period(values, code, low=False):
    tag = f"c{code}_r{int(low)}"
    t0, t1, t2, t2b, t3 = (_get(values, f"{edge}_{tag}") for edge in ("t0", "t1", "t2", "t2b", "t3"))
    if not 0 < t0 < t1 < t2 < t2b < t3:
        raise FitError(f"half-period {tag}: edges out of order or missing ({t0}, {t1}, {t2}, {t2b}, {t3})")
    # the bias and the static trip do not depend on the range
    v_trip = _get(values, f"v_trip_c{code}")
    i_ramp = _get(values, f"i_ramp_{tag}")
    ib = _get(values, f"ib_c{code}")
    if not (v_trip > 0 and i_ramp > 0 and ib > 0):
        raise FitError(f"half-period {tag}: trip, ramp current or IB not positive")
    return HalfPeriod(code, low, t3 - t0, t1 - t0, t2 - t1, t2b - t2, t3 - t2,
                      _get(values, f"v_rtop_c{code}"), ib, v_trip, i_ramp)


def segments(values):
    """R63 and the six segments (ohms) from the rdac bench."""
    r63 = _get(values, f"r_ohm_c{TOP_CODE}")
    segs = tuple(_get(values, f"r_ohm_c{TOP_CODE & ~(1 << bit)}") - r63 for bit in range(BITS))
    if r63 <= 0 or min(segs) <= 0:
        raise FitError(f"rdac bench: R63 {r63} or a segment {segs} not positive")
    return r63, segs


def _line(halves, r63, segs):
    lo, hi = halves
    r_lo, r_hi = resistance(lo.code, r63, segs), resistance(hi.code, r63, segs)
    if r_hi == r_lo:
        raise FitError("the two fitted codes have the same R")
    c_eff = (hi.t_half - lo.t_half) / (r_hi - r_lo)
    return c_eff, lo.t_half - r_lo * c_eff


def fit(values, codes, low=False):
    """Oscillator and the fitted half-periods {(code, low): HalfPeriod} from one block run."""
    if len(codes) != 2:
        raise FitError(f"two fitted codes needed, not {codes}")
    r63, segs = segments(values)
    halves = {(code, False): half_period(values, code) for code in codes}
    c_eff, td = _line([halves[(code, False)] for code in codes], r63, segs)
    extra = {}
    if low:
        for code in codes:
            halves[(code, True)] = half_period(values, code, low=True)
        c_low, td_low_all = _line([halves[(code, True)] for code in codes], r63, segs)
        t_replica = sum(halves[(c, True)].t_rdly - halves[(c, False)].t_rdly for c in codes) / len(codes)
        extra = {"c_eff_low": c_low, "td_low": td_low_all - t_replica, "t_replica": t_replica}
    return Oscillator(r63, segs, c_eff, td, **extra), halves


def at_code(values, code, low=False):
    """R(code) from the segments and the measured half-period at one code: (R, HalfPeriod).

    At a single code the half-period splits as R * C_eff + td with C_eff = t_ramp / R and
    td = td_cmp + t_path, so a drift over temperature and supply can be laid on its parts.
    """
    return resistance(code, *segments(values)), half_period(values, code, low)
