"""The period of the relaxation oscillator as a function of its trim code and range.

Each half-period charges one ramp from its reset level to the comparator's trip point with a
copy of IB = V(RTOP)/R, then adds the comparator's delay and the path through the hand-over
delay and the latch to the next ramp's release:

    R(code)     = R63 + sum of segment[i] over the bits i that are 0 in code
    t_half      = R(code) * C_eff + td                       (32 MHz range)
    t_half_low  = R(code) * C_eff_low + td_low + t_replica   (8 MHz range)
    T           = 2 * t_half

C_eff = C_ramp * (V_trip / V_RTOP) / (I_ramp / IB) folds the ramp's charge, the trip point of
MN3 against VGS1 and the mirror's ratio into one capacitance (model/fit.py measures each).
Times in seconds, resistances in ohms, capacitances in farads.
"""
from dataclasses import dataclass

BITS = 6
TOP_CODE = (1 << BITS) - 1


def code_bits(code):
    """TRIM5..TRIM0 of a code, MSB first."""
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"trim code {code} is outside 0..{TOP_CODE}")
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def resistance(code, r_all_on, segments):
    """R(code): R63 plus every segment whose bit is 0."""
    bits = code_bits(code)[::-1]
    return r_all_on + sum(seg for seg, bit in zip(segments, bits) if not bit)


@dataclass(frozen=True)
class LinearOscillator:
    """The first-order form T = 2 (R(code) C_eff + td): test shapes and fitted curves."""

    r_all_on: float          # R at code 63, every segment bypassed
    segments: tuple          # added resistance of segment 0..5 when its bit is 0
    c_eff: float             # 32 MHz range
    td: float
    c_eff_low: float = None  # 8 MHz range; None where the low range was not fitted
    td_low: float = None
    t_replica: float = 0.0

    def __post_init__(self):
        if len(self.segments) != BITS:
            raise ValueError(f"{len(self.segments)} segments, not {BITS}")
        if not (self.r_all_on > 0 and self.c_eff > 0):
            raise ValueError("R63 and C_eff must be positive")

    def resistance(self, code):
        return resistance(code, self.r_all_on, self.segments)

    def half_period(self, code, low=False):
        r = self.resistance(code)
        if not low:
            return r * self.c_eff + self.td
        if self.c_eff_low is None:
            raise ValueError("the 8 MHz range was not fitted")
        return r * self.c_eff_low + self.td_low + self.t_replica

    def period(self, code, low=False):
        return 2 * self.half_period(code, low)

    def frequency(self, code, low=False):
        return 1 / self.period(code, low)


Oscillator = LinearOscillator
