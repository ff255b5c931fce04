import math
import sys

import numpy
import pytest

from conftest import ROOT
from measure import blocker, model
from measure.rf import amplitude, dbm
from measure.spice import MeasureError

sys.path.insert(0, str(ROOT / "diagnostics"))
import model_records  # noqa: E402

G1, G2, G3 = 0.040, -0.002, -0.9


def test_figures_are_read_from_name_value_lines():
    text = "gm_ms = 36.8507\niip3_dbm = -8.85308\nnot a figure\nnf_db=2.45\n"
    assert model_records.read_figures(text) == {"gm_ms": 36.8507, "iip3_dbm": -8.85308}


# WORST CORNER
@pytest.mark.parametrize("order", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_worst_corner_is_the_lowest_iip3_in_either_order(order):
    values = {"tt": {"iip3_dbm": -8.85}, "ss_cold": {"iip3_dbm": -11.05}}
    assert model_records.worst_corner({corner: values[corner] for corner in order}) == "ss_cold"


def test_worst_corner_by_another_figure():
    figures = {"tt": {"iip3_dbm": -8.9, "iip2_dbm": 28.7}, "ff_hot_high_passives": {"iip3_dbm": -7.7, "iip2_dbm": 12.0}}
    assert model_records.worst_corner(figures, "iip2_dbm") == "ff_hot_high_passives"
    assert model_records.worst_corner(figures) == "tt"


@pytest.mark.parametrize("figures", [{}, {"tt": {"iip3_dbm": -8.9}, "ss_cold": {"gm_ms": 35.3}}])
def test_worst_corner_refuses_missing_figures(figures):
    with pytest.raises(MeasureError):
        model_records.worst_corner(figures)


# MODEL SWEEP
def model_run(blocker_dbm, tone_dbm=blocker.TONE_DBM):
    time = numpy.arange(model.WINDOW_SAMPLES) * model.STEP_S
    source = (amplitude(blocker_dbm) * numpy.sin(2 * numpy.pi * blocker.BLOCKER_HZ * time)
              + amplitude(tone_dbm) * numpy.sin(2 * numpy.pi * blocker.TONE_HZ * time))
    return source, G1 * source + G2 * source**2 + G3 * source**3


def test_model_sweep_figures_known_polynomial():
    gains = model_records.small_signal_gain(*model_run(blocker.TONE_DBM))
    assert gains == (pytest.approx(G1, rel=1e-4), pytest.approx(G1, rel=1e-4))
    figures = blocker.blocker_figures(*model_records.model_phasors(*model_run(-20)), gains)
    a_b = amplitude(-20)
    assert figures["desense_db"] == pytest.approx(-20 * math.log10(1 + 1.5 * G3 / G1 * a_b**2), abs=1e-3)
    assert figures["compression_db"] == pytest.approx(-20 * math.log10(1 + 0.75 * G3 / G1 * a_b**2), abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(dbm(math.sqrt(4 / 3 * G1 / abs(G3))), abs=1e-3)
    assert figures["iip2_dbm"] == pytest.approx(dbm(G1 / abs(G2)), abs=1e-3)


def test_reference_without_tones_is_refused():
    silent = numpy.zeros(model.WINDOW_SAMPLES)
    with pytest.raises(MeasureError):
        model_records.small_signal_gain(silent, silent)


# TRANSISTOR RUNS
def test_run_level_from_the_folder_name():
    assert model_records.run_level(ROOT / "tt_blocker_dbm_-25.0") == -25.0
    assert model_records.run_level(ROOT / "ff_hot_high_passives_blocker_dbm_-40") == -40.0
    with pytest.raises(MeasureError):
        model_records.run_level(ROOT / "tt_vdd_1.62")


def test_runs_are_collected_with_their_failures(tmp_path):
    (tmp_path / "tt_blocker_dbm_-40.0").mkdir()
    (tmp_path / "tt_blocker_dbm_-40.0" / "post.log").write_text("desense_db = 0.014\niip3_dbm = -8.97\n")
    (tmp_path / "tt_blocker_dbm_-15.0").mkdir()
    (tmp_path / "tt_blocker_dbm_-15.0" / "post.log").write_text("error: tone at -58.00 dBm, -60.0 dBm expected\n")
    (tmp_path / "ss_cold_blocker_dbm_-40.0").mkdir()
    results = model_records.collect_runs(tmp_path, ["tt", "ss_cold"], [-40.0, -15.0])
    assert results["tt", -40.0] == ({"desense_db": 0.014, "iip3_dbm": -8.97}, "")
    assert results["tt", -15.0][1].startswith("error: tone at")
    assert results["ss_cold", -40.0] == ({}, "no figures")
    assert results["ss_cold", -15.0] == ({}, "no run folder")


def test_table_puts_model_and_transistors_side_by_side():
    modelled = {-40.0: {"compression_db": 0.01, "desense_db": 0.02, "iip3_dbm": -8.85, "iip2_dbm": 28.7},
                -39.0: {"compression_db": 0.01, "desense_db": 0.03, "iip3_dbm": -8.85, "iip2_dbm": 28.7}}
    measured = {("tt", -40.0): ({"compression_db": 0.007, "desense_db": 0.014, "iip3_dbm": -8.97, "iip2_dbm": 28.8,
                                 "im3_dbm": -122.1, "im3_floor_dbm": -165.3, "im2_dbm": -128.8,
                                 "im2_floor_dbm": -187.0, "run_s": 92.0}, "")}
    lines = model_records.comparison_table(modelled, measured, "tt")
    assert lines[2] == ("| -40 | 0.01 | 0.01 | 0.02 | 0.01 | -8.85 | -8.97 | 28.70 | 28.80 "
                        "| -122.10 | -165.30 | -128.80 | -187.00 | 92.00 |")
    assert lines[3] == "| -39 | 0.01 |  | 0.03 |  | -8.85 |  | 28.70 |  |  |  |  |  |  |"


def test_levels_from_a_range():
    assert model_records.levels_from("-40:-15:1") == [float(level) for level in range(-40, -14)]
    assert model_records.level_list("-40,-30,-15") == [-40.0, -30.0, -15.0]
    with pytest.raises(Exception):
        model_records.levels_from("-40:-15:2")
    with pytest.raises(Exception):
        model_records.level_list("-40,x")


def test_products_near_their_floor_are_marked():
    measured = {("tt", -20.0): ({"iip3_dbm": -6.92, "iip2_dbm": 29.0, "im3_dbm": -86.2, "im3_floor_dbm": -102.9,
                                 "im2_dbm": -109.0, "im2_floor_dbm": -111.3}, "")}
    [row] = model_records.comparison_table({}, measured, "tt")[2:]
    assert "| -6.92 |" in row and "| 29.00 (floor) |" in row
    assert not model_records.near_floor({"iip2_dbm": 29.0, "im2_dbm": -109.0}, "iip2_dbm")
    assert not model_records.near_floor(measured["tt", -20.0][0], "desense_db")
