from numbers import Integral, Real

RESOLUTION = 10  # counts: a step between the final neighbours under this is not trusted


def nearest_code(measure, target, bits=6):
    """The seven-window nearest-code search of fc_trim_search.

    measure(code) returns a count (an integer) or a frequency, rising with the code. Returns
    (code, value, error, seen), seen being {code: value} of every window in the order measured.
    error is set when the result misses the target by more than the step between the final
    neighbours, and for counts also when that step is under RESOLUTION counts, since a count
    is then worth more than a tenth of a step. A value that is not a number, or windows that
    fall as the code rises, raise ValueError.
    """
    if bits != 6:
        raise ValueError(f"the trim has 6 bits, not {bits}")
    if isinstance(target, bool) or not isinstance(target, Real) or target != target:
        raise ValueError(f"target {target!r} is not a number")
    top = (1 << bits) - 1
    seen = {}

    def window(code):
        value = measure(code)
        if isinstance(value, bool) or not isinstance(value, Real) or value != value:
            raise ValueError(f"measure({code}) gave {value!r}, not a number")
        seen[code] = value
        return value

    # SIX WINDOWS, MSB FIRST
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if window(trial) <= target:
            code = trial

    # SEVENTH WINDOW
    # code + 1 is the last dropped trial unless code is 63, and code is the last kept trial
    # unless no bit was kept: only code 0 is left to measure.
    if code == 0:
        window(0)

    codes = sorted(seen)
    for lower, upper in zip(codes, codes[1:]):
        if seen[upper] < seen[lower]:
            raise ValueError(f"measure falls from code {lower} ({seen[lower]}) "
                             f"to code {upper} ({seen[upper]})")

    # NEAREST OF CODE AND CODE + 1, TIE TO THE LOWER
    if code == top:
        best = code
        neighbours = seen[top - 1], seen[top]
    else:
        neighbours = seen[code], seen[code + 1]
        best = code + 1 if abs(neighbours[1] - target) < abs(neighbours[0] - target) else code
    lsb = abs(neighbours[1] - neighbours[0])
    error = abs(seen[best] - target) > lsb

    # RESOLUTION OF COUNTS
    if all(isinstance(value, Integral) for value in neighbours) and lsb < RESOLUTION:
        error = True
    return best, seen[best], error, seen
