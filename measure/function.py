from measure.rf import dbm, phasors
from measure.settling import LEVEL_BAND_V, LEVEL_NODES, SETTLED_US, TOLERANCE, bias_live, mean, reentry_time
from measure.spice import MeasureError, main, read_wrdata

WINDOW_US = 20.0
TIA_VOLT = 0.6

TONE_HZ = 729e6
TONE_DBM = -40.0
TONE_START_S = 20e-6
TONE_SKIP_PERIODS = 9
TONE_PERIODS = 20


def startup_time(time, supply, current, startup, reference, end, levels=()):
    """Start-up time in us, or the whole window where the bias has not really started.

    supply is the source voltage, current the supply current into the IP, startup and reference
    the currents of the start-up device and of the reference device, and levels the node voltages
    that must also settle within LEVEL_BAND_V, all over one transient that has settled by end.
    """
    span = [n for n, t in enumerate(time) if t <= end]
    if not span or time[span[-1]] < end * (1 - 1e-9):
        raise MeasureError(f"trace ends before {end:.4g} s")
    time = [time[n] for n in span]
    current = current[: len(time)]
    levels = [level[: len(time)] for level in levels]

    settled_from = end - SETTLED_US * 1e-6
    if not bias_live(time, current, startup, reference, settled_from, end):
        return WINDOW_US
    settled = mean(time, current, settled_from, end)

    # Supply current, then each level
    traces = [(current, settled, TOLERANCE * settled)]
    traces += [(level, mean(time, level, settled_from, end), LEVEL_BAND_V) for level in levels]
    for values, final, band in traces:
        if any(abs(values[n] - final) > band for n, t in enumerate(time) if t >= settled_from):
            return WINDOW_US

    full_supply = supply[len(time) - 1]
    crossing = next((t for t, v in zip(time, supply) if v >= 0.9 * full_supply), None)
    if crossing is None:
        raise MeasureError("supply never reaches 90 percent")

    reentries = [reentry_time(time, values, final, band) for values, final, band in traces]
    latest = max((t for t in reentries if t is not None), default=None)
    if latest is None:
        return 0.0
    return max(0.0, latest - crossing) * 1e6


def supply_current(trace):
    return [-value for value in trace["i(vsup)"]]


def ramp_figures(trace):
    time = trace.scale
    current = supply_current(trace)
    end = TONE_START_S
    levels = [trace[name] for name in LEVEL_NODES]
    startup = startup_time(time, trace["v(vdd)"], current, trace["i_startup"], trace["i_reference"], end, levels)

    settled_from = end - SETTLED_US * 1e-6
    ip_level, in_level = (mean(time, level, settled_from, end) for level in levels)
    supply_power = mean(time, [v * i for v, i in zip(trace["v(vdd)"], current)], settled_from, end)
    tia_power = TIA_VOLT * mean(time, [-i for i in trace["i(vtia)"]], settled_from, end)
    outp = mean(time, trace["i(vlp)"], settled_from, end)
    outn = mean(time, trace["i(vln)"], settled_from, end)

    start = TONE_START_S + TONE_SKIP_PERIODS / TONE_HZ
    output = [(p - n) / 2 for p, n in zip(trace["i(vlp)"], trace["i(vln)"])]
    [output_phasor] = phasors(time, output, TONE_HZ, start, TONE_PERIODS, 1)
    [source_phasor] = phasors(time, trace["v(src)"], TONE_HZ, start, TONE_PERIODS, 1)
    if abs(source_phasor) == 0 or abs(dbm(abs(source_phasor)) - TONE_DBM) > 0.1:
        raise MeasureError(f"source tone is not at {TONE_DBM} dBm")

    return {
        "gm_ms": 1e3 * abs(output_phasor) / abs(source_phasor),
        "startup_us": startup,
        "power_mw": 1e3 * (supply_power + tia_power),
        "idc_outp_ua": 1e6 * outp,
        "idc_outn_ua": 1e6 * outn,
        "ip_dc_v": ip_level,
        "in_dc_v": in_level,
    }


def held_startup(trace):
    levels = [trace[name] for name in LEVEL_NODES]
    return startup_time(trace.scale, trace["v(vdd)"], supply_current(trace), trace["i_startup"],
                        trace["i_reference"], trace.scale[-1], levels)


def figures(directory):
    figures = ramp_figures(read_wrdata(directory / "function_ramp"))
    held = held_startup(read_wrdata(directory / "function_held"))
    figures["startup_held_us"] = held
    figures["startup_us"] = max(figures["startup_us"], held)
    return figures


if __name__ == "__main__":
    main(figures)
