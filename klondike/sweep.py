"""The check shared by the measurements that read a frequency sweep."""

import numpy as np


def check_sweep(freq, values, error, dtype=float):
    """freq and values as arrays, or error(...) raised for a sweep that is short, not finite or not rising."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise error("the sweep needs at least two points, with one value for each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise error("the sweep holds a value that is not a finite number")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise error("frequencies must be positive and strictly rising")
    return freq, values
