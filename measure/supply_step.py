from measure.settling import (LEVEL_BAND_V, LEVEL_NODES, SETTLED_US, TOLERANCE, bias_live, inside, mean,
                              settling_time)
from measure.spice import MeasureError, main, read_wrdata

LOW_V = 1.62
HIGH_V = 1.98
SUPPLY_SLACK_V = 1e-3
EDGE_S = 100e-9
STEP_UP_S = 2e-6
LEVEL_S = 15e-6
STEP_DOWN_S = STEP_UP_S + LEVEL_S
END_S = STEP_DOWN_S + LEVEL_S


def check_supply(time, supply):
    """The supply must sit at each level outside its edges."""
    plateaus = [(0.0, STEP_UP_S, LOW_V), (STEP_UP_S + EDGE_S, STEP_DOWN_S, HIGH_V),
                (STEP_DOWN_S + EDGE_S, END_S, LOW_V)]
    for start, stop, level in plateaus:
        off = [t for t, v in zip(time, supply) if start <= t <= stop and abs(v - level) > SUPPLY_SLACK_V]
        if off:
            raise MeasureError(f"supply is not at {level} V at {off[0]:.4g} s")


def level_traces(time, current, levels, stop):
    """Supply current and each level with its band about its mean over the last SETTLED_US before stop."""
    start = stop - SETTLED_US * 1e-6
    settled = mean(time, current, start, stop)
    traces = [(current, settled, TOLERANCE * settled)]
    return traces + [(level, mean(time, level, start, stop), LEVEL_BAND_V) for level in levels]


def settle_us(time, current, levels, start):
    """Settling time in us from the edge at start, or the whole level where its end is not settled."""
    stop = start + LEVEL_S
    settled = settling_time(time, level_traces(time, current, levels, stop), start, stop)
    return LEVEL_S * 1e6 if settled is None else settled * 1e6


def figures(directory):
    trace = read_wrdata(directory / "supply_step")
    time = trace.scale
    if time[-1] < END_S * (1 - 1e-9):
        raise MeasureError(f"trace ends before {END_S:.4g} s")
    check_supply(time, trace["v(vdd)"])
    current = [-value for value in trace["i(vsup)"]]
    levels = [trace[name] for name in LEVEL_NODES]

    # Settled and biased before the first step
    quiet_from = STEP_UP_S - SETTLED_US * 1e-6
    live = bias_live(time, current, trace["i_startup"], trace["i_reference"], quiet_from, STEP_UP_S)
    if not live or not inside(time, level_traces(time, current, levels, STEP_UP_S), 0.0, STEP_UP_S):
        whole = LEVEL_S * 1e6
        return {"settle_up_us": whole, "settle_down_us": whole, "settle_us": whole}

    up = settle_us(time, current, levels, STEP_UP_S)
    down = settle_us(time, current, levels, STEP_DOWN_S)
    return {"settle_up_us": up, "settle_down_us": down, "settle_us": max(up, down)}


if __name__ == "__main__":
    main(figures)
