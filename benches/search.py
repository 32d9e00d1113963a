"""The production trim search, as the RTL and the model run it (architecture, section 6).

Six windows, MSB first: a bit is kept while the frequency at the trial code is at or below
the target (a higher code is a higher frequency). A seventh window measures the neighbour
not yet measured (code + 1 if bit 0 was kept; code 0 if no bit was kept), and the nearer of
code and code + 1 wins, so the result is the nearest code, not the one below it (design
review R4). For any code below 63, code + 1 is one of the six trials (its lowest set bit was
tried on the kept prefix and dropped), so in practice the seventh window falls on code 0
alone. 'error' is set when the best frequency misses the target by more than one LSB
(the target lies beyond code 0 or 63).
"""


def nearest_code(measure, target, bits=6):
    """measure(code) -> frequency. Returns (code, freq, error, measured {code: freq})."""
    top = (1 << bits) - 1
    seen = {}
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        seen[trial] = measure(trial)
        if seen[trial] <= target:
            code = trial
    for neighbour in (code + 1, code):
        if neighbour <= top and neighbour not in seen:
            seen[neighbour] = measure(neighbour)
    pair = [c for c in (code, code + 1) if c in seen]
    best = min(pair, key=lambda c: abs(seen[c] - target))
    if len(pair) == 2:
        lsb = abs(seen[code + 1] - seen[code])
    else:  # code 63: the step below it stands in
        lower = max((c for c in seen if c < code), default=None)
        lsb = abs(seen[code] - seen[lower]) / (code - lower) if lower is not None else float("inf")
    error = abs(seen[best] - target) > lsb
    return best, seen[best], error, seen
