"""Measurements on sampled waveforms: threshold crossings, delay, slew, charge."""

import numpy

from . import SulvoError


BISECTIONS = 50


class MeasureError(SulvoError):
    pass


def crossings(time, values, level, rising, cubic=False):
    """Times at which values pass level in the given direction.

    With cubic, each crossing is found on the cubic through the two samples either side of it,
    because the simulator's own steps are too far apart on a fast edge for a straight line to hold
    2 ps. That suits smooth waveforms only: a cubic through the corners of a ramp overshoots.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in length or hold fewer than two points")
    if rising:
        index = numpy.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = numpy.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if not cubic:
        before, after = values[index], values[index + 1]
        return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    return numpy.array([_crossing(time, values, level, position) for position in index])


def _crossing(time, values, level, position):
    low, high = max(0, position - 1), min(time.size - 1, position + 2)
    if high - low < 3 or numpy.any(numpy.diff(time[low:high + 1]) <= 0):
        share = (level - values[position]) / (values[position + 1] - values[position])
        return time[position] + share * (time[position + 1] - time[position])
    times, samples = time[low:high + 1], values[low:high + 1] - level

    def cubic(when):
        total = 0.0
        for first in range(4):
            term = samples[first]
            for second in range(4):
                if second != first:
                    term *= (when - times[second]) / (times[first] - times[second])
            total += term
        return total

    # bisection keeps to the interval whose end samples straddle the level
    start, end = time[position], time[position + 1]
    start_value = cubic(start)
    for _ in range(BISECTIONS):
        middle = (start + end) / 2
        middle_value = cubic(middle)
        if (middle_value < 0) == (start_value < 0):
            start, start_value = middle, middle_value
        else:
            end = middle
    return (start + end) / 2


def window(time, values, start, end):
    """The samples between start and end, with interpolated end points."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run (0 to {time[-1]:.4g} s)")
    inside = (time > start) & (time < end)
    edges = numpy.interp([start, end], time, values)
    return (numpy.concatenate(([start], time[inside], [end])),
            numpy.concatenate(([edges[0]], values[inside], [edges[1]])))


def last_crossing(time, values, level, rising, start, end, cubic=False):
    """The last crossing of level in [start, end], or None."""
    span_time, span_values = window(time, values, start, end)
    found = crossings(span_time, span_values, level, rising, cubic)
    return float(found[-1]) if found.size else None


def edge(time, values, vdd, rising, start, end, cubic=False, low=0.2, high=0.8, middle=0.5):
    """(50 % time, 20-80 % slew) of the last edge of a signal in a window.

    The slew runs from the last crossing of the near threshold before the last crossing of the far one,
    so a glitch ahead of the final edge is not taken for it.
    """
    near, far = (low, high) if rising else (high, low)
    far_time = last_crossing(time, values, far * vdd, rising, start, end, cubic)
    middle_time = last_crossing(time, values, middle * vdd, rising, start, end, cubic)
    if far_time is None or middle_time is None:
        return None
    near_time = last_crossing(time, values, near * vdd, rising, start, far_time, cubic)
    if near_time is None or middle_time > far_time:
        raise MeasureError(f"edge at {middle_time:.4g} s has no clean {near:.0%} to {far:.0%} passage")
    return middle_time, far_time - near_time


def integral(time, values, start, end):
    """Trapezoidal integral over [start, end]."""
    span_time, span_values = window(time, values, start, end)
    return float(numpy.sum((span_values[1:] + span_values[:-1]) * numpy.diff(span_time)) / 2)


def value_at(time, values, when):
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run")
    return float(numpy.interp(when, time, values))
