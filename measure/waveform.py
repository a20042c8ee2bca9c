import numpy as np

# allow 1 ps for the rounding of printed timepoints at the ends of a window
SLACK = 1e-12


def check_time(time):
    """time[k + 1] >= time[k] for every k."""
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("the time vector needs at least two points")
    if np.any(np.diff(time) < 0):
        raise ValueError("the time vector is not in ascending order")
    return time


def check_covered(time, start, stop):
    """time[0] <= start and stop <= time[-1], within SLACK."""
    if start < time[0] - SLACK or stop > time[-1] + SLACK:
        raise ValueError(f"{start * 1e9:.4f} ns to {stop * 1e9:.4f} ns is not covered by the data "
                         f"({time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns)")


def integrate(time, values, start, stop):
    """integral of values dt over [start, stop], trapezoid on the samples with interpolated ends."""
    check_covered(time, start, stop)
    start = max(start, time[0])
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def crossings(time, wave, level, rising):
    """t = t[k] + (level - w[k]) / (w[k + 1] - w[k]) * (t[k + 1] - t[k]) at each pass of w through level."""
    below = wave < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    before, after = wave[index], wave[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
