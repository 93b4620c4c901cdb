"""Transient waveform measurements"""

import bisect


class MeasureError(Exception):
    """A waveform that does not hold what the measurement needs"""


def crossings(time, values, level, direction):
    """Times where values cross level going up ("rise") or down ("fall"), interpolated."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if direction == "rise" and before < 0 <= after or direction == "fall" and before > 0 >= after:
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def value_at(time, values, instant):
    """Linear interpolation of values at one instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    k = bisect.bisect_left(time, instant)
    if time[k] == instant or k == 0:
        return values[k]
    share = (instant - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def mean_over(time, values, start, stop):
    """Time average of values from start to stop (trapezoids on the record's points)."""
    if stop <= start:
        raise MeasureError("averaging window is empty")
    points = [start] + [t for t in time if start < t < stop] + [stop]
    samples = [value_at(time, values, t) for t in points]
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(points, points[1:], samples, samples[1:]))
    return area / (stop - start)


def settling_time(time, values, start, stop, final, band):
    """Time from start after which values stay within band of final, up to stop.

    The instant is the last crossing out of the band, interpolated; a record
    that never leaves the band settles at once.
    """
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    outside = [k for k in range(first, last) if abs(values[k] - final) > band]
    if not outside:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(time) or time[k + 1] > stop:
        raise MeasureError("the signal is still outside the band at the end of the window")
    error_out, error_in = abs(values[k] - final) - band, abs(values[k + 1] - final) - band
    share = error_out / (error_out - error_in)
    return time[k] + share * (time[k + 1] - time[k]) - start


def settled_from(instants, samples, band):
    """First instant from which every later sample lies within band of the last sample."""
    if not samples:
        raise MeasureError("no samples")
    final = samples[-1]
    settled = instants[-1]
    for instant, sample in zip(reversed(instants), reversed(samples)):
        if abs(sample - final) > band:
            break
        settled = instant
    return settled


def least_after(time, values, start):
    """Lowest value at or after start."""
    tail = [value for instant, value in zip(time, values) if instant >= start]
    if not tail:
        raise MeasureError(f"no samples after {start * 1e9:.1f} ns")
    return min(tail)
