import math

import pytest

from conftest import write_trace
from measure import burst
from measure.spice import MeasureError

START, END_BURST, END = burst.BURST_START_S, burst.BURST_END_S, burst.END_S
EDGE = burst.EDGE_S
TONE_HZ = burst.TONE_HZ
WHOLE = burst.WINDOW_S * 1e6
AMPLITUDE = math.sqrt(8 * 50 * 1e-3)
IDLE_A = 7.9e-3
IP_LEVEL, IN_LEVEL = 0.89, 0.87


def rise(x):
    return 0.5 - 0.5 * math.cos(math.pi * min(max(x, 0.0), 1.0))


def tone(t, amplitude=AMPLITUDE):
    if not START <= t <= END_BURST:
        return 0.0
    envelope = rise((t - START) / EDGE) * rise((END_BURST - t) / EDGE)
    return amplitude * envelope * math.sin(2 * math.pi * TONE_HZ * (t - START))


def decay(step, tau_us, start_us=0.0):
    """Offset after the burst that holds at step until start_us and then decays with tau_us."""
    def offset(x_us):
        return step if x_us <= start_us else step * math.exp(-(x_us - start_us) / tau_us)
    return offset


def node(level, during, after, before=None):
    """A node at level before the burst, offset by during in it and by after(us since its end) after it."""
    def value(t):
        if t <= START:
            return level if before is None else before(t)
        if t <= END_BURST:
            return level + during
        return level + after((t - END_BURST) * 1e6)
    return value


def burst_case(folder, ip=None, in_=None, current=lambda t: IDLE_A, startup_share=0.0, source=tone, end=END):
    ip = ip or node(IP_LEVEL, 0.3, decay(0.3, 0.1))
    in_ = in_ or node(IN_LEVEL, -0.2, decay(-0.2, 0.1))
    coarse_before = [n * 10e-9 for n in range(round(START / 10e-9))]
    fine = [START + n / (TONE_HZ * 32) for n in range(round((END_BURST - START) * TONE_HZ * 32))]
    coarse_after = [END_BURST + n * 10e-9 for n in range(round((end - END_BURST) / 10e-9) + 1)]
    time = coarse_before + fine + coarse_after
    write_trace(folder / "burst", "time", time, {
        "v(src)": [source(t) for t in time],
        "i(vsup)": [-current(t) for t in time],
        "v(xdut.xcore.ip)": [ip(t) for t in time],
        "v(xdut.xcore.in)": [in_(t) for t in time],
        "i_startup": [startup_share * 10e-6 for t in time],
        "i_reference": [10e-6 for t in time],
    })


# Offsets of 0.3 V with 1 us and 0.4 V with 2 us come back within 50 mV after ln 6 and 2 ln 8 us
ONE = math.log(6)
TWO = 2 * math.log(8)


def test_known_settling_time_and_excursions(tmp_path):
    burst_case(tmp_path, ip=node(IP_LEVEL, 0.3, decay(0.3, 1.0)), in_=node(IN_LEVEL, -0.4, decay(-0.4, 2.0)))
    figures = burst.figures(tmp_path)
    assert figures["settle_us"] == pytest.approx(TWO, abs=0.02)
    assert figures["excursion_ip_mv"] == pytest.approx(300, abs=1)
    assert figures["excursion_in_mv"] == pytest.approx(400, abs=1)


@pytest.mark.parametrize("late", ["ip", "in_"])
def test_later_output_sets_the_figure(tmp_path, late):
    nodes = {"ip": node(IP_LEVEL, 0.3, decay(0.3, 1.0)), "in_": node(IN_LEVEL, 0.3, decay(0.3, 1.0))}
    nodes[late] = node(IP_LEVEL if late == "ip" else IN_LEVEL, -0.4, decay(-0.4, 2.0))
    burst_case(tmp_path, **nodes)
    figures = burst.figures(tmp_path)
    assert figures["settle_us"] == pytest.approx(TWO, abs=0.02)
    assert figures["excursion_ip_mv" if late == "ip" else "excursion_in_mv"] == pytest.approx(400, abs=1)
    assert figures["excursion_in_mv" if late == "ip" else "excursion_ip_mv"] == pytest.approx(300, abs=1)


def test_excursion_after_the_burst_counts(tmp_path):
    burst_case(tmp_path, ip=node(IP_LEVEL, 0.1, lambda x_us: -0.5 * math.exp(-x_us) * math.sin(math.pi * x_us)))
    assert burst.figures(tmp_path)["excursion_ip_mv"] > 250


def test_late_start_of_settling_counts(tmp_path):
    burst_case(tmp_path, in_=node(IN_LEVEL, 0.3, decay(0.3, 0.5, start_us=6.0)))
    assert burst.figures(tmp_path)["settle_us"] == pytest.approx(6.0 + ONE / 2, abs=0.02)


def test_quiet_outputs_read_zero(tmp_path):
    burst_case(tmp_path, ip=node(IP_LEVEL, 0.02, decay(0.02, 0.1)), in_=node(IN_LEVEL, -0.02, decay(-0.02, 0.1)))
    assert burst.figures(tmp_path)["settle_us"] == 0.0


def cycle(amplitude, hertz=1.45e6):
    return lambda x_us: amplitude * math.sin(2 * math.pi * hertz * x_us * 1e-6)


@pytest.mark.parametrize("output", ["ip", "in_"])
def test_limit_cycle_reads_the_whole_window(tmp_path, output):
    level = IP_LEVEL if output == "ip" else IN_LEVEL
    burst_case(tmp_path, **{output: node(level, 0.3, cycle(0.55))})
    assert burst.figures(tmp_path)["settle_us"] == WHOLE


def test_new_level_reads_the_whole_window(tmp_path):
    """Settled again, but 80 mV away from where it was before the burst."""
    burst_case(tmp_path, ip=node(IP_LEVEL, 0.3, lambda x_us: 0.08 + 0.22 * math.exp(-x_us)))
    assert burst.figures(tmp_path)["settle_us"] == WHOLE


def test_drift_reads_the_whole_window(tmp_path):
    burst_case(tmp_path, in_=node(IN_LEVEL, 0.0, lambda x_us: 0.005 * x_us))
    assert burst.figures(tmp_path)["settle_us"] == WHOLE


def test_unsettled_start_fails(tmp_path):
    before = lambda t: IN_LEVEL + 0.3 * math.sin(2 * math.pi * 1.45e6 * t)
    burst_case(tmp_path, in_=node(IN_LEVEL, 0.2, decay(0.2, 0.1), before=before))
    assert burst.figures(tmp_path)["settle_us"] == WHOLE


def test_unsettled_supply_current_before_the_burst_fails(tmp_path):
    burst_case(tmp_path, current=lambda t: IDLE_A * (1 + 0.05 * math.sin(2 * math.pi * 1.45e6 * t)))
    assert burst.figures(tmp_path)["settle_us"] == WHOLE


def test_dead_bias_fails(tmp_path):
    burst_case(tmp_path, current=lambda t: 20e-6)
    assert burst.figures(tmp_path)["settle_us"] == WHOLE


def test_startup_branch_that_never_lets_go_fails(tmp_path):
    burst_case(tmp_path, startup_share=0.02)
    assert burst.figures(tmp_path)["settle_us"] == WHOLE


@pytest.mark.parametrize("amplitude", [AMPLITUDE / 2, 2 * AMPLITUDE])
def test_wrong_tone_level_fails(tmp_path, amplitude):
    burst_case(tmp_path, source=lambda t: tone(t, amplitude))
    with pytest.raises(MeasureError):
        burst.figures(tmp_path)


def test_short_burst_fails(tmp_path):
    burst_case(tmp_path, source=lambda t: tone(t) if t < START + 0.5e-6 else 0.0)
    with pytest.raises(MeasureError):
        burst.figures(tmp_path)


def test_tone_outside_the_burst_fails(tmp_path):
    burst_case(tmp_path, source=lambda t: tone(t) + (1e-3 if t > END_BURST + 1e-6 else 0.0))
    with pytest.raises(MeasureError):
        burst.figures(tmp_path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(MeasureError):
        burst.figures(tmp_path)


def test_short_trace_fails(tmp_path):
    burst_case(tmp_path, end=12e-6)
    with pytest.raises(MeasureError):
        burst.figures(tmp_path)


@pytest.mark.parametrize("name", ["v(xdut.xcore.ip)", "v(src)", "i_reference"])
def test_missing_vector_fails(tmp_path, name):
    burst_case(tmp_path)
    path = tmp_path / "burst"
    path.write_text(path.read_text().replace(name, "v(other)"))
    with pytest.raises(MeasureError):
        burst.figures(tmp_path)


def test_garbled_line_fails(tmp_path):
    burst_case(tmp_path)
    path = tmp_path / "burst"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        burst.figures(tmp_path)
