import math

import pytest

from conftest import write_trace
from measure import supply_step
from measure.spice import MeasureError

UP, DOWN, END = supply_step.STEP_UP_S, supply_step.STEP_DOWN_S, supply_step.END_S
EDGE = supply_step.EDGE_S
WHOLE = supply_step.LEVEL_S * 1e6
LOW_A, HIGH_A = 7.9e-3, 8.3e-3
LEVEL = 0.9


def supply(t):
    if t <= UP:
        return 1.62
    if t <= UP + EDGE:
        return 1.62 + 0.36 * (t - UP) / EDGE
    if t <= DOWN:
        return 1.98
    if t <= DOWN + EDGE:
        return 1.98 - 0.36 * (t - DOWN) / EDGE
    return 1.62


def decay(step, tau_us, start_us=0.0):
    """Offset that holds at step until start_us after an edge and then decays with tau_us."""
    def offset(x_us):
        return step if x_us <= start_us else step * math.exp(-(x_us - start_us) / tau_us)
    return offset


def quiet(x_us):
    return 0.0


def waveform(before, up, down):
    """A node at its level before the first edge, plus an offset after each edge (time since it in us)."""
    def value(t):
        if t <= UP:
            return before(t)
        if t <= DOWN:
            return up((t - UP) * 1e6)
        return down((t - DOWN) * 1e6)
    return value


def current(up=decay(0.1, 0.1), down=decay(-0.1, 0.1)):
    """Supply current at each level, scaled by 1 plus an offset after each edge."""
    def value(t):
        if t <= UP:
            return LOW_A
        if t <= DOWN:
            return HIGH_A * (1 + up((t - UP) * 1e6))
        return LOW_A * (1 + down((t - DOWN) * 1e6))
    return value


def level(up=decay(0.1, 0.1), down=decay(-0.1, 0.1), before=lambda t: LEVEL):
    return waveform(before, lambda x: LEVEL + up(x), lambda x: LEVEL + down(x))


def step_case(folder, current=current(), ip=level(), in_=level(), startup_share=0.0, end=END):
    time = [n * 10e-9 for n in range(round(end / 10e-9) + 1)]
    write_trace(folder / "supply_step", "time", time, {
        "v(vdd)": [supply(t) for t in time],
        "i(vsup)": [-current(t) for t in time],
        "v(xdut.xcore.ip)": [ip(t) for t in time],
        "v(xdut.xcore.in)": [in_(t) for t in time],
        "i_startup": [startup_share * 10e-6 for t in time],
        "i_reference": [10e-6 for t in time],
    })


# Offsets of 0.3 V with 1 us and 0.4 V with 2 us come back within 50 mV after ln 6 and 2 ln 8 us
ONE = math.log(6)
TWO = 2 * math.log(8)


def test_known_settling_times(tmp_path):
    step_case(tmp_path, ip=level(up=decay(0.3, 1.0)), in_=level(down=decay(-0.4, 2.0)))
    figures = supply_step.figures(tmp_path)
    assert figures["settle_up_us"] == pytest.approx(ONE, abs=0.02)
    assert figures["settle_down_us"] == pytest.approx(TWO, abs=0.02)
    assert figures["settle_us"] == pytest.approx(TWO, abs=0.02)


@pytest.mark.parametrize("slow", ["up", "down"])
def test_slower_edge_sets_the_figure(tmp_path, slow):
    offsets = {"up": decay(0.3, 1.0), "down": decay(-0.3, 1.0)}
    offsets[slow] = decay(0.4 if slow == "up" else -0.4, 2.0)
    step_case(tmp_path, ip=level(**offsets))
    figures = supply_step.figures(tmp_path)
    fast = "down" if slow == "up" else "up"
    assert figures[f"settle_{slow}_us"] == pytest.approx(TWO, abs=0.02)
    assert figures[f"settle_{fast}_us"] == pytest.approx(ONE, abs=0.02)
    assert figures["settle_us"] == pytest.approx(TWO, abs=0.02)


@pytest.mark.parametrize("late", ["ip", "in_"])
def test_later_output_sets_the_edge(tmp_path, late):
    nodes = {"ip": level(up=decay(0.3, 1.0)), "in_": level(up=decay(0.3, 1.0))}
    nodes[late] = level(up=decay(0.4, 2.0))
    step_case(tmp_path, **nodes)
    assert supply_step.figures(tmp_path)["settle_up_us"] == pytest.approx(TWO, abs=0.02)


def test_supply_current_sets_the_edge(tmp_path):
    """A 10 percent current offset with 2 us comes back within 2 percent after 2 ln 5 us."""
    step_case(tmp_path, current=current(down=decay(-0.1, 2.0)), ip=level(down=decay(0.3, 1.0)))
    figures = supply_step.figures(tmp_path)
    assert figures["settle_down_us"] == pytest.approx(2 * math.log(5), abs=0.02)


def test_late_start_of_settling_counts(tmp_path):
    step_case(tmp_path, in_=level(up=decay(0.3, 1.0, start_us=4.0)))
    assert supply_step.figures(tmp_path)["settle_up_us"] == pytest.approx(4.0 + ONE, abs=0.02)


def cycle(amplitude, hertz=1.45e6):
    return lambda x_us: amplitude * math.sin(2 * math.pi * hertz * x_us * 1e-6)


@pytest.mark.parametrize("edge", ["up", "down"])
def test_limit_cycle_reads_the_whole_level(tmp_path, edge):
    step_case(tmp_path, in_=level(**{edge: cycle(0.55)}))
    figures = supply_step.figures(tmp_path)
    assert figures[f"settle_{edge}_us"] == WHOLE
    assert figures["settle_us"] == WHOLE


def test_small_limit_cycle_reads_the_whole_level(tmp_path):
    step_case(tmp_path, ip=level(up=cycle(0.06)))
    assert supply_step.figures(tmp_path)["settle_us"] == WHOLE


def test_cycling_supply_current_reads_the_whole_level(tmp_path):
    step_case(tmp_path, current=current(up=cycle(0.03)))
    assert supply_step.figures(tmp_path)["settle_up_us"] == WHOLE


def test_drift_reads_the_whole_level(tmp_path):
    """A level that moves 120 mV over the last 1 us is not settled, whatever its mean."""
    step_case(tmp_path, ip=level(down=lambda x_us: 0.12 * x_us))
    assert supply_step.figures(tmp_path)["settle_down_us"] == WHOLE


def test_settling_just_inside_the_level_is_measured(tmp_path):
    step_case(tmp_path, ip=level(up=decay(0.3, 0.5, start_us=11.0)))
    assert supply_step.figures(tmp_path)["settle_up_us"] == pytest.approx(11.0 + ONE / 2, abs=0.02)


def test_unsettled_start_fails(tmp_path):
    before = lambda t: LEVEL + 0.3 * math.sin(2 * math.pi * 1.45e6 * t)
    step_case(tmp_path, ip=level(before=before))
    figures = supply_step.figures(tmp_path)
    assert figures == {"settle_up_us": WHOLE, "settle_down_us": WHOLE, "settle_us": WHOLE}


def test_start_away_from_its_level_fails(tmp_path):
    """Settled over the last 1 us before the step, but 0.2 V away at the start of the run."""
    step_case(tmp_path, in_=level(before=lambda t: LEVEL + (0.2 if t < 0.5e-6 else 0.0)))
    assert supply_step.figures(tmp_path)["settle_us"] == WHOLE


def test_dead_bias_fails(tmp_path):
    step_case(tmp_path, current=lambda t: 20e-6)
    assert supply_step.figures(tmp_path)["settle_us"] == WHOLE


def test_startup_branch_that_never_lets_go_fails(tmp_path):
    step_case(tmp_path, startup_share=0.02)
    assert supply_step.figures(tmp_path)["settle_us"] == WHOLE


def test_missing_trace_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply_step.figures(tmp_path)


def test_short_trace_fails(tmp_path):
    step_case(tmp_path, end=25e-6)
    with pytest.raises(MeasureError):
        supply_step.figures(tmp_path)


@pytest.mark.parametrize("name", ["v(xdut.xcore.in)", "i_startup", "i(vsup)"])
def test_missing_vector_fails(tmp_path, name):
    step_case(tmp_path)
    path = tmp_path / "supply_step"
    path.write_text(path.read_text().replace(name, "v(other)"))
    with pytest.raises(MeasureError):
        supply_step.figures(tmp_path)


def test_garbled_line_fails(tmp_path):
    step_case(tmp_path)
    path = tmp_path / "supply_step"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        supply_step.figures(tmp_path)


def test_supply_that_does_not_step_fails(tmp_path):
    step_case(tmp_path)
    path = tmp_path / "supply_step"
    trace = supply_step.read_wrdata(path)
    flat = {name: trace[name] for name in trace.vectors}
    flat["v(vdd)"] = [1.8 for t in trace.scale]
    write_trace(path, "time", trace.scale, flat)
    with pytest.raises(MeasureError):
        supply_step.figures(tmp_path)
