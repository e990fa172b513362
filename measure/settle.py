"""Settling time of a waveform to its final level."""

import numpy as np

from measure.waveform import MeasureError, check_trace, finite


def settling_time(time, value, start, tolerance, final=None):
    """Time from `start` until the trace stays within `tolerance` of `final`.

    `final` defaults to the trace's last value. A trace that is still outside the band at
    its end has not settled, which fails.
    """
    time, value = check_trace(time, value, "settling")
    start = finite(start, "settling start")
    tolerance = finite(tolerance, "settling tolerance")
    if tolerance <= 0:
        raise MeasureError("settling: tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError("settling: start lies outside the trace")
    target = float(value[-1]) if final is None else finite(final, "settling final value")

    after = time >= start
    times = time[after]
    outside = np.abs(value[after] - target) > tolerance
    if outside[-1]:
        raise MeasureError("settling: still outside the band at the end of the trace")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(times[last + 1] - start)


def excursion(time, value, start, final):
    """Largest distance of the trace from `final` at or after `start`, either side."""
    time, value = check_trace(time, value, "excursion")
    start = finite(start, "excursion start")
    final = finite(final, "excursion final value")
    if not time[0] <= start < time[-1]:
        raise MeasureError("excursion: start lies outside the trace")
    return float(np.max(np.abs(value[time >= start] - final)))


def worst(figures):
    """The largest of several figures (for example both leakage signs)."""
    figures = [finite(figure, "figure") for figure in figures]
    if not figures:
        raise MeasureError("worst: no figures")
    return max(figures)
