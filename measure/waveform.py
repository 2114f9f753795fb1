"""Crossings and settling of sampled waveforms."""

import numpy as np

from .table import MeasureError


def crossing(time, value, level, rising, after=None):
    """The first time after 'after' at which value crosses level in the given direction."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value > level
    for index in range(max(start, 1), len(time)):
        if above[index] != above[index - 1] and above[index] == rising:
            v0, v1 = value[index - 1], value[index]
            return time[index - 1] + (level - v0) / (v1 - v0) * (time[index] - time[index - 1])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:g}" + (f" after {after:g} s" if after is not None else ""))


def window_mean(time, value, start, stop):
    """The time average of value between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    t, v = time[inside], value[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def settled_at(time, value, final, band, after):
    """The time after which value stays within band (a fraction) of final: its last entry into the band."""
    limit = abs(final) * band
    outside = np.abs(value - final) > limit
    outside[time < after] = True
    if outside[-1]:
        raise MeasureError("the waveform ends outside the band")
    last = int(np.nonzero(outside)[0][-1]) if outside.any() else 0
    if last + 1 >= len(time) or time[last] < after:
        return float(max(time[last], after))
    v0, v1 = value[last] - final, value[last + 1] - final
    edge = limit if v0 > 0 else -limit
    if v1 == v0:
        return float(time[last + 1])
    return float(time[last] + (edge - v0) / (v1 - v0) * (time[last + 1] - time[last]))
