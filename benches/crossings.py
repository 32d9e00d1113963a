"""Level crossings of a sampled waveform, for the benches' post scripts."""
import numpy as np


def crossings(t, v, level, rising):
    """Times at which v crosses level upwards (rising) or downwards, interpolated."""
    a, b = v[:-1], v[1:]
    if rising:
        idx = np.where((a < level) & (b >= level))[0]
    else:
        idx = np.where((a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])
