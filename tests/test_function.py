import math

import pytest

from conftest import write_trace
from measure import function
from measure.spice import MeasureError

VDD = 1.8
TONE_HZ = 729e6
GM = 0.035
TONE = 6.32e-3


def settling(start_us, tau_us, final=5e-3, floor=20e-6):
    def current(t):
        x = t * 1e6 - start_us
        return floor if x <= 0 else floor + (final - floor) * (1 - math.exp(-x / tau_us))
    return current


def level(final, start_us=0.0, tau_us=0.1, step=-0.9):
    """A node that sits at final + step until start_us and then decays onto final."""
    def voltage(t):
        x = t * 1e6 - start_us
        return final + step if x <= 0 else final + step * math.exp(-x / tau_us)
    return voltage


IP_LEVEL, IN_LEVEL = 0.92, 0.87


def ramp_case(folder, current, startup_share=0.0, tia=-100e-6, ip=level(IP_LEVEL), in_=level(IN_LEVEL)):
    coarse = [n * 10e-9 for n in range(2000)]
    fine = [20e-6 + n / (TONE_HZ * 64) for n in range(round(40e-9 * TONE_HZ * 64) + 1)]
    time = coarse + fine

    def tone(t):
        return TONE * math.sin(2 * math.pi * TONE_HZ * (t - 20e-6)) if t > 20e-6 else 0.0

    write_trace(folder / "function_ramp", "time", time, {
        "v(vdd)": [VDD * min(1.0, t / 10e-6) for t in time],
        "i(vsup)": [-current(t) for t in time],
        "i(vtia)": [tia for t in time],
        "i(vlp)": [-40e-6 + GM * tone(t - 50e-12) for t in time],
        "i(vln)": [-60e-6 - GM * tone(t - 50e-12) for t in time],
        "v(src)": [tone(t) for t in time],
        "v(xdut.xcore.ip)": [ip(t) for t in time],
        "v(xdut.xcore.in)": [in_(t) for t in time],
        "i_startup": [startup_share * 100e-6 for t in time],
        "i_reference": [100e-6 for t in time],
    })


def held_case(folder, current, startup_share=0.0, ip=level(IP_LEVEL), in_=level(IN_LEVEL)):
    time = [n * 10e-9 for n in range(2001)]
    write_trace(folder / "function_held", "time", time, {
        "v(vdd)": [VDD for t in time],
        "i(vsup)": [-current(t) for t in time],
        "v(xdut.xcore.ip)": [ip(t) for t in time],
        "v(xdut.xcore.in)": [in_(t) for t in time],
        "i_startup": [startup_share * 100e-6 for t in time],
        "i_reference": [100e-6 for t in time],
    })


def test_nominal_start_and_tone(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2))
    held_case(tmp_path, settling(0.0, 0.1))
    figures = function.figures(tmp_path)
    assert figures["startup_us"] == pytest.approx(9.5 + 0.2 * math.log(50) - 9.0, abs=0.02)
    assert figures["startup_held_us"] == pytest.approx(0.1 * math.log(50), abs=0.02)
    assert figures["gm_ms"] == pytest.approx(35.0, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(VDD * 5.0 + 0.6 * 0.1, rel=1e-4)
    assert figures["idc_outp_ua"] == pytest.approx(-40.0, rel=1e-3)
    assert figures["idc_outn_ua"] == pytest.approx(-60.0, rel=1e-3)
    assert figures["ip_dc_v"] == pytest.approx(IP_LEVEL, abs=1e-6)
    assert figures["in_dc_v"] == pytest.approx(IN_LEVEL, abs=1e-6)


def test_slower_of_the_two_starts(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2))
    held_case(tmp_path, settling(2.0, 1.0))
    figures = function.figures(tmp_path)
    assert figures["startup_us"] == pytest.approx(2.0 + math.log(50), abs=0.02)
    assert figures["startup_held_us"] == figures["startup_us"]


def test_settled_at_crossing_reads_zero(tmp_path):
    ramp_case(tmp_path, settling(5.0, 0.1))
    held_case(tmp_path, lambda t: 5e-3, ip=lambda t: IP_LEVEL, in_=lambda t: IN_LEVEL)
    assert function.figures(tmp_path)["startup_us"] == 0.0


def test_never_settling_supply_fails(tmp_path):
    ramp_case(tmp_path, lambda t: 5e-3 * (1 + 0.05 * math.sin(2 * math.pi * t / 1e-6)))
    held_case(tmp_path, settling(0.0, 0.1))
    assert function.figures(tmp_path)["startup_us"] == function.WINDOW_US


def test_startup_branch_that_never_lets_go_fails(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2), startup_share=0.02)
    held_case(tmp_path, settling(0.0, 0.1))
    assert function.figures(tmp_path)["startup_us"] == function.WINDOW_US


def test_dead_bias_fails(tmp_path):
    ramp_case(tmp_path, lambda t: 20e-6)
    held_case(tmp_path, settling(0.0, 0.1))
    assert function.figures(tmp_path)["startup_us"] == function.WINDOW_US


def test_dead_bias_in_held_start_fails(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2))
    held_case(tmp_path, lambda t: 20e-6)
    assert function.figures(tmp_path)["startup_us"] == function.WINDOW_US


def test_missing_held_start_fails(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2))
    with pytest.raises(MeasureError):
        function.figures(tmp_path)


def test_missing_startup_current_fails(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2))
    held_case(tmp_path, settling(0.0, 0.1))
    path = tmp_path / "function_held"
    path.write_text(path.read_text().replace("i_startup", "i_other"))
    with pytest.raises(MeasureError):
        function.figures(tmp_path)


def test_wrong_tone_level_fails(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2))
    held_case(tmp_path, settling(0.0, 0.1))
    path = tmp_path / "function_ramp"
    trace = function.read_wrdata(path)
    doubled = {name: trace[name] for name in trace.vectors}
    doubled["v(src)"] = [2 * value for value in trace["v(src)"]]
    write_trace(path, "time", trace.scale, doubled)
    with pytest.raises(MeasureError):
        function.figures(tmp_path)


# The current settles 0.78 us after 9.5 us, a level with a 0.3 V step and 1 us after 1.79 us
LATE_LEVEL_US = 9.5 + math.log(6) - 9.0


@pytest.mark.parametrize("late", ["ip", "in_"])
def test_later_level_sets_the_ramp_start(tmp_path, late):
    levels = {"ip": level(IP_LEVEL, 9.2, 0.2), "in_": level(IN_LEVEL, 9.2, 0.2)}
    levels[late] = level(IP_LEVEL if late == "ip" else IN_LEVEL, 9.5, 1.0, step=0.3)
    ramp_case(tmp_path, settling(9.5, 0.2), **levels)
    held_case(tmp_path, settling(0.0, 0.1))
    figures = function.figures(tmp_path)
    assert figures["startup_us"] == pytest.approx(LATE_LEVEL_US, abs=0.02)
    assert figures["startup_held_us"] == pytest.approx(0.1 * math.log(50), abs=0.02)


@pytest.mark.parametrize("late", ["ip", "in_"])
def test_later_level_sets_the_held_start(tmp_path, late):
    levels = {"ip": level(IP_LEVEL), "in_": level(IN_LEVEL)}
    levels[late] = level(0.9, 3.0, 1.0, step=-0.5)
    ramp_case(tmp_path, settling(9.5, 0.2))
    held_case(tmp_path, settling(0.0, 0.1), **levels)
    figures = function.figures(tmp_path)
    assert figures["startup_held_us"] == pytest.approx(3.0 + math.log(10), abs=0.02)
    assert figures["startup_us"] == figures["startup_held_us"]


def test_drifting_level_fails(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2), in_=lambda t: 0.5 + 0.2e6 * t)
    held_case(tmp_path, settling(0.0, 0.1))
    assert function.figures(tmp_path)["startup_us"] == function.WINDOW_US


def test_level_held_off_in_held_start_fails(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2))
    held_case(tmp_path, settling(0.0, 0.1), ip=lambda t: 1.8 if t < 19.5e-6 else 0.9)
    assert function.figures(tmp_path)["startup_us"] == function.WINDOW_US


def test_missing_level_fails(tmp_path):
    ramp_case(tmp_path, settling(9.5, 0.2))
    held_case(tmp_path, settling(0.0, 0.1))
    path = tmp_path / "function_ramp"
    path.write_text(path.read_text().replace("v(xdut.xcore.in)", "v(xdut.xcore.x)"))
    with pytest.raises(MeasureError):
        function.figures(tmp_path)
