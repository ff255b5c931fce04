import sys

from measure.loop import damping_ratios, loop_gain, margin_from_damping, phase_margin
from measure.spice import MeasureError, main, read_wrdata

BAND_HZ = (10e6, 20e9)
OPEN_CURRENT_A = 1.0


def covers(trace, band):
    low, high = band
    if trace.scale[0] > low * (1 + 1e-9) or trace.scale[-1] < high * (1 - 1e-9):
        raise MeasureError(f"sweep {trace.scale[0]:.4g} to {trace.scale[-1]:.4g} Hz misses the band")


def input_resistance_min(trace, band=BAND_HZ):
    covers(trace, band)
    voltage = trace["v(rfin)"]
    current = trace["i(vprb)"]
    low, high = band
    inside = [n for n, f in enumerate(trace.scale) if low * (1 - 1e-9) <= f <= high * (1 + 1e-9)]
    if any(current[n] == 0 for n in inside):
        raise MeasureError("no input current")
    return min((voltage[n] / current[n]).real for n in inside)


def open_input_margin(trace, band=BAND_HZ):
    """Rf loop margin from the least damped pole pair of the impedance into the open input."""
    covers(trace, band)
    impedance = [value / OPEN_CURRENT_A for value in trace["v(rfin_open)"]]
    worst = min(zeta for _, zeta in damping_ratios(trace.scale, impedance))
    return margin_from_damping(worst)


def figures(directory):
    trace = read_wrdata(directory / "stability.txt")
    return {
        "re_zin_min_ohm": input_resistance_min(trace),
        "pm_deg": open_input_margin(trace),
    }


def schematic_figures(directory):
    """Tian's margin of the schematic core with the loop broken at the gates, and the open-input margin."""
    voltage_run = read_wrdata(directory / "stability_voltage.txt")
    current_run = read_wrdata(directory / "stability_current.txt")
    covers(voltage_run, BAND_HZ)
    covers(current_run, BAND_HZ)
    gain = loop_gain(voltage_run, current_run)
    return {
        "pm_tian_deg": phase_margin(voltage_run.scale, gain),
        "pm_zin_deg": open_input_margin(voltage_run),
    }


if __name__ == "__main__":
    main(schematic_figures if sys.argv[1:] == ["--schematic"] else figures)
