"""Measurements on simulated waveforms."""

import numpy as np
from scipy import interpolate


def _checked(time, value):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise ValueError("a waveform needs matching time and value arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform has missing values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, value


def fundamental(time, value, frequency, start, stop, periods_of=None):
    """Complex amplitude c of the component Re(c exp(j w t)), over whole periods from start to stop.
    The periods are those of frequency, or of periods_of where it is given."""
    time, value = _checked(time, value)
    base = periods_of or frequency
    periods = np.floor((stop - start) * base + 1e-6)
    if periods < 1 or start < time[0] or start + periods / base > time[-1] * (1 + 1e-9):
        raise ValueError("the window holds no whole period inside the waveform")
    stop = start + periods / base
    grid = np.linspace(start, stop, int(periods * 200) + 1)
    # cubic through the simulator's own points, since a straight line between steps of a
    # tenth of a period reads the amplitude about 1% low
    inside = np.flatnonzero((time >= start) & (time <= stop))
    near = slice(max(inside[0] - 2, 0), min(inside[-1] + 3, len(time))) if len(inside) else slice(0, len(time))
    if len(time[near]) >= 4:
        sampled = interpolate.CubicSpline(time[near], value[near])(grid)
    else:
        sampled = np.interp(grid, time, value)
    phase = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(sampled * phase, grid) / (stop - start)


def mean(time, value, frequency, start, stop):
    """Mean over the whole periods from start, cubic through the simulator's points as in
    fundamental, so that a large swing leaves no trace of the window's edges in the DC level."""
    return float(fundamental(time, value, 0.0, start, stop, periods_of=frequency).real / 2)


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time, value = _checked(time, value)
    above = value > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def duty_cycle(time, value, level, start):
    """Mean high time over the whole periods after start, in percent."""
    rise = crossings(time, value, level, True)
    fall = crossings(time, value, level, False)
    rise = rise[rise >= start]
    if len(rise) < 2:
        raise ValueError("fewer than two rising edges after the start")
    highs = []
    for first, second in zip(rise, rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if len(inside) != 1:
            raise ValueError(f"period at {first:.4g} s has {len(inside)} falling edges")
        highs.append((inside[0] - first) / (second - first))
    return 100 * float(np.mean(highs))


def delivered_resistance(time, voltage, current, start, stop):
    """Resistance that the circuit presents to a branch over one window, from the energy balance:
    the mean of voltage times current over the mean of current squared. The current flows through
    the branch from the voltage's positive node, so a circuit that feeds the branch gives a
    positive value, one that takes energy from it a negative value."""
    time, voltage = _checked(time, voltage)
    _, current = _checked(time, current)
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise ValueError("the window lies outside the waveform")
    grid = np.linspace(start, stop, 401)
    v, i = np.interp(grid, time, voltage), np.interp(grid, time, current)
    power = np.trapezoid(v * i, grid)
    square = np.trapezoid(i * i, grid)
    if square <= 0:
        raise ValueError("no current in the window")
    return float(power / square)


def clean_cycles(time, value, low_rail, high_rail, period, start, tolerance=0.1, sustained=None):
    """Count of the periods after start whose swing reaches within tolerance of both rails
    and whose length is within tolerance of period. Counting stops at the first bad cycle.

    sustained, when given, is a function of a period's start and end that says whether the
    core kept the crystal going over it; a period where it did not ends the count."""
    swing = high_rail - low_rail
    middle = low_rail + swing / 2
    rise = crossings(time, value, middle, True)
    rise = rise[rise >= start]
    count = 0
    time, value = _checked(time, value)
    for first, second in zip(rise, rise[1:]):
        inside = value[(time >= first) & (time <= second)]
        good_length = abs((second - first) - period) <= tolerance * period
        good_swing = inside.max() >= high_rail - tolerance * swing and inside.min() <= low_rail + tolerance * swing
        if not (good_length and good_swing):
            break
        if sustained is not None and not sustained(first, second):
            break
        count += 1
    return count


def bounded_interp(x, xs, ys, extend=0.0):
    """Linear interpolation that refuses a point outside the data, where numpy would hold the end
    value. xs may run either way. extend carries the line through the two end points on for that
    fraction of their spacing, and no further."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or len(xs) < 2 or not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise ValueError("interpolation needs two or more finite points")
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    if np.any(np.diff(xs) <= 0):
        raise ValueError("interpolation points repeat")
    low, high = xs[0] - extend * (xs[1] - xs[0]), xs[-1] + extend * (xs[-1] - xs[-2])
    if not np.isfinite(x) or x < low or x > high:
        raise ValueError(f"{x:.6g} lies outside the data, {low:.6g} to {high:.6g}")
    k = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return float(ys[k] + (x - xs[k]) * (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k]))


def worst(values, largest=True):
    """The worst of several figures: the largest or the smallest, never a missing one."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst-case pick over missing values")
    return float(values.max() if largest else values.min())


def settling_time(time, value, target, band, start):
    """Time after start from which value stays within band, a fraction of target, to the
    waveform's end, read at the last exit from the band by linear interpolation. None when the
    last point lies outside the band."""
    time, value = _checked(time, value)
    if not np.isfinite(target) or target == 0 or not 0 < band < 1:
        raise ValueError("settling needs a finite, non-zero target and a band between 0 and 1")
    if not time[0] <= start < time[-1]:
        raise ValueError("the start lies outside the waveform")
    outside = np.abs(value / target - 1) - band
    if outside[-1] > 0:
        return None
    late = np.flatnonzero((outside > 0) & (time >= start))
    first = np.searchsorted(time, start)
    if len(late) == 0:
        if first == 0 or outside[first - 1] <= 0:
            return 0.0
        k = first - 1
    else:
        k = late[-1]
    crossing = time[k] + outside[k] / (outside[k] - outside[k + 1]) * (time[k + 1] - time[k])
    return float(max(crossing, start) - start)
