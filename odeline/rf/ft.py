"""Transit frequency from h21"""
import math

import numpy as np

from odeline.worst import least_ratio


class FtError(ValueError):
    """An input from which no fT or ratio can be told."""


# compute fT here: scikit-rf has no such figure
def ft_hz(freq_hz, h21):
    """Frequency where |h21| first falls through 1, by log-log interpolation between the bracketing points.

    freq_hz: strictly increasing sweep frequencies (Hz); h21: complex or real gain at those points.
    """
    try:
        freq = np.asarray(freq_hz, dtype=float)
        mag = np.abs(np.asarray(h21, dtype=complex))
    except (TypeError, ValueError) as error:
        raise FtError(f"frequency or h21 is not numeric: {error}") from None
    if freq.ndim != 1 or mag.ndim != 1:
        raise FtError("frequency and h21 must be one-dimensional")
    if len(freq) != len(mag):
        raise FtError(f"{len(freq)} frequencies but {len(mag)} values of h21")
    if len(freq) < 2:
        raise FtError(f"{len(freq)} sweep point(s): at least 2 are needed to find a crossing")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(mag)):
        raise FtError("frequency or h21 holds NaN or infinity")
    if freq[0] <= 0:
        raise FtError(f"the sweep starts at {freq[0]:g} Hz: log-log interpolation needs positive frequencies")
    if np.any(np.diff(freq) <= 0):
        raise FtError("frequency does not increase strictly")
    if np.any(mag <= 0):
        raise FtError("|h21| is zero at some point: no drain or no gate current")
    if mag[0] <= 1:
        raise FtError(f"|h21| = {mag[0]:.4g} at the first point {freq[0]:.4g} Hz: already at or under 1, "
                      "so the sweep must start lower")
    under = np.nonzero(mag <= 1)[0]
    if len(under) == 0:
        raise FtError(f"|h21| never falls to 1 up to {freq[-1]:.4g} Hz (last |h21| = {mag[-1]:.4g}): "
                      "the sweep must reach higher")
    k = under[0]
    # |h21| ~ fT/f above the poles, a straight line in log-log: interpolate there
    log_m0, log_m1 = math.log(mag[k - 1]), math.log(mag[k])
    t = log_m0 / (log_m0 - log_m1)
    return math.exp(math.log(freq[k - 1]) + t * (math.log(freq[k]) - math.log(freq[k - 1])))


def ft_ratio_min(pairs):
    """Least fT_drawn / fT_bare over the cells, and the cell that gives it.

    pairs: {cell: (ft_drawn_hz, ft_bare_hz)}. Returns (ratio, cell); on a tie, the first cell given.
    """
    return least_ratio(pairs, FtError)
