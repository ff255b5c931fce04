import cmath
import math

import pytest

from conftest import CASES, control_block, write_trace
from measure import loops
from measure.loop import unity_crossings
from measure.spice import MeasureError

NETLIST = (CASES / "loops_dummy.cir").read_text()


def two_pole(gain, first_hz, second_hz):
    def loop(frequency):
        return gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    return loop


LOOP_A = two_pole(1e4, 100.0, 1 / (2 * math.pi * 1e3 * 100e-12))
LOOP_B = two_pole(300.0, 1e3, 1 / (2 * math.pi * 1e3 * 530.5165e-12))


def crossing(loop):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def test_dummy_reads_known_margins_and_gains(ngspice):
    folder = ngspice(NETLIST + "\n" + control_block("benches/loops.sp") + "\n.end\n")
    (folder / "cells.spice").write_text(NETLIST)
    figures = loops.figures(folder)
    for name, loop in (("a", LOOP_A), ("b", LOOP_B)):
        at, margin = crossing(loop)
        assert 30 < margin < 80
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.3)
        assert figures[f"ugf_{name}_khz"] == pytest.approx(at / 1e3, rel=0.01)
        assert figures[f"gain_{name}_db"] == pytest.approx(20 * math.log10(abs(loop(1e3))), abs=0.01)
    assert figures["ref_gain"] == pytest.approx(0.5, rel=1e-3)
    assert set(figures) == {"pm_a_deg", "gain_a_db", "ugf_a_khz", "pm_b_deg", "gain_b_db", "ugf_b_khz", "ref_gain"}


def dummy_traces(folder, loops_and_gains, netlist=NETLIST):
    """Voltage and current runs whose Tian gain is exactly the given loop gain.

    The voltage run is given a voltage gain of 2T, and the current run the current gain B that
    then makes (2T B - 1)/(2T + B + 2) equal T.
    """
    (folder / "cells.spice").write_text(netlist)
    frequency = [10 ** (3 + n / 20) for n in range(141)]
    for name, loop in loops_and_gains.items():
        gain = [loop(f) for f in frequency]
        names = loops.vectors(name)
        current_gain = [(2 * t * t + 2 * t + 1) / t for t in gain]
        voltage = {names["forward"]: [1 + 0j] * len(gain), names["returned"]: [-2 * t for t in gain],
                   names["probe"]: [1e-3 + 0j] * len(gain)}
        current = {names["forward"]: [1 + 0j] * len(gain), names["returned"]: [1 + 0j] * len(gain),
                   names["probe"]: [-1 / (1 + b) for b in current_gain]}
        write_trace(folder / f"loops_{name}_voltage", "frequency", frequency, voltage)
        write_trace(folder / f"loops_{name}_current", "frequency", frequency, current)


@pytest.mark.parametrize("order", [1, -1])
def test_each_loop_keeps_its_own_margin(tmp_path, order):
    pair = [LOOP_A, LOOP_B][::order]
    dummy_traces(tmp_path, {"a": pair[0], "b": pair[1], "ref": lambda f: -0.3 + 0j})
    figures = loops.figures(tmp_path)
    assert figures["pm_a_deg"] == pytest.approx(crossing(pair[0])[1], abs=0.3)
    assert figures["pm_b_deg"] == pytest.approx(crossing(pair[1])[1], abs=0.3)
    assert figures["ref_gain"] == pytest.approx(0.3, rel=1e-6)


def test_extra_probe_in_the_bias_is_measured(tmp_path):
    netlist = NETLIST.replace("Vprobe_ref ", "Vprobe_cas cas_fwd cas_ret dc 0 ac 0\nVprobe_ref ")
    dummy_traces(tmp_path, {"a": LOOP_A, "b": LOOP_B, "ref": lambda f: -0.3 + 0j, "cas": LOOP_B}, netlist)
    assert loops.figures(tmp_path)["pm_cas_deg"] == pytest.approx(crossing(LOOP_B)[1], abs=0.3)


def test_extra_probe_without_its_run_fails(tmp_path):
    netlist = NETLIST.replace("Vprobe_ref ", "Vprobe_cas cas_fwd cas_ret dc 0 ac 0\nVprobe_ref ")
    dummy_traces(tmp_path, {"a": LOOP_A, "b": LOOP_B, "ref": lambda f: -0.3 + 0j}, netlist)
    with pytest.raises(MeasureError):
        loops.figures(tmp_path)


def test_missing_output_probe_fails(tmp_path):
    netlist = NETLIST.replace("Vprobe_b ", "Vother_b ")
    dummy_traces(tmp_path, {"a": LOOP_A, "b": LOOP_B, "ref": lambda f: -0.3 + 0j}, netlist)
    with pytest.raises(MeasureError):
        loops.figures(tmp_path)


def test_reference_loop_that_is_negative_fails(tmp_path):
    dummy_traces(tmp_path, {"a": LOOP_A, "b": LOOP_B, "ref": lambda f: 0.3 + 0j})
    with pytest.raises(MeasureError, match="positive feedback"):
        loops.figures(tmp_path)


def test_output_loop_with_positive_feedback_fails(tmp_path):
    dummy_traces(tmp_path, {"a": lambda f: -LOOP_A(f), "b": LOOP_B, "ref": lambda f: -0.3 + 0j})
    with pytest.raises(MeasureError):
        loops.figures(tmp_path)


def test_dominant_pole_below_the_sweep_is_accepted():
    frequency = [10 ** (3 + n / 20) for n in range(141)]
    loop = two_pole(1e5, 1.0, 1e6)
    margin = min(m for _, m in unity_crossings(frequency, [loop(f) for f in frequency], loops.START_RANGE_DEG))
    assert margin == pytest.approx(crossing(loop)[1], abs=0.3)


def test_missing_netlist_or_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        loops.figures(tmp_path)
    dummy_traces(tmp_path, {"a": LOOP_A, "b": LOOP_B, "ref": lambda f: -0.3 + 0j})
    (tmp_path / "loops_b_current").unlink()
    with pytest.raises(MeasureError):
        loops.figures(tmp_path)


def test_short_sweep_fails(tmp_path):
    dummy_traces(tmp_path, {"a": LOOP_A, "b": LOOP_B, "ref": lambda f: -0.3 + 0j})
    path = tmp_path / "loops_a_voltage"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100]) + "\n")
    with pytest.raises(MeasureError):
        loops.figures(tmp_path)
