import cmath
import math

from measure.loop import loop_gain, unity_crossings
from measure.spice import MeasureError, main, read_wrdata

BAND_HZ = (1e3, 10e9)
OUTPUT_LOOPS = ("a", "b")
POSITIVE_LOOPS = ("ref",)
BIAS_PATH = "xdut.xbias"

# A dominant pole below the sweep leaves a negative feedback loop near -90 degrees at its start
START_RANGE_DEG = (-135.0, 45.0)
POSITIVE_WITHIN_DEG = 45.0


def probe_loops(netlist):
    """Loop names of the Tian probes (Vprobe_<loop>) inside lna_bias, in netlist order."""
    inside, loops = False, []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "lna_bias"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("vprobe_"):
            loops.append(keyword[len("vprobe_"):])
    if not loops:
        raise MeasureError("lna_bias holds no Vprobe_ source")
    missing = [loop for loop in OUTPUT_LOOPS + POSITIVE_LOOPS if loop not in loops]
    if missing:
        raise MeasureError(f"lna_bias has no probe for loop {', '.join(missing)}")
    return loops


def vectors(loop):
    return {
        "forward": f"v({BIAS_PATH}.{loop}_fwd)",
        "returned": f"v({BIAS_PATH}.{loop}_ret)",
        "probe": f"i(v.{BIAS_PATH}.vprobe_{loop})",
    }


def covers(trace, band=BAND_HZ):
    low, high = band
    if trace.scale[0] > low * (1 + 1e-9) or trace.scale[-1] < high * (1 - 1e-9):
        raise MeasureError(f"sweep {trace.scale[0]:.4g} to {trace.scale[-1]:.4g} Hz misses the band")


def output_loop(frequency, gain):
    """Phase margin, gain at the first point and highest unity crossing of a negative feedback loop."""
    crossings = unity_crossings(frequency, gain, START_RANGE_DEG)
    return {
        "pm_deg": min(margin for _, margin in crossings),
        "gain_db": 20 * math.log10(abs(gain[0])),
        "ugf_khz": max(at for at, _ in crossings) / 1e3,
    }


def positive_loop_gain(gain):
    """Loop gain at the first point of a positive feedback loop, where Tian's T is near -|T|."""
    value = gain[0]
    if value == 0 or abs(abs(math.degrees(cmath.phase(value))) - 180) > POSITIVE_WITHIN_DEG:
        raise MeasureError(f"loop gain starts at {math.degrees(cmath.phase(value)):.1f} degrees, "
                           "not a positive feedback loop")
    return abs(value)


def figures(directory):
    netlist = directory / "cells.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: missing")
    result = {}
    for loop in probe_loops(netlist.read_text()):
        voltage_run = read_wrdata(directory / f"loops_{loop}_voltage")
        current_run = read_wrdata(directory / f"loops_{loop}_current")
        covers(voltage_run)
        gain = loop_gain(voltage_run, current_run, **vectors(loop))
        if loop in POSITIVE_LOOPS:
            result[f"{loop}_gain"] = positive_loop_gain(gain)
        else:
            for name, value in output_loop(voltage_run.scale, gain).items():
                prefix, unit = name.split("_")
                result[f"{prefix}_{loop}_{unit}"] = value
    return result


if __name__ == "__main__":
    main(figures)
