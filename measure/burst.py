from measure.rf import dbm, phasors
from measure.settling import (LEVEL_BAND_V, LEVEL_NODES, SETTLED_US, TOLERANCE, bias_live, inside, mean, span,
                              settling_time)
from measure.spice import MeasureError, main, read_wrdata

TONE_HZ = 699e6
TONE_DBM = 0.0
BURST_START_S = 2e-6
BURST_S = 1e-6
BURST_END_S = BURST_START_S + BURST_S
EDGE_S = 10e-9
WINDOW_S = 15e-6
END_S = BURST_END_S + WINDOW_S
TONE_PERIODS = 100
SILENT_V = 1e-6


def check_source(time, source):
    """A tone at TONE_DBM inside the burst and nothing outside it."""
    loud = [t for t, v in zip(time, source) if (t < BURST_START_S or t > BURST_END_S) and abs(v) > SILENT_V]
    if loud:
        raise MeasureError(f"source is not silent at {loud[0]:.4g} s")
    # Both ends of the burst
    for start in (BURST_START_S + 2 * EDGE_S, BURST_END_S - 2 * EDGE_S - TONE_PERIODS / TONE_HZ):
        [tone] = phasors(time, source, TONE_HZ, start, TONE_PERIODS, 1)
        if abs(tone) == 0 or abs(dbm(abs(tone)) - TONE_DBM) > 0.1:
            raise MeasureError(f"source tone is not at {TONE_DBM} dBm from {start:.4g} s")


def figures(directory):
    trace = read_wrdata(directory / "burst")
    time = trace.scale
    if time[-1] < END_S * (1 - 1e-9):
        raise MeasureError(f"trace ends before {END_S:.4g} s")
    check_source(time, trace["v(src)"])
    current = [-value for value in trace["i(vsup)"]]
    levels = [trace[name] for name in LEVEL_NODES]

    # Levels before the burst, which must be settled with the bias running
    quiet_from = BURST_START_S - SETTLED_US * 1e-6
    before = [mean(time, level, quiet_from, BURST_START_S) for level in levels]
    idle = mean(time, current, quiet_from, BURST_START_S)
    bands = [(level, value, LEVEL_BAND_V) for level, value in zip(levels, before)]
    live = bias_live(time, current, trace["i_startup"], trace["i_reference"], quiet_from, BURST_START_S)
    settled = live and inside(time, [(current, idle, TOLERANCE * idle)] + bands, 0.0, BURST_START_S)

    back = settling_time(time, bands, BURST_END_S, END_S) if settled else None

    after = span(time, BURST_START_S, END_S)
    ip_swing, in_swing = (max(abs(level[n] - value) for n in after) for level, value in zip(levels, before))
    return {
        "settle_us": WINDOW_S * 1e6 if back is None else back * 1e6,
        "excursion_ip_mv": 1e3 * ip_swing,
        "excursion_in_mv": 1e3 * in_swing,
    }


if __name__ == "__main__":
    main(figures)
