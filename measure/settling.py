from measure.spice import MeasureError

SETTLED_US = 1.0
TOLERANCE = 0.02
LEVEL_BAND_V = 0.05
BUDGET_A = 7.8e-3
STARTUP_LET_GO = 0.01
LEVEL_NODES = ("v(xdut.xcore.ip)", "v(xdut.xcore.in)")


def mean(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule on the simulator's own steps."""
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(points) < 2 or points[-1][0] - points[0][0] < 0.5 * (stop - start):
        raise MeasureError(f"too few points from {start:.4g} to {stop:.4g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def reentry_time(time, values, settled, band):
    """When the trace last comes back inside settled +/- band, or None where it never leaves it."""
    outside = [n for n, value in enumerate(values) if abs(value - settled) > band]
    if not outside:
        return None
    last = outside[-1]
    if last + 1 >= len(values):
        raise MeasureError("trace ends outside its settled band")
    before, after = values[last] - settled, values[last + 1] - settled
    edge = band if before > 0 else -band
    share = (before - edge) / (before - after)
    return time[last] + share * (time[last + 1] - time[last])


def bias_live(time, current, startup, reference, start, stop):
    """Whether the mean supply current over [start, stop] is at least half the budget and the
    start-up device has let go of the reference."""
    if mean(time, current, start, stop) < BUDGET_A / 2:
        return False
    return abs(mean(time, startup, start, stop)) < STARTUP_LET_GO * abs(mean(time, reference, start, stop))


def span(time, start, stop):
    """Indices of the trace from start to stop, which must reach within 5 percent of either end."""
    indices = [n for n, t in enumerate(time) if start <= t <= stop]
    slack = 0.05 * (stop - start)
    if len(indices) < 2 or time[indices[0]] > start + slack or time[indices[-1]] < stop - slack:
        raise MeasureError(f"trace does not cover {start:.4g} to {stop:.4g} s")
    return indices


def inside(time, traces, start, stop):
    """Whether every trace, given as (values, level, band), stays within its band from start to stop."""
    indices = span(time, start, stop)
    return all(abs(values[n] - level) <= band for values, level, band in traces for n in indices)


def settling_time(time, traces, start, stop):
    """Seconds from start until the last trace, given as (values, level, band), is back inside its band
    for good, zero where none leaves it, or None where one is outside during the last SETTLED_US."""
    if not inside(time, traces, stop - SETTLED_US * 1e-6, stop):
        return None
    indices = span(time, start, stop)
    times = [time[n] for n in indices]
    latest = start
    for values, level, band in traces:
        reentry = reentry_time(times, [values[n] for n in indices], level, band)
        if reentry is not None:
            latest = max(latest, reentry)
    return latest - start
