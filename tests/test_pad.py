import math

import pytest

from conftest import CASES, control_block, section
from measure import pad
from measure.spice import MeasureError, Trace


def dummy_deck(c_pad):
    circuit = (CASES / "pad_dummy.cir").read_text().replace(".param c_pad=0", f".param c_pad={c_pad}")
    return "\n".join([circuit, section("benches/pad_allowance.sp", "OUTPUT CURRENT SENSE"),
                      control_block("benches/pad_allowance.sp"), ".end"])


def reflection_db(capacitance, frequency):
    load = 1 / (1 / 50 + 2j * math.pi * frequency * capacitance)
    return 20 * math.log10(abs((load - 50) / (load + 50)))


@pytest.mark.parametrize("c_pad", [0.0, 1e-12])
def test_dummy_reads_its_own_capacitance_beside_the_pad(ngspice, c_pad):
    figures = pad.figures(ngspice(dummy_deck(f"{c_pad:g}")))
    assert figures["cin_ip_pf"] == pytest.approx(2.0, rel=1e-3)
    assert figures["cin_chip_pf"] == pytest.approx(2.0 + 1e12 * c_pad, rel=1e-3)
    assert figures["s11_max_db"] == pytest.approx(reflection_db(2e-12 + c_pad, 960e6), abs=0.02)
    assert figures["rfin_dc_v"] == pytest.approx(0.6, abs=1e-6)


def sweep(admittances, frequency=(600e6, 960e6)):
    low, high = frequency
    count = len(admittances)
    scale = [low + n * (high - low) / (count - 1) for n in range(count)] if count > 1 else [low]
    return Trace("frequency", scale, {"v(rfin)": [0.5 + 0.1j] * count,
                                      "i(vip)": [(0.5 + 0.1j) * y for y in admittances]})


def test_capacitance_is_read_at_960_mhz():
    omega = 2 * math.pi * 960e6
    admittances = [0.02 + 1j * omega * 5e-12] * 72 + [0.02 + 1j * omega * 1.4e-12]
    assert pad.input_capacitance(sweep(admittances), "i(vip)") == pytest.approx(1.4e-12)


def test_inductive_input_reads_negative():
    omega = 2 * math.pi * 960e6
    admittances = [0.02 - 1j * omega * 0.3e-12] * 73
    assert pad.input_capacitance(sweep(admittances), "i(vip)") == pytest.approx(-0.3e-12)


def test_sweep_without_960_mhz_fails():
    with pytest.raises(MeasureError):
        pad.input_capacitance(sweep([0.02] * 73, frequency=(600e6, 950e6)), "i(vip)")


def test_missing_probe_fails():
    with pytest.raises(MeasureError):
        pad.input_capacitance(sweep([0.02] * 73), "i(vprb)")


def test_zero_input_voltage_fails():
    trace = sweep([0.02] * 73)
    trace.vectors["v(rfin)"] = [0j] * 73
    with pytest.raises(MeasureError):
        pad.input_capacitance(trace, "i(vip)")


def test_unprinted_input_level_fails():
    with pytest.raises(MeasureError):
        pad.rfin_level({"v(x)": 0.6})


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        pad.figures(tmp_path)
