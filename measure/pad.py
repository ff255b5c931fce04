import math

from measure.ac import input_match, transconductance
from measure.dc import read_prints
from measure.noise import worst_noise_figure
from measure.spice import MeasureError, main, read_wrdata

CAPACITANCE_HZ = 960e6


def input_capacitance(trace, current, frequency=CAPACITANCE_HZ):
    """Im(Y_in)/omega at one point of the sweep, in F, with Y_in = current/v(rfin)."""
    matches = [n for n, f in enumerate(trace.scale) if abs(f - frequency) <= 1e-6 * frequency]
    if len(matches) != 1:
        raise MeasureError(f"no single point at {frequency:.6g} Hz")
    n = matches[0]
    voltage = trace["v(rfin)"][n]
    if voltage == 0:
        raise MeasureError(f"no input voltage at {frequency:.6g} Hz")
    admittance = complex(trace[current][n]) / complex(voltage)
    return admittance.imag / (2 * math.pi * frequency)


def rfin_level(prints):
    if "v(rfin)" not in prints:
        raise MeasureError("v(rfin) not printed")
    return prints["v(rfin)"]


def figures(directory):
    match = read_wrdata(directory / "ac_s11.txt")
    return {
        "gm_ms": 1e3 * transconductance(read_wrdata(directory / "ac_gm.txt")),
        "s11_max_db": input_match(match),
        "nf_max_db": worst_noise_figure(read_wrdata(directory / "noise.txt")),
        "cin_ip_pf": 1e12 * input_capacitance(match, "i(vip)"),
        "cin_chip_pf": 1e12 * input_capacitance(match, "i(vprb)"),
        "rfin_dc_v": rfin_level(read_prints(directory / "dc_rfin.txt")),
    }


if __name__ == "__main__":
    main(figures)
