"""The period of the relaxation oscillator, composed from the figures of its blocks.

Each half-period charges one ramp from its reset level to the comparator's trip with a copy
of IB = V(RTOP)/R, then waits for the comparator, the hand-over delay and the latch to
release the other ramp:

    R(code)  = R63 + sum of segment[i] over the bits i that are 0 in code
    t_ramp   = C_ramp * (V_trip - V_start) / I_ramp,   I_ramp = k * V(RTOP) / R(code)
    t_half   = t_ramp + td_cmp + t_rdly + t_latch
    T        = t_half(A) + t_half(B)

t_ramp is taken as fc_ramp gives it at a few codes (its start level and its source's output
conductance each move it by more than the model may miss) and read between them as a
polynomial in R. The comparator's delay and the path through fc_rdly and fc_latch follow the
bias and the ramp's slope, both 1/R, so they are read as polynomials in 1/R. At a measured
code the model gives exactly the blocks' sum. Times in seconds, resistances in ohms,
capacitances in farads.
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


def first_order_ramp(c_ramp, v_trip, v_start, i_ramp):
    """The ramp's charge time to the trip at a constant current."""
    return c_ramp * (v_trip - v_start) / i_ramp


def interpolate(points, x):
    """The polynomial through points [(x_i, y_i)] at x (Lagrange): constant, line or parabola."""
    total = 0.0
    for i, (xi, yi) in enumerate(points):
        weight = 1.0
        for j, (xj, _) in enumerate(points):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


@dataclass(frozen=True)
class BlockPoint:
    """The blocks' figures at one code and range: ramp A's charge, the comparator, and the
    hand-over from each side (fc_rdly and fc_latch)."""
    code: int
    t_ramp: float
    td_cmp: float
    t_path_a: float
    t_path_b: float

    def __post_init__(self):
        for name in ("t_ramp", "td_cmp", "t_path_a", "t_path_b"):
            value = getattr(self, name)
            if not value > 0:
                raise ValueError(f"code {self.code}: {name} = {value} is not a positive time")

    @property
    def period(self):
        """T = t_half(A) + t_half(B): both ramps, two comparator delays, both hand-overs."""
        return 2 * (self.t_ramp + self.td_cmp) + self.t_path_a + self.t_path_b


@dataclass(frozen=True)
class Oscillator:
    r_all_on: float   # R at code 63, every segment bypassed
    segments: tuple   # added resistance of segment 0..5 when its bit is 0
    high: tuple       # BlockPoints of the 32 MHz range, at distinct codes
    low: tuple = ()   # the same for the 8 MHz range; empty where it was not measured

    def __post_init__(self):
        if len(self.segments) != BITS:
            raise ValueError(f"{len(self.segments)} segments, not {BITS}")
        if not (self.r_all_on > 0 and min(self.segments) > 0):
            raise ValueError("R63 and every segment must be positive")
        for points in (self.high, self.low):
            codes = [p.code for p in points]
            if len(set(codes)) != len(codes) or len(codes) > 3:
                raise ValueError(f"block points at codes {codes}: at most three, each once")
        if not self.high:
            raise ValueError("no block points of the 32 MHz range")

    def resistance(self, code):
        return resistance(code, self.r_all_on, self.segments)

    def _points(self, low):
        points = self.low if low else self.high
        if not points:
            raise ValueError("the 8 MHz range was not measured")
        return points

    def parts(self, code, low=False):
        """(t_ramp, td_cmp, t_path_a, t_path_b) at a code, read between the measured codes."""
        points = self._points(low)
        r = self.resistance(code)
        rs = [self.resistance(p.code) for p in points]
        t_ramp = interpolate([(ri, p.t_ramp) for ri, p in zip(rs, points)], r)
        delays = [interpolate([(1 / ri, getattr(p, name)) for ri, p in zip(rs, points)], 1 / r)
                  for name in ("td_cmp", "t_path_a", "t_path_b")]
        return (t_ramp, *delays)

    def period(self, code, low=False):
        return BlockPoint(code, *self.parts(code, low)).period

    def half_period(self, code, low=False):
        return self.period(code, low) / 2

    def frequency(self, code, low=False):
        return 1 / self.period(code, low)


@dataclass(frozen=True)
class LinearOscillator:
    """The first-order form T = 2 (R(code) C_eff + td): test shapes and fitted curves."""
    r_all_on: float
    segments: tuple
    c_eff: float
    td: float

    def __post_init__(self):
        if len(self.segments) != BITS:
            raise ValueError(f"{len(self.segments)} segments, not {BITS}")
        if not (self.r_all_on > 0 and self.c_eff > 0):
            raise ValueError("R63 and C_eff must be positive")

    def resistance(self, code):
        return resistance(code, self.r_all_on, self.segments)

    def half_period(self, code):
        return self.resistance(code) * self.c_eff + self.td

    def period(self, code):
        return 2 * self.half_period(code)

    def frequency(self, code):
        return 1 / self.period(code)
