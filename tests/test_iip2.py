import math
import re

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

    kink adds a term in |v|, whose second harmonic grows with the amplitude, not its square.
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


def test_deck_levels_agree_with_the_measurement():
    text = (ROOT / "benches" / "iip2.sp").read_text()
    deck = {f"iip2_{name}": float(value) for name, value in re.findall(r"\blevel_(\w+) = (-?[\d.]+)", text)}
    assert deck == iip2.LEVELS_DBM
    assert sorted(deck.values()) == [deck["iip2_low"], deck["iip2_mid"], deck["iip2_high"]]


def test_known_polynomial(tmp_path):
    write_levels(tmp_path)
    figures = iip2.figures(tmp_path)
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
    # About as large as the square-law term at the middle level, as the switch kink is
    write_levels(tmp_path, kink=0.02 * amplitude(MID) * 3 * math.pi / 8)
    with pytest.raises(MeasureError, match="square-law window"):
        iip2.figures(tmp_path)


def test_faint_kink_passes_with_its_slope_shown(tmp_path):
    # 5 percent of the square-law second harmonic at the lowest level, 2.5 percent 6 dB above it
    write_levels(tmp_path, coefficients=(0.035, 0.02), kink=0.05 * 0.02 * amplitude(LOW) * 3 * math.pi / 8)
    figures = iip2.figures(tmp_path)
    assert figures["hd2_slope_low_db"] == pytest.approx(12 + 20 * math.log10(1.025 / 1.05), abs=0.02)
    # The two-point line through HD2/V^2 against |V|^2 reads g2 7/6 of the kink high
    assert figures["iip2_dbm"] == pytest.approx(expected_dbm(0.035, 0.02 * (1 + 0.05 * 7 / 6)), abs=0.05)


def test_large_fourth_order_fails(tmp_path):
    # g4 lifts the top tone's second harmonic by a third, about 2.4 dB
    g4 = 0.32 * 0.02 / amplitude(HIGH) ** 2
    write_levels(tmp_path, coefficients=(0.035, 0.02, -1.0, g4))
    with pytest.raises(MeasureError):
        iip2.figures(tmp_path)


def test_g4_refusal_holds_for_two_tones(tmp_path):
    tone_trace(tmp_path / "low", -40, (0.035, 0.02, -1.0, 40.0))
    tone_trace(tmp_path / "high", -34, (0.035, 0.02, -1.0, 40.0))
    tones = [iip2.tone(iip2.read_wrdata(tmp_path / name)) for name in ("low", "high")]
    with pytest.raises(MeasureError, match="too large"):
        iip2.intercept_dbm(tones)


def test_levels_swapped_between_files_fail(tmp_path):
    write_levels(tmp_path, levels=(MID, LOW, HIGH))
    with pytest.raises(MeasureError):
        iip2.figures(tmp_path)


def test_distorted_source_fails(tmp_path):
    write_levels(tmp_path)
    tone_trace(tmp_path / "iip2_mid", MID, source_second=0.01)
    with pytest.raises(MeasureError):
        iip2.figures(tmp_path)


def test_missing_level_fails(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "iip2_high").unlink()
    with pytest.raises(MeasureError):
        iip2.figures(tmp_path)


def test_two_tones_are_not_a_window(tmp_path):
    write_levels(tmp_path)
    tones = iip2.read_tones(tmp_path)
    with pytest.raises(MeasureError):
        iip2.window(tones[:2])


def test_short_trace_fails(tmp_path):
    write_levels(tmp_path)
    path = tmp_path / "iip2_high"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        iip2.figures(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_levels(tmp_path)
    path = tmp_path / "iip2_low"
    lines = path.read_text().splitlines()
    lines[6000] = lines[6000].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        iip2.figures(tmp_path)


def test_equal_tones_fail(tmp_path):
    tone_trace(tmp_path / "low", LOW)
    tone = iip2.tone(iip2.read_wrdata(tmp_path / "low"))
    with pytest.raises(MeasureError):
        iip2.fit([tone, tone])
    with pytest.raises(MeasureError):
        iip2.window([tone, tone, tone])


def test_diagnostic_run_prints_refused_figures(tmp_path):
    write_levels(tmp_path, kink=0.02 * amplitude(MID) * 3 * math.pi / 8)
    figures = iip2.diagnostic_figures(tmp_path)
    assert figures["square_law"] == 0.0
    assert figures["hd2_slope_low_db"] < 11
    write_levels(tmp_path)
    figures = iip2.diagnostic_figures(tmp_path)
    assert figures["square_law"] == 1.0
    assert figures["iip2_dbm"] == pytest.approx(iip2.figures(tmp_path)["iip2_dbm"])
