import cmath
import math

import pytest

from conftest import CASES, control_block, write_trace
from measure import stability
from measure.loop import damping_ratios, margin_from_damping
from measure.spice import MeasureError, Trace


def dummy_loop_gain(frequency):
    s = 2j * math.pi * frequency
    gate = 1 / (1 / 1e6 + s * 2e-12)
    right = 500 + gate
    x = 1 / (s * 1e-12 + 1 / right)
    return 20 * x / (1e3 + x) * gate / right


def dummy_margin():
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(dummy_loop_gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(dummy_loop_gain(low)))


def run_dummy(ngspice, deck):
    return ngspice((CASES / "stability_dummy.cir").read_text() + "\n" + control_block(deck) + "\n.end\n")


def test_dummy_reads_known_margin_and_resistance(ngspice):
    figures = stability.figures(run_dummy(ngspice, "benches/stability.sp"))
    omega = 2 * math.pi * 20e9
    assert figures["re_zin_min_ohm"] == pytest.approx(30 + 100 / (1 + (omega * 100e-12) ** 2), rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(margin_from_damping(0.35), abs=0.3)


def test_dummy_reads_known_tian_and_open_input_margins(ngspice):
    figures = stability.schematic_figures(run_dummy(ngspice, "benches/stability_schematic.sp"))
    assert 20 < dummy_margin() < 80
    assert figures["pm_tian_deg"] == pytest.approx(dummy_margin(), abs=0.3)
    assert figures["pm_zin_deg"] == pytest.approx(margin_from_damping(0.35), abs=0.3)


def gain_with_crossings(margins):
    """A loop gain that falls through unity once for each margin, in that order."""
    frequency = [10 ** (6 + n / 20) for n in range(81)]
    gain = []
    for n in range(81):
        crossing = min(n // 20, len(margins) - 1)
        magnitude = 4.0 if n % 20 < 10 else 0.25
        if n // 20 >= len(margins):
            magnitude = 0.25
        phase = -180 + margins[crossing] if n >= 5 else 0.0
        gain.append(cmath.rect(magnitude, math.radians(phase)))
    return frequency, gain


@pytest.mark.parametrize("margins", [[70, 40], [40, 70]])
def test_smallest_margin_in_either_order(margins):
    frequency, gain = gain_with_crossings(margins)
    assert stability.phase_margin(frequency, gain) == pytest.approx(40)


def test_no_unity_crossing_fails():
    frequency = [1e6, 1e7, 1e8]
    with pytest.raises(MeasureError):
        stability.phase_margin(frequency, [10, 5 - 1j, 2 - 2j])


def test_positive_feedback_fails():
    frequency = [1e6, 1e7, 1e8]
    with pytest.raises(MeasureError):
        stability.phase_margin(frequency, [-10, -2, -0.1])


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        stability.figures(tmp_path)
    with pytest.raises(MeasureError):
        stability.schematic_figures(tmp_path)


def pole_pairs(frequency, pairs):
    """Impedance of 100 ohm behind second-order sections, each a natural frequency and damping."""
    s = 2j * math.pi * frequency
    value = 100.0
    for natural, zeta in pairs:
        w = 2 * math.pi * natural
        value *= w**2 / (s**2 + 2 * zeta * w * s + w**2)
    return value


def sweep(pairs, points_per_decade=100):
    frequency = [10 ** (7 + n / points_per_decade) for n in range(round(3.31 * points_per_decade) + 1)]
    return frequency, [pole_pairs(f, pairs) for f in frequency]


def open_trace(pairs):
    frequency, impedance = sweep(pairs)
    return Trace("frequency", frequency, {"v(rfin_open)": impedance})


def test_margin_of_known_second_order_loops():
    # T = w^2 / (s (s + 2 zeta w)) closes with this damping; its margin is found numerically here
    for zeta in (0.2, 0.45, 0.7):
        low, high = 1e-3, 1e3
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if 1 / abs(1j * middle * (1j * middle + 2 * zeta)) > 1 else (low, middle)
        margin = 180 + math.degrees(cmath.phase(1 / (1j * low * (1j * low + 2 * zeta))))
        assert margin_from_damping(zeta) == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("zeta", [0.15, 0.4, 0.8])
def test_damping_of_one_pole_pair(zeta):
    frequency, impedance = sweep([(1.3e9, zeta)])
    [(natural, found)] = damping_ratios(frequency, impedance)
    assert natural == pytest.approx(1.3e9, rel=2e-3)
    assert found == pytest.approx(zeta, rel=1e-3)
    assert stability.open_input_margin(open_trace([(1.3e9, zeta)])) == pytest.approx(margin_from_damping(zeta), abs=0.3)


@pytest.mark.parametrize("pairs", [[(300e6, 0.6), (4e9, 0.3)], [(300e6, 0.3), (4e9, 0.6)]])
def test_least_damped_pair_is_picked_in_either_order(pairs):
    assert stability.open_input_margin(open_trace(pairs)) == pytest.approx(margin_from_damping(0.3), abs=0.3)


def test_no_pole_pair_fails():
    frequency, _ = sweep([])
    with pytest.raises(MeasureError):
        damping_ratios(frequency, [100.0 + 0j] * len(frequency))


def test_pole_pair_beyond_the_sweep_fails():
    frequency, impedance = sweep([(40e9, 0.3)])
    with pytest.raises(MeasureError):
        damping_ratios(frequency, impedance)


def test_garbled_impedance_fails():
    frequency, impedance = sweep([(1e9, 0.4)])
    with pytest.raises(MeasureError):
        damping_ratios(frequency[::-1], impedance[::-1])
    impedance[100] = 0j
    with pytest.raises(MeasureError):
        damping_ratios(frequency, impedance)
    with pytest.raises(MeasureError):
        stability.open_input_margin(Trace("frequency", frequency, {"v(rfin)": impedance}))


def test_zero_near_the_pair_does_not_bend_it():
    frequency, impedance = sweep([(1.5e9, 0.5)])
    impedance = [z * (1 + 2j * math.pi * f / 3e9) for f, z in zip(frequency, impedance)]
    [(_, found)] = damping_ratios(frequency, impedance)
    assert found == pytest.approx(0.5, rel=1e-3)


def test_real_pole_is_not_a_pair():
    frequency, impedance = sweep([(1.5e9, 0.4)])
    impedance = [z / (1 + 2j * math.pi * f / 60e6) for f, z in zip(frequency, impedance)]
    [(natural, found)] = damping_ratios(frequency, impedance)
    assert natural == pytest.approx(1.5e9, rel=2e-3)
    assert found == pytest.approx(0.4, rel=1e-3)


def write_bench_output(folder, pairs, input_ohm):
    frequency, impedance = sweep(pairs)
    write_trace(folder / "stability.txt", "frequency", frequency, {
        "v(rfin)": [complex(input_ohm(f)) for f in frequency],
        "i(vprb)": [1 + 0j] * len(frequency),
        "v(rfin_open)": impedance,
    })


@pytest.mark.parametrize("pairs", [[(300e6, 0.6), (4e9, 0.3)], [(300e6, 0.3), (4e9, 0.6)]])
def test_bench_figures_pick_the_least_damped_pair(tmp_path, pairs):
    write_bench_output(tmp_path, pairs, lambda f: 50.0)
    figures = stability.figures(tmp_path)
    assert figures["pm_deg"] == pytest.approx(margin_from_damping(0.3), abs=0.3)
    assert figures["re_zin_min_ohm"] == pytest.approx(50.0)


@pytest.mark.parametrize("dips", [(-2.0, 5.0), (5.0, -2.0)])
def test_smallest_input_resistance_in_either_order(tmp_path, dips):
    def resistance(f):
        if abs(math.log10(f / 30e6)) < 0.004:
            return dips[0]
        if abs(math.log10(f / 8e9)) < 0.004:
            return dips[1]
        return 40.0

    write_bench_output(tmp_path, [(1e9, 0.5)], resistance)
    assert stability.figures(tmp_path)["re_zin_min_ohm"] == pytest.approx(-2.0, abs=1e-9)


def test_garbled_or_short_bench_output_fails(tmp_path):
    write_bench_output(tmp_path, [(1e9, 0.5)], lambda f: 50.0)
    path = tmp_path / "stability.txt"
    text = path.read_text()

    lines = text.splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        stability.figures(tmp_path)

    path.write_text(text.replace("v(rfin_open)", "v(rfin_other)"))
    with pytest.raises(MeasureError):
        stability.figures(tmp_path)

    path.write_text("\n".join(text.splitlines()[:200]) + "\n")
    with pytest.raises(MeasureError):
        stability.figures(tmp_path)
