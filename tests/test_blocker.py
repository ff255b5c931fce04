import cmath
import math

import pytest

from conftest import write_trace
from measure import blocker
from measure.rf import amplitude, dbm
from measure.spice import MeasureError

G1, G2, G3 = 0.037, 0.004, -0.9
BLOCKER_DBM = -20.0


def polynomial_phasors(blocker_dbm=BLOCKER_DBM, g2=G2, g3=G3, rotation=cmath.exp(-0.7j)):
    """Source and output phasors of i = g1 v + g2 v^2 + g3 v^3 driven by the blocker and the tone."""
    a_b, a_t = amplitude(blocker_dbm), amplitude(blocker.TONE_DBM)
    source = (complex(a_b), complex(0, a_t))
    output = (
        (G1 * a_b + 0.75 * g3 * a_b**3 + 1.5 * g3 * a_b * a_t**2) * rotation,
        (G1 * a_t + 0.75 * g3 * a_t**3 + 1.5 * g3 * a_t * a_b**2) * 1j * rotation,
        0.75 * g3 * a_b**2 * a_t * rotation,
        g2 * a_b * a_t * rotation,
    )
    return source, output


def expected(blocker_dbm=BLOCKER_DBM, g2=G2, g3=G3):
    a_b, a_t = amplitude(blocker_dbm), amplitude(blocker.TONE_DBM)
    return {
        "compression_db": -20 * math.log10(abs(1 + 0.75 * g3 / G1 * a_b**2 + 1.5 * g3 / G1 * a_t**2)),
        "desense_db": -20 * math.log10(abs(1 + 1.5 * g3 / G1 * a_b**2 + 0.75 * g3 / G1 * a_t**2)),
        "iip3_dbm": dbm(math.sqrt(4 / 3 * G1 / abs(g3))),
        "iip2_dbm": dbm(G1 / abs(g2)),
    }


# FIGURES FROM PHASORS
@pytest.mark.parametrize("g2, g3", [(G2, G3), (-G2, -G3)])
def test_known_polynomial(g2, g3):
    figures = blocker.blocker_figures(*polynomial_phasors(g2=g2, g3=g3), (G1, G1))
    for name, value in expected(g2=g2, g3=g3).items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name
    assert figures["blocker_dbm"] == pytest.approx(BLOCKER_DBM)


def test_compressive_cubic_loses_gain_and_expansive_gains():
    compressive = blocker.blocker_figures(*polynomial_phasors(g3=G3), (G1, G1))
    expansive = blocker.blocker_figures(*polynomial_phasors(g3=-G3), (G1, G1))
    assert compressive["desense_db"] > 0.5 and compressive["compression_db"] > 0.2
    assert expansive["desense_db"] < -0.4 and expansive["compression_db"] < -0.2
    assert compressive["desense_db"] == pytest.approx(1.4, abs=0.1)


def test_desense_is_about_twice_the_compression_in_db_for_a_weak_cubic():
    figures = blocker.blocker_figures(*polynomial_phasors(blocker_dbm=-35), (G1, G1))
    assert figures["desense_db"] / figures["compression_db"] == pytest.approx(2.0, rel=0.02)


def test_products_are_referred_through_the_tone_gain():
    source, output = polynomial_phasors()
    halved = blocker.blocker_figures(source, output, (G1, 2 * G1))
    plain = blocker.blocker_figures(source, output, (G1, G1))
    assert halved["im3_dbm"] == pytest.approx(plain["im3_dbm"] - 6.0206, abs=1e-3)
    assert halved["iip3_dbm"] == pytest.approx(plain["iip3_dbm"] + 3.0103, abs=1e-3)
    assert halved["iip2_dbm"] == pytest.approx(plain["iip2_dbm"] + 6.0206, abs=1e-3)
    assert halved["compression_db"] == pytest.approx(plain["compression_db"])


@pytest.mark.parametrize("damage", ["tone_level", "no_blocker", "no_im3", "no_im2", "no_gain"])
def test_refuses_damaged_phasors(damage):
    source, output = polynomial_phasors()
    gains = (G1, G1)
    if damage == "tone_level":
        source = (source[0], 2 * source[1])
    elif damage == "no_blocker":
        source = (0j, source[1])
    elif damage == "no_im3":
        output = output[:2] + (0j, output[3])
    elif damage == "no_im2":
        output = output[:3] + (0j,)
    else:
        gains = (0.0, G1)
    with pytest.raises(MeasureError):
        blocker.blocker_figures(source, output, gains)


def test_products_and_floor_bins_stay_apart():
    assert blocker.bin_of(blocker.IM3_HZ) == 223 and blocker.bin_of(blocker.IM2_HZ) == 476
    products = {blocker.bin_of(f) for f in (blocker.BLOCKER_HZ, blocker.TONE_HZ, blocker.IM3_HZ, blocker.IM2_HZ)}
    low = {233 * m + 243 * n for m in range(-6, 7) for n in range(-6, 7) if abs(m) + abs(n) <= 6}
    for frequency in (blocker.IM3_HZ, blocker.IM2_HZ):
        assert not set(blocker.floor_bins(frequency)) & (products | low)
    with pytest.raises(MeasureError, match="grid"):
        blocker.bin_of(700e6)


def test_floor_is_the_largest_bin():
    assert blocker.floor_dbm([0j, 1e-6 + 0j, 2e-6j], 0.04) == pytest.approx(dbm(2e-6 / 0.04))
    assert blocker.floor_dbm([2e-6j, 1e-6 + 0j, 0j], 0.04) == pytest.approx(dbm(2e-6 / 0.04))


def test_expected_level_from_the_environment():
    assert blocker.expected_level({"SIGNOFF_BLOCKER_DBM": "-25.0"}) == -25.0
    assert blocker.expected_level({}) is None
    with pytest.raises(MeasureError):
        blocker.expected_level({"SIGNOFF_BLOCKER_DBM": "-25 dBm"})


# RUN FOLDER
STEP = 1 / (blocker.BASE_HZ * blocker.POINTS_PER_PERIOD)


def write_run(folder, blocker_dbm=BLOCKER_DBM, stop=1.34e-6, spur=0.0):
    a_b, a_t = amplitude(blocker_dbm), amplitude(blocker.TONE_DBM)
    for frequency in (blocker.BLOCKER_HZ, blocker.TONE_HZ):
        write_trace(folder / f"blocker_gm_{frequency / 1e6:.0f}", "frequency", [frequency],
                    {"v(src)": [1 + 0j], "i(vlp)": [G1 * cmath.exp(-0.4j)], "i(vln)": [-G1 * cmath.exp(-0.4j)]})
    time = [n * STEP for n in range(round(stop / STEP) + 1)]
    source = [a_b * math.sin(2 * math.pi * blocker.BLOCKER_HZ * t) + a_t * math.sin(2 * math.pi * blocker.TONE_HZ * t)
              for t in time]
    output = [G1 * v + G2 * v**2 + G3 * v**3 + spur * math.cos(2 * math.pi * (blocker.IM3_HZ + 6e6) * t)
              for v, t in zip(source, time)]
    write_trace(folder / "blocker_tran", "time", time, {
        "v(src)": source,
        "i(vlp)": [1.5e-3 + i for i in output],
        "i(vln)": [1.5e-3 - i for i in output],
    })


def test_run_folder_known_polynomial(tmp_path):
    write_run(tmp_path, spur=2e-8)
    figures = blocker.figures(tmp_path, BLOCKER_DBM)
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    assert figures["im3_floor_dbm"] == pytest.approx(dbm(2e-8 / G1), abs=0.05)
    assert figures["im2_floor_dbm"] < figures["im2_dbm"] - 60


def test_run_folder_refuses_another_blocker_level(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasureError, match="blocker at"):
        blocker.figures(tmp_path, BLOCKER_DBM + 1)


@pytest.mark.parametrize("damage", ["short", "missing_gain", "garbled"])
def test_run_folder_refuses_damage(tmp_path, damage):
    write_run(tmp_path, stop=1.3e-6 if damage == "short" else 1.34e-6)
    if damage == "missing_gain":
        (tmp_path / "blocker_gm_729").unlink()
    elif damage == "garbled":
        lines = (tmp_path / "blocker_tran").read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        (tmp_path / "blocker_tran").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        blocker.figures(tmp_path, BLOCKER_DBM)
