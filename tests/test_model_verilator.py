import math
import shutil
import subprocess

import pytest

from conftest import ROOT
from measure import model
from measure.rf import amplitude

PARAMETERS = {"g1_s": 0.040, "pole_hz": 1.7e9, "g2_a_per_v2": 0.004, "g3_a_per_v3": -0.9, "noise_v_per_rthz": 7.5e-10}


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    assert shutil.which("verilator"), "verilator is not on PATH"
    build = tmp_path_factory.mktemp("verilator")
    result = subprocess.run(["make", "-s", "--no-print-directory", "model-testbench", f"MODEL_BUILD={build}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return build / "lna_model_tb"


def run(testbench, folder, text, *arguments):
    parameters = folder / "parameters.txt"
    parameters.write_text(text)
    out = folder / "out.txt"
    command = [str(testbench), f"+lna_model_parameters={parameters}", f"+out={out}"] + list(arguments)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    return result, out


def good_text(**changes):
    return model.parameter_text("tt", dict(PARAMETERS, **changes))


def test_tone_through_the_model_known_answer(testbench, tmp_path):
    result, out = run(testbench, tmp_path, good_text(), "+samples=32768", "+tone1_hz=729e6", "+tone1_dbm=-30")
    assert result.returncode == 0, result.stdout + result.stderr
    source, output = model.read_model_output(out)
    a = amplitude(-30)
    g1 = PARAMETERS["g1_s"] / math.sqrt(1 + (729e6 / PARAMETERS["pole_hz"]) ** 2)
    expected = abs(g1 + 0.75 * PARAMETERS["g3_a_per_v3"] * a**2)
    assert model.model_gm(source, output) == pytest.approx(expected, rel=1e-3)
    _, _, second = model.model_tone(source, output)
    assert abs(second) == pytest.approx(0.5 * PARAMETERS["g2_a_per_v2"] * a**2, rel=1e-3)


def test_noise_of_the_model_known_answer(testbench, tmp_path):
    result, out = run(testbench, tmp_path, good_text(g2_a_per_v2=0.0, g3_a_per_v3=0.0), f"+samples={8 * 32768}", "+noise=1")
    assert result.returncode == 0, result.stdout + result.stderr
    _, output = model.read_model_output(out)
    density = model.input_noise_density(output, PARAMETERS["g1_s"], PARAMETERS["pole_hz"])
    assert density == pytest.approx(PARAMETERS["noise_v_per_rthz"], rel=0.05)


def test_seed_sets_the_noise(testbench, tmp_path):
    outputs = []
    for seed in (1, 1, 2):
        result, out = run(testbench, tmp_path, good_text(), "+samples=32768", "+noise=1", f"+lna_model_seed={seed}")
        assert result.returncode == 0
        outputs.append(out.read_text())
    assert outputs[0] == outputs[1]
    assert outputs[0] != outputs[2]


WRONG_FILES = {
    "missing parameter": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pole_hz")),
    "garbled number": lambda text: text.replace("g1_s = ", "g1_s = 4.0.1"),
    "unknown name": lambda text: text.replace("g3_a_per_v3", "g4_a_per_v4"),
    "no equals sign": lambda text: text.replace("g2_a_per_v2 = ", "g2_a_per_v2 "),
    "negative pole": lambda text: text.replace("pole_hz = ", "pole_hz = -"),
    "repeated line": lambda text: text + "g1_s = 0.03\n",
    "empty": lambda text: "",
}


@pytest.mark.parametrize("damage", WRONG_FILES)
def test_wrong_parameter_file_stops_the_model(testbench, tmp_path, damage):
    result, out = run(testbench, tmp_path, WRONG_FILES[damage](good_text()), "+samples=32768")
    assert result.returncode != 0
    assert "lna_model:" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_model(testbench, tmp_path):
    command = [str(testbench), f"+lna_model_parameters={tmp_path / 'none.txt'}", f"+out={tmp_path / 'out.txt'}", "+samples=32768"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
