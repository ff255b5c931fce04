import math

import pytest

from conftest import write_trace
from measure import two_tone
from measure.rf import amplitude
from measure.spice import MeasureError

G1, G2, G3 = 0.035, 0.02, -1.0


def write_run(path, rx_sign, coefficients=(G1, G2, G3), stop=361e-9, step=10e-12, tx_dbm=-26):
    rx, tx, blocker = amplitude(-60), amplitude(tx_dbm), amplitude(-30)
    time = [n * step for n in range(round(stop / step) + 1)]
    source = [rx_sign * rx * math.sin(2 * math.pi * 729e6 * t) + tx * math.sin(2 * math.pi * 1428e6 * t)
              + blocker * math.sin(2 * math.pi * 699e6 * t) for t in time]
    output = [sum(g * v ** (k + 1) for k, g in enumerate(coefficients)) for v in source]
    write_trace(path, "time", time, {
        "v(src)": source,
        "i(vlp)": [2e-3 + i for i in output],
        "i(vln)": [2e-3 - i for i in output],
    })


def write_case(folder, second_sign=-1, **options):
    write_trace(folder / "two_tone_gm", "frequency", [729e6],
                {"v(src)": [1 + 0j], "i(vlp)": [G1 + 0j], "i(vln)": [-G1 + 0j]})
    write_run(folder / "two_tone_rx", 1, **options)
    write_run(folder / "two_tone_inverted", second_sign, **options)


def test_known_polynomial(tmp_path):
    write_case(tmp_path)
    figures = two_tone.figures(tmp_path)
    assert figures["iip2_dbm"] == pytest.approx(10 * math.log10((G1 / G2) ** 2 / 400 / 1e-3), abs=0.05)
    assert figures["gm_ms"] == pytest.approx(35.0)


def test_product_is_counted_once(tmp_path):
    write_case(tmp_path, coefficients=(G1, 2 * G2, G3))
    assert two_tone.figures(tmp_path)["iip2_dbm"] == pytest.approx(
        10 * math.log10((G1 / (2 * G2)) ** 2 / 400 / 1e-3), abs=0.05)


def test_second_run_not_inverted_fails(tmp_path):
    write_case(tmp_path, second_sign=1)
    with pytest.raises(MeasureError, match="inverted"):
        two_tone.figures(tmp_path)


def test_wrong_tx_level_fails(tmp_path):
    write_case(tmp_path, tx_dbm=-20)
    with pytest.raises(MeasureError):
        two_tone.figures(tmp_path)


def test_short_window_fails(tmp_path):
    write_case(tmp_path, stop=300e-9)
    with pytest.raises(MeasureError):
        two_tone.figures(tmp_path)


def test_missing_run_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "two_tone_inverted").unlink()
    with pytest.raises(MeasureError):
        two_tone.figures(tmp_path)
