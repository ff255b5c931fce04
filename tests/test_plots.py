import math
import subprocess
import sys

import pytest

from conftest import ROOT, write_trace
from measure.rf import BOLTZMANN, T0, amplitude
from measure.spice import MeasureError, Trace
from test_iip2 import write_levels

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CONFIGURATION = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "s11"
max = -8

[[spec]]
name = "gm"
min = 30

[[spec]]
name = "nf"
max = 4.0

[[spec]]
name = "iip2_diag"
min = 10
"""


def impedance(gamma):
    return 50 * (1 + gamma) / (1 - gamma)


def sweep(low, high, count):
    return [low + n * (high - low) / (count - 1) for n in range(count)]


# CURVES
def test_s11_curve_known():
    trace = Trace("frequency", [600e6, 960e6], {"v(rfin)": [impedance(0.1), impedance(0.5j)], "i(vprb)": [1.0, 1.0]})
    assert plots.s11_curve(trace) == pytest.approx([-20, 20 * math.log10(0.5)])


def test_s11_curve_without_input_current_fails():
    trace = Trace("frequency", [600e6, 960e6], {"v(rfin)": [60, 60], "i(vprb)": [1.0, 0.0]})
    with pytest.raises(MeasureError):
        plots.s11_curve(trace)


def test_gm_curve_known():
    trace = Trace("frequency", [600e6, 960e6], {"v(src)": [1, 2], "i(vlp)": [0.02, 0.03j], "i(vln)": [-0.02, -0.03j]})
    assert plots.gm_curve(trace) == pytest.approx([20, 15])


def test_nf_curve_known():
    density = math.sqrt(4 * BOLTZMANN * T0 * 50)
    trace = Trace("frequency", [600e6, 960e6], {"inoise_spectrum": [density, 3 * density]})
    assert plots.nf_curve(trace) == pytest.approx([10 * math.log10(2), 10 * math.log10(10)])
    with pytest.raises(MeasureError):
        plots.nf_curve(Trace("frequency", [600e6, 960e6], {"inoise_spectrum": [density, 0.0]}))


def test_square_law_known():
    # 2 mA/V^2 at 1 V peak gives 1 mA of second harmonic
    level = 10 * math.log10(2.5)
    assert amplitude(level) == pytest.approx(1)
    assert plots.square_law(2, [level, level + 6]) == pytest.approx([60, 72])


# RUN FOLDERS
def write_bench(run, bench, corner):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name in plots.FILES[bench]:
        (folder / name).write_text("")
    return folder


def write_layout(run, corners, benches=plots.FILES):
    for bench in benches:
        for corner in corners:
            if bench not in plots.TYPICAL_ONLY or corner == "tt":
                write_bench(run, bench, corner)


def test_whole_run_is_found(tmp_path):
    write_layout(tmp_path / "run", ["tt", "ss_cold"])
    write_bench(tmp_path / "run", "ac", "tt_sample_1")
    folders = plots.bench_folders([tmp_path / "run"], ["tt", "ss_cold"])
    assert folders["noise", "ss_cold"] == tmp_path / "run" / "spec" / "noise" / "ss_cold"
    assert ("iip2", "ss_cold") not in folders and len(folders) == 7


def test_sims_of_one_bench_each_are_found(tmp_path):
    runs = []
    for bench in plots.FILES:
        runs.append(tmp_path / f"lna.sim.{bench}")
        write_layout(runs[-1], ["tt", "ss_cold"], [bench])
    assert len(plots.bench_folders(runs, ["tt", "ss_cold"])) == 7


def test_missing_corner_fails(tmp_path):
    write_layout(tmp_path / "run", ["tt"])
    write_bench(tmp_path / "run", "ac", "ss_cold_sample_1")
    with pytest.raises(plots.RunError, match="ac at ss_cold"):
        plots.bench_folders([tmp_path / "run"], ["tt", "ss_cold"])


def test_corner_in_two_runs_fails(tmp_path):
    write_layout(tmp_path / "run", ["tt"])
    write_bench(tmp_path / "lna.sim.ac", "ac", "tt")
    with pytest.raises(plots.RunError, match="both"):
        plots.bench_folders([tmp_path / "run", tmp_path / "lna.sim.ac"], ["tt"])


def test_missing_file_fails(tmp_path):
    write_layout(tmp_path / "run", ["tt"])
    (tmp_path / "run" / "spec" / "ac" / "tt" / "ac_wide.txt").unlink()
    with pytest.raises(plots.RunError, match="ac_wide.txt"):
        plots.bench_folders([tmp_path / "run"], ["tt"])


def test_folder_that_is_no_run_fails(tmp_path):
    with pytest.raises(plots.RunError):
        plots.bench_folders([tmp_path], ["tt"])


def test_configuration_of_the_lna():
    corners, rows = plots.configuration(ROOT / "signoff" / "lna.toml")
    assert corners == ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold", "ff_hot_high_passives"]
    assert plots.limits(rows) == {"s11": -8, "gm": 30, "nf": 4.0, "iip2_diag": 10}


# SYNTHETIC RUN
def write_run(run, configuration):
    """One corner with a flat 20 ohm input, 40 mS, NF 3 dB and the known polynomial of the IIP2 tests."""
    gamma = (20 - 50) / (20 + 50)
    ac_folder = run / "spec" / "ac" / "tt"
    ac_folder.mkdir(parents=True)
    for name, frequency in [("ac_gm.txt", [729e6]), ("ac_s11.txt", sweep(600e6, 960e6, 73)),
                            ("ac_gm_band.txt", sweep(600e6, 960e6, 73)), ("ac_wide.txt", sweep(100e6, 3e9, 30))]:
        count = len(frequency)
        write_trace(ac_folder / name, "frequency", frequency, {
            "v(src)": [1 + 0j] * count,
            "v(rfin)": [impedance(gamma) + 0j] * count,
            "i(vprb)": [1 + 0j] * count,
            "i(vlp)": [0.04 + 0j] * count,
            "i(vln)": [-0.04 + 0j] * count,
        })
    noise_folder = run / "spec" / "noise" / "tt"
    noise_folder.mkdir(parents=True)
    density = math.sqrt(4 * BOLTZMANN * T0 * 50)
    write_trace(noise_folder / "noise.txt", "frequency", sweep(600e6, 960e6, 37),
                {"inoise_spectrum": [density] * 37, "onoise_spectrum": [1e-9] * 37})
    for bench in ("iip2_diag", "iip2"):
        folder = run / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        write_levels(folder)
    configuration.write_text(CONFIGURATION)


def test_synthetic_run_reads_known_figures(tmp_path):
    write_run(tmp_path / "run", tmp_path / "lna.toml")
    curves, product, limit = plots.read_run([tmp_path / "run"], tmp_path / "lna.toml")
    tt = curves["tt"]
    assert tt["figures"]["s11_max_db"] == pytest.approx(20 * math.log10(30 / 70))
    assert tt["band_s11_db"] == pytest.approx([20 * math.log10(30 / 70)] * 73)
    assert tt["figures"]["gm_ms"] == pytest.approx(40)
    assert tt["wide_gm_ms"] == pytest.approx([40] * 30)
    assert tt["nf_db"] == pytest.approx([10 * math.log10(2)] * 37)

    levels, hd2 = tt["hd2"]
    assert levels == pytest.approx([-52, -46, -40], abs=0.01)
    assert hd2[0] == pytest.approx(plots.square_law(20, [-52])[0], abs=0.05)
    assert product["figures"]["square_law"] == 1
    assert limit == {"s11": -8, "gm": 30, "nf": 4.0, "iip2_diag": 10}


def run_script(runs, configuration, out):
    command = [sys.executable, str(ROOT / "doc" / "plots.py"), *map(str, runs),
               "--configuration", str(configuration), "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def test_script_refuses_a_missing_run(tmp_path):
    (tmp_path / "lna.toml").write_text(CONFIGURATION)
    result = run_script([tmp_path / "nothing"], tmp_path / "lna.toml", tmp_path)
    assert result.returncode == 1 and "error:" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_script_refuses_a_garbled_file(tmp_path):
    write_run(tmp_path / "run", tmp_path / "lna.toml")
    (tmp_path / "run" / "spec" / "noise" / "tt" / "noise.txt").write_text(" frequency inoise_spectrum\n 6e8 nan\n")
    result = run_script([tmp_path / "run"], tmp_path / "lna.toml", tmp_path)
    assert result.returncode == 1 and "noise.txt" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_script_writes_small_plots(tmp_path):
    write_run(tmp_path / "run", tmp_path / "lna.toml")
    result = run_script([tmp_path / "run"], tmp_path / "lna.toml", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("s11", "gm", "nf", "iip2"):
        data = (tmp_path / f"datasheet_{name}.png").read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert int.from_bytes(data[16:20], "big") == plots.WIDTH_PX
        assert len(data) < 100_000
