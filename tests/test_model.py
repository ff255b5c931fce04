import cmath
import math

import numpy
import pytest

from conftest import write_trace
from measure import model, model_bench
from measure.rf import amplitude
from measure.spice import MeasureError, read_wrdata

G1, POLE = 0.040, 1.7e9
G2, G3 = 0.004, -0.9


def pole_gain(frequency, g1=G1, pole=POLE):
    return g1 / math.sqrt(1 + (frequency / pole) ** 2)


# ONE-POLE FIT
def test_one_pole_recovers_gain_and_pole():
    g1, pole = model.one_pole(pole_gain(600e6), pole_gain(960e6))
    assert g1 == pytest.approx(G1, rel=1e-9)
    assert pole == pytest.approx(POLE, rel=1e-9)
    assert pole_gain(729e6, g1, pole) == pytest.approx(pole_gain(729e6), rel=1e-9)


def test_one_pole_of_a_rising_gain_is_flat_at_the_mean():
    rising = model.one_pole(0.030, 0.0333)
    assert rising == (pytest.approx(math.sqrt(0.030 * 0.0333)), math.inf)
    g1, pole = model.one_pole(0.0333, 0.030)
    assert math.isfinite(pole) and g1 > 0.0333


def test_one_pole_refuses_a_fall_steeper_than_one_pole():
    with pytest.raises(MeasureError, match="faster than one pole"):
        model.one_pole(0.040, 0.020)


@pytest.mark.parametrize("gains", [(0.0, 0.03), (0.03, -0.01), (math.nan, 0.03)])
def test_one_pole_refuses_bad_gains(gains):
    with pytest.raises(MeasureError):
        model.one_pole(*gains)


# TRANSISTOR TRACES
def ac_point(path, frequency, gain):
    write_trace(path, "frequency", [frequency], {
        "v(src)": [complex(1, 0)],
        "i(vlp)": [complex(1e-3, 0) + gain * cmath.exp(-0.3j)],
        "i(vln)": [complex(1e-3, 0) - gain * cmath.exp(-0.3j)],
    })


def test_point_gain_known_answer(tmp_path):
    ac_point(tmp_path / "ac.txt", 600e6, 0.038)
    assert model.point_gain(read_wrdata(tmp_path / "ac.txt"), 600e6) == pytest.approx(0.038, rel=1e-9)


def test_point_gain_refuses_another_frequency(tmp_path):
    ac_point(tmp_path / "ac.txt", 729e6, 0.038)
    with pytest.raises(MeasureError, match="one point"):
        model.point_gain(read_wrdata(tmp_path / "ac.txt"), 600e6)


def test_noise_density_known_answer_and_missing_point(tmp_path):
    write_trace(tmp_path / "noise.txt", "frequency", [729e6], {"inoise_spectrum": [7.5e-10], "onoise_spectrum": [1e-11]})
    trace = read_wrdata(tmp_path / "noise.txt")
    assert model.noise_density(trace) == pytest.approx(7.5e-10)
    with pytest.raises(MeasureError, match="no single noise point"):
        model.noise_density(trace, 600e6)


def test_noise_density_must_be_positive(tmp_path):
    write_trace(tmp_path / "noise.txt", "frequency", [729e6], {"inoise_spectrum": [0.0], "onoise_spectrum": [0.0]})
    with pytest.raises(MeasureError, match="not positive"):
        model.noise_density(read_wrdata(tmp_path / "noise.txt"))


def polynomial_tone(level_dbm, g1=G1, g2=G2, g3=G3, phase=-0.4):
    """Phasors of a memoryless polynomial behind a delay, as measure.iip2 takes them."""
    v = amplitude(level_dbm) * cmath.exp(-0.5j * math.pi)
    rotation = cmath.exp(1j * phase)
    fundamental = (g1 * v + 0.75 * g3 * v * abs(v) ** 2) * rotation
    second = 0.5 * g2 * v**2 * rotation**2
    return v, fundamental, second


@pytest.mark.parametrize("g2, g3", [(G2, G3), (-G2, -G3), (-G2, 0.5)])
def test_polynomial_terms_known_answer_and_signs(g2, g3):
    tones = [polynomial_tone(level, g2=g2, g3=g3) for level in (-40, -52, -46)]
    fitted_g2, fitted_g3 = model.polynomial_terms(tones)
    assert fitted_g2 == pytest.approx(g2, rel=1e-6)
    assert fitted_g3 == pytest.approx(g3, rel=1e-4)


def test_polynomial_terms_refuse_a_kink():
    tones = [polynomial_tone(level) for level in (-52, -46, -40)]
    tones = [(v, first, second * abs(v) ** -1 * 1e-3) for v, first, second in tones]
    with pytest.raises(MeasureError, match="square-law"):
        model.polynomial_terms(tones)


# PARAMETER FILE
PARAMETERS = {"g1_s": G1, "pole_hz": POLE, "g2_a_per_v2": G2, "g3_a_per_v3": G3, "noise_v_per_rthz": 7.5e-10}


def test_parameter_text_begins_with_a_sentence_and_holds_every_value():
    text = model.parameter_text("tt", PARAMETERS)
    lines = text.splitlines()
    assert lines[0].startswith("# ") and lines[0].endswith(".") and "tt" in lines[0]
    values = dict(line.split(" = ") for line in lines[1:])
    assert {name: float(value) for name, value in values.items()} == pytest.approx(PARAMETERS, rel=1e-8)


def test_parameter_text_refuses_missing_or_infinite_values():
    with pytest.raises(MeasureError, match="missing: pole_hz"):
        model.parameter_text("tt", {k: v for k, v in PARAMETERS.items() if k != "pole_hz"})
    with pytest.raises(MeasureError, match="not finite"):
        model.parameter_text("tt", dict(PARAMETERS, pole_hz=math.inf))


# MODEL OUTPUT
def samples(count=model.WINDOW_SAMPLES):
    return numpy.arange(count) * model.STEP_S


def write_output(path, vs, current):
    lines = ["time vs id"] + [f"{t:.9e} {v:.12e} {i:.12e}" for t, v, i in zip(samples(len(vs)), vs, current)]
    path.write_text("\n".join(lines) + "\n")


def test_model_output_round_trip(tmp_path):
    time = samples()
    vs = 0.02 * numpy.sin(2 * numpy.pi * 729e6 * time)
    write_output(tmp_path / "out.txt", vs, G1 * vs)
    source, output = model.read_model_output(tmp_path / "out.txt")
    assert model.model_gm(source, output) == pytest.approx(G1, rel=1e-6)


@pytest.mark.parametrize("damage", ["header", "short", "garbled", "missing"])
def test_model_output_refuses_damage(tmp_path, damage):
    time = samples()
    vs = 0.02 * numpy.sin(2 * numpy.pi * 729e6 * time)
    path = tmp_path / "out.txt"
    write_output(path, vs, G1 * vs)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "time v id"
    elif damage == "short":
        lines = lines[:-10]
    elif damage == "garbled":
        lines[500] = "1.0e-9 0.01 x"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.read_model_output(path)


def test_tone_off_the_grid_is_refused():
    with pytest.raises(MeasureError, match="grid"):
        model.phasor(numpy.zeros(model.WINDOW_SAMPLES), 730e6)


def polynomial(v, g1=G1, g2=G2, g3=G3):
    return g1 * v + g2 * v**2 + g3 * v**3


def test_model_iip2_known_answer():
    time = samples()
    tones = []
    for level in model.IIP2_DBM:
        vs = amplitude(level) * numpy.sin(2 * numpy.pi * 729e6 * time)
        tones.append(model.model_tone(vs, polynomial(vs)))
    expected = 10 * math.log10((G1 / G2) ** 2 / 400 / 1e-3)
    assert model.model_iip2_dbm(tones) == pytest.approx(expected, abs=0.01)


def test_model_iip3_known_answer():
    time = samples()
    vs = (amplitude(model.TX_DBM) * numpy.sin(2 * numpy.pi * model.TX_HZ * time)
          + amplitude(model.BLOCKER_DBM) * numpy.sin(2 * numpy.pi * model.BLOCKER_HZ * time))
    expected = 10 * math.log10(4 / 3 * G1 / abs(G3) / 400 / 1e-3)
    assert model.model_iip3_dbm(vs, polynomial(vs), G1) == pytest.approx(expected, abs=0.01)


def filtered_noise(density, count, seed):
    """White input noise of the given density through the model's gain and pole, by the model's own filter."""
    generator = numpy.random.default_rng(seed)
    noise = density * math.sqrt(0.5 / model.STEP_S) * generator.standard_normal(count)
    k = 1 / (math.pi * POLE * model.STEP_S)
    output = numpy.empty(count)
    last_in = last_out = 0.0
    for n, value in enumerate(noise):
        last_out = (value + last_in) / (1 + k) + (k - 1) / (k + 1) * last_out
        last_in = value
        output[n] = G1 * last_out
    return output


def test_input_noise_density_of_filtered_white_noise():
    output = filtered_noise(7.5e-10, 8 * model.WINDOW_SAMPLES, 5)
    assert model.input_noise_density(output, G1, POLE) == pytest.approx(7.5e-10, rel=0.03)
    with pytest.raises(MeasureError, match="windows"):
        model.input_noise_density(output[: 3 * model.WINDOW_SAMPLES], G1, POLE)
    with pytest.raises(MeasureError, match="positive"):
        model.input_noise_density(output, G1, -POLE)


def test_model_nf_known_answer():
    source_density = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    output = filtered_noise(source_density, 8 * model.WINDOW_SAMPLES, 6)
    assert model.model_nf_db(output, G1, POLE) == pytest.approx(3.01, abs=0.1)


@pytest.mark.parametrize("model_gm, transistor_gm", [(0.0370, 0.0350), (0.0350, 0.0370)])
def test_gm_error_is_the_size_in_both_orders(model_gm, transistor_gm):
    assert model.gm_error_db(model_gm, transistor_gm) == pytest.approx(20 * math.log10(0.037 / 0.035))


def test_gm_error_refuses_no_gain():
    with pytest.raises(MeasureError):
        model.gm_error_db(0.0, 0.035)


# BENCH DRIVER
def test_compose_puts_signoff_netlists_in_place_of_the_deck_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/netlist/lna.spice\nXdut a b c d e f g lna\n.end\n")
    text = model_bench.compose(deck, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".subckt lna rfin outp outn lop lon vdd vss" in text
    assert "$ROOT" not in text and "lna_bias.spice" not in text


def test_compose_refuses_a_deck_without_the_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nXdut a b c d e f g lna\n.end\n")
    with pytest.raises(MeasureError, match="no single"):
        model_bench.compose(deck, "h", "n")


def test_ngspice_errors_are_found():
    log = "Circuit: x\nError: unknown subckt: foo\nWarning: step too small\nnoise analysis done\n"
    assert model_bench.ngspice_errors(log) == ["Error: unknown subckt: foo"]
    assert model_bench.ngspice_errors("Doing analysis at TEMP = 27\nNo. of Data Rows : 12\n") == []
