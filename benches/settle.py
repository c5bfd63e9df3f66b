import math

import numpy

TOLERANCE = 0.01
# the settled value of a level is read over the last stretch of its last copy
FINAL_WINDOW = 10e-9


class SettlingError(ValueError):
    pass


def _checked(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise SettlingError("time and values must be equal 1-D arrays of 3 or more points")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise SettlingError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise SettlingError("time is not strictly ascending")
    return time, values


def _end_value(time, values, stop):
    start = stop - FINAL_WINDOW
    if start < time[0] or stop > time[-1]:
        raise SettlingError(f"level end {stop} lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, time, values), grid) / FINAL_WINDOW)


def levels_settling(time, values, levels, tolerance=TOLERANCE):
    """Settling of every level of a stepped waveform.

    levels lists (start, stop, state) in time order, where state names what
    the level should settle to (a code and a polarity, say). A state's
    settled value is the end of its last level. Each level's step runs from
    the end of the level before it to that settled value, and its settling
    time is the last moment inside the level at which the error exceeds
    `tolerance` of the step. A level still outside the band at its end has
    no settling time (None).

    Returns one dict a level: state, step, settle (s or None), end_error
    (error at the level's end over the step) and drift (the end of the
    state's previous copy against its settled value, over the step; None for
    the first copy).
    """
    time, values = _checked(time, values)
    if len(levels) < 2:
        raise SettlingError("need at least two levels")
    for index, (start, stop, _) in enumerate(levels):
        if not stop > start:
            raise SettlingError(f"level {index} is empty")
        if index and start < levels[index - 1][1]:
            raise SettlingError("levels overlap or are out of order")
        if start < time[0] or stop > time[-1]:
            raise SettlingError(f"level {index} lies outside the waveform")

    ends = [_end_value(time, values, stop) for _, stop, _ in levels]
    settled = {}
    for (_, _, state), end in zip(levels, ends):
        settled[state] = end

    results = []
    seen = {}
    for index, (start, stop, state) in enumerate(levels):
        if index == 0:
            seen[state] = ends[0]
            continue
        target = settled[state]
        step = target - ends[index - 1]
        if step == 0:
            raise SettlingError(f"level {index} has no step")
        band = tolerance * abs(step)
        inside = (time > start) & (time < stop)
        grid = numpy.concatenate(([start], time[inside], [stop]))
        error = numpy.abs(numpy.interp(grid, time, values) - target)
        outside = numpy.nonzero(error > band)[0]
        if outside.size == 0:
            settle = 0.0
        elif outside[-1] == grid.size - 1:
            settle = None
        else:
            # interpolate where the error last crosses into the band
            last = outside[-1]
            t0, t1 = grid[last], grid[last + 1]
            e0, e1 = error[last], error[last + 1]
            settle = float(t0 + (e0 - band) / (e0 - e1) * (t1 - t0) - start)
        previous = seen.get(state)
        drift = None if previous is None else abs(previous - target) / abs(step)
        seen[state] = ends[index]
        results.append({"index": index, "state": state, "step": step, "settle": settle,
                        "end_error": abs(ends[index] - target) / abs(step), "drift": drift})
    return results


def worst_settling(results):
    """Longest settling time, or None if any level did not settle."""
    if not results:
        raise SettlingError("no levels")
    times = [result["settle"] for result in results]
    if any(value is None for value in times):
        return None
    return max(times)


def worst_drift(results):
    drifts = [result["drift"] for result in results if result["drift"] is not None]
    if not drifts:
        raise SettlingError("no state has two levels, so no drift can be read")
    for value in drifts:
        if not math.isfinite(value):
            raise SettlingError("drift is not finite")
    return max(drifts)


def step_shape(time, values, start, stop, period, tolerance=TOLERANCE):
    """Overshoot and ringing of one step of a waveform that carries a ripple
    of a known period (the LO's, say).

    The waveform is first averaged over one period, which removes the ripple
    and its harmonics. The step runs from the average over the period before
    `start` to the settled value, the average over the last FINAL_WINDOW
    before `stop`. Returns a dict: step, overshoot (the largest excursion
    past the settled value, in the step's direction, over the step; 0 where
    there is none) and crossings (how many times the error changes sign while
    outside `tolerance` of the step).
    """
    time, values = _checked(time, values)
    if not period > 0:
        raise SettlingError("period must be positive")
    if not stop - start > max(FINAL_WINDOW, period):
        raise SettlingError("the step is shorter than its final window or one period")
    if start - period < time[0] or stop > time[-1]:
        raise SettlingError("the step lies outside the waveform")
    # running average over one period, on an even grid of 64 points a period
    width = 64
    count = int(round((stop - start + period) / period * width)) + 1
    grid = numpy.linspace(start - period, stop, count)
    spacing = grid[1] - grid[0]
    samples = numpy.interp(grid, time, values)
    cumulative = numpy.concatenate(([0.0], numpy.cumsum((samples[1:] + samples[:-1]) / 2) * spacing))
    # each average ends at its point, over the period before it
    smooth = (cumulative[width:] - cumulative[:-width]) / (width * spacing)
    ends = grid[width:]
    initial = smooth[0]
    final = _end_value(ends, smooth, stop)
    step = final - initial
    if step == 0:
        raise SettlingError("the step is zero")
    error = (smooth - final) / step
    overshoot = max(0.0, float(numpy.max(error)))
    outside = numpy.abs(error) > tolerance
    signs = numpy.sign(error[outside])
    crossings = int(numpy.count_nonzero(signs[1:] != signs[:-1]))
    return {"step": float(step), "overshoot": overshoot, "crossings": crossings}
