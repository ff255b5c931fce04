import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, write_trace
from measure import iip2
from measure.rf import amplitude
from measure.spice import MeasureError

PERIOD = 1 / 729e6
STEP = PERIOD / 512
COEFFICIENTS = (0.035, 0.02, -1.0, 1.0)
DELAY = 60e-12
NAMES = list(iip2.LEVELS_DBM)
LOW, MID, HIGH = sorted(iip2.LEVELS_DBM.values())


def expected_dbm(g1, g2):
    return 10 * math.log10((g1 / g2) ** 2 / 400 / 1e-3)


def tone_trace(path, level_dbm, coefficients=COEFFICIENTS, source_second=0.0, kink=0.0):
    """A tone through a known polynomial and a delay, split into the two outputs around a common current.

    kink adds a term in |v|, whose second harmonic grows with the amplitude, not its square, as the
    switches' capacitance step at V_DS = 0 does.
    """
    a = amplitude(level_dbm)
    time = [n * STEP for n in range(round(33e-9 / STEP))]

    def source(t):
        return a * math.sin(2 * math.pi * 729e6 * t) + source_second * a * math.sin(4 * math.pi * 729e6 * t)

    def response(v):
        return sum(g * v ** (k + 1) for k, g in enumerate(coefficients)) + kink * abs(v)

    output = [response(source(t - DELAY)) for t in time]
    write_trace(path, "time", time, {
        "v(src)": [source(t) for t in time],
        "i(vlp)": [1e-3 + i for i in output],
        "i(vln)": [1e-3 - i for i in output],
    })


def write_levels(folder, levels=(LOW, MID, HIGH), **options):
    for name, level in zip(NAMES, levels):
        tone_trace(folder / name, level, **options)


# Equal to the square-law second harmonic at the middle level
STEP_KINK = 0.02 * amplitude(MID) * 3 * math.pi / 8
BOTH = [iip2.reading_figures, iip2.window_figures]


def test_deck_levels_agree_with_the_measurement():
    text = (ROOT / "benches" / "iip2.sp").read_text()
    deck = {f"iip2_{name}": float(value) for name, value in re.findall(r"\blevel_(\w+) = (-?[\d.]+)", text)}
    assert deck == iip2.LEVELS_DBM
    assert sorted(deck.values()) == [deck["iip2_low"], deck["iip2_mid"], deck["iip2_high"]]


def test_known_polynomial(tmp_path):
    write_levels(tmp_path)
    figures = iip2.window_figures(tmp_path)
    assert figures["iip2_dbm"] == pytest.approx(expected_dbm(0.035, 0.02), abs=0.1)
    assert figures["g2_low_ma_v2"] == pytest.approx(20, rel=0.02)
    assert figures["g2_high_ma_v2"] == pytest.approx(20, rel=0.02)

    # g4 lifts the second harmonic by the factor 1 + g4/g2 |V|^2 over the square law
    def lift_db(level):
        return 20 * math.log10(1 + 1.0 / 0.02 * amplitude(level) ** 2)

    assert figures["hd2_slope_low_db"] == pytest.approx(12 + lift_db(MID) - lift_db(LOW), abs=0.02)
    assert figures["hd2_slope_high_db"] == pytest.approx(12 + lift_db(HIGH) - lift_db(MID), abs=0.02)


def test_fit_in_either_order(tmp_path):
    write_levels(tmp_path)
    tones = iip2.read_tones(tmp_path)
    forward = iip2.window(tones)
    backward = iip2.window(tones[::-1])
    assert backward == pytest.approx(forward, rel=1e-9)
    pair = tones[:2]
    for value, other, true in zip(iip2.fit(pair), iip2.fit(pair[::-1]), COEFFICIENTS):
        assert value == pytest.approx(other, rel=1e-9)
        assert abs(value) == pytest.approx(abs(true), rel=0.05)


def test_amplitude_linear_second_harmonic_is_refused(tmp_path):
    write_levels(tmp_path, kink=STEP_KINK)
    with pytest.raises(MeasureError, match="square-law window"):
        iip2.window_figures(tmp_path)


def test_faint_kink_passes_with_its_slope_shown(tmp_path):
    # 5 percent of the square-law second harmonic at the lowest level, 2.5 percent 6 dB above it
    write_levels(tmp_path, coefficients=(0.035, 0.02), kink=0.05 * 0.02 * amplitude(LOW) * 3 * math.pi / 8)
    figures = iip2.window_figures(tmp_path)
    assert figures["hd2_slope_low_db"] == pytest.approx(12 + 20 * math.log10(1.025 / 1.05), abs=0.02)
    # The two-point line through HD2/V^2 against |V|^2 reads g2 7/6 of the kink high
    assert figures["iip2_dbm"] == pytest.approx(expected_dbm(0.035, 0.02 * (1 + 0.05 * 7 / 6)), abs=0.05)


def test_large_fourth_order_fails(tmp_path):
    # g4 lifts the top tone's second harmonic by a third, about 2.4 dB
    g4 = 0.32 * 0.02 / amplitude(HIGH) ** 2
    write_levels(tmp_path, coefficients=(0.035, 0.02, -1.0, g4))
    with pytest.raises(MeasureError):
        iip2.window_figures(tmp_path)


def test_g4_refusal_holds_for_two_tones(tmp_path):
    tone_trace(tmp_path / "low", -40, (0.035, 0.02, -1.0, 40.0))
    tone_trace(tmp_path / "high", -34, (0.035, 0.02, -1.0, 40.0))
    tones = [iip2.tone(iip2.read_wrdata(tmp_path / name)) for name in ("low", "high")]
    with pytest.raises(MeasureError, match="too large"):
        iip2.intercept_dbm(tones)


@pytest.mark.parametrize("figures", BOTH)
def test_levels_swapped_between_files_fail(tmp_path, figures):
    write_levels(tmp_path, levels=(MID, LOW, HIGH))
    with pytest.raises(MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("figures", BOTH)
def test_distorted_source_fails(tmp_path, figures):
    write_levels(tmp_path)
    tone_trace(tmp_path / "iip2_mid", MID, source_second=0.01)
    with pytest.raises(MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("figures", BOTH)
def test_missing_level_fails(tmp_path, figures):
    write_levels(tmp_path)
    (tmp_path / "iip2_high").unlink()
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_two_tones_are_not_a_window(tmp_path):
    write_levels(tmp_path)
    tones = iip2.read_tones(tmp_path)
    with pytest.raises(MeasureError):
        iip2.window(tones[:2])


@pytest.mark.parametrize("figures", BOTH)
def test_short_trace_fails(tmp_path, figures):
    write_levels(tmp_path)
    path = tmp_path / "iip2_high"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("figures", BOTH)
def test_garbled_line_fails(tmp_path, figures):
    write_levels(tmp_path)
    path = tmp_path / "iip2_low"
    lines = path.read_text().splitlines()
    lines[6000] = lines[6000].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_equal_tones_fail(tmp_path):
    tone_trace(tmp_path / "low", LOW)
    tone = iip2.tone(iip2.read_wrdata(tmp_path / "low"))
    with pytest.raises(MeasureError):
        iip2.fit([tone, tone])
    with pytest.raises(MeasureError):
        iip2.window([tone, tone, tone])


def test_reading_outside_the_window_is_printed(tmp_path):
    """The two-point fit of g2 plus an |v| term of second harmonic c A, worked out by hand.

    HD2/V^2 is g2/2 + c/A, so the line through the tones at A and r A in A^2 meets A = 0 at
    g2/2 + c/A (1 + 1/(r (1 + r))), with slope -c/(r A^3 (1 + r)), which is g4/2.
    """
    write_levels(tmp_path, coefficients=(0.035, 0.02), kink=STEP_KINK)
    figures = iip2.reading_figures(tmp_path)

    low, mid = amplitude(LOW), amplitude(MID)
    ratio = mid / low
    c = 0.02 * mid / 2
    g2 = 0.02 + 2 * c / low * (1 + 1 / (ratio * (1 + ratio)))
    g4 = -2 * c / (ratio * low**3 * (1 + ratio))
    assert figures["iip2_dbm"] == pytest.approx(expected_dbm(0.035, g2), abs=0.02)
    assert figures["g2_low_ma_v2"] == pytest.approx(1e3 * g2, rel=0.005)
    assert figures["g4_shift_db"] == pytest.approx(20 * math.log10(1 + g4 / g2 * mid**2), abs=0.02)

    def hd2(a):
        return 0.02 * a**2 / 2 + c * a

    high = amplitude(HIGH)
    assert figures["hd2_slope_low_db"] == pytest.approx(20 * math.log10(hd2(mid) / hd2(low)), abs=0.02)
    assert figures["hd2_slope_high_db"] == pytest.approx(20 * math.log10(hd2(high) / hd2(mid)), abs=0.02)
    assert figures["square_law"] == 0.0


def test_reading_inside_the_window_equals_the_window(tmp_path):
    write_levels(tmp_path)
    reading = iip2.reading_figures(tmp_path)
    assert reading["square_law"] == 1.0
    assert reading == pytest.approx(iip2.window_figures(tmp_path), rel=1e-12)


def test_reading_in_either_order(tmp_path):
    write_levels(tmp_path, kink=STEP_KINK)
    tones = iip2.read_tones(tmp_path)
    assert iip2.reading(tones[::-1]) == pytest.approx(iip2.reading(tones), rel=1e-9)
    assert iip2.reading([tones[1], tones[2], tones[0]]) == pytest.approx(iip2.reading(tones), rel=1e-9)


def test_reading_with_large_fourth_order_is_printed(tmp_path):
    g4 = 0.32 * 0.02 / amplitude(HIGH) ** 2
    write_levels(tmp_path, coefficients=(0.035, 0.02, -1.0, g4))
    figures = iip2.reading_figures(tmp_path)
    assert figures["square_law"] == 0.0
    assert figures["iip2_dbm"] == pytest.approx(expected_dbm(0.035, 0.02), abs=0.1)


def post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.iip2", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_line_choice(tmp_path):
    write_levels(tmp_path, kink=STEP_KINK)
    reading = post(tmp_path, "--reading")
    assert reading.returncode == 0, reading.stderr
    printed = dict(line.split(" = ") for line in reading.stdout.splitlines())
    assert float(printed["iip2_dbm"]) == pytest.approx(iip2.reading_figures(tmp_path)["iip2_dbm"], abs=1e-4)
    assert float(printed["square_law"]) == 0.0
    assert {"hd2_slope_low_db", "hd2_slope_high_db", "g4_shift_db"} <= set(printed)

    window = post(tmp_path, "--window")
    assert window.returncode != 0
    assert "square-law window" in window.stderr
    assert "iip2_dbm" not in window.stdout

    for arguments in [(), ("--diagnostic",), ("--reading", "--window")]:
        assert post(tmp_path, *arguments).returncode != 0


def test_command_line_fails_without_traces(tmp_path):
    for choice in ("--reading", "--window"):
        result = post(tmp_path, choice)
        assert result.returncode != 0
        assert "missing" in result.stderr


def test_benches_choose_as_their_rows_need():
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())["bench"]}
    assert benches["iip2"]["post"] == "python3 -m measure.iip2 --reading"
    assert benches["iip2_diag"]["post"] == "python3 -m measure.iip2 --window"
