"""Level waveforms with known edges, shared by the tests of the trim bench figures."""

import numpy as np

VDD = 1.8
NS = 1e-9
STEP = 0.05 * NS


def square(t, intervals):
    """A 0/VDD level that is high inside each (start, stop) interval, with 0.1 ns edges."""
    v = np.zeros_like(t)
    for start, stop in intervals:
        v = np.maximum(v, VDD * np.clip((t - start) / (0.1 * NS), 0, 1)
                       * np.clip((stop - t) / (0.1 * NS), 0, 1))
    return v
