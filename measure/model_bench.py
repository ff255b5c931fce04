import os
import re
import subprocess
import sys
from pathlib import Path

from measure import model
from measure.iip2 import read_tones, tone
from measure.spice import MeasureError, read_wrdata, report

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "lna.spice"
DECKS = {
    "model_ac": ROOT / "benches" / "model_ac.sp",
    "model_noise": ROOT / "benches" / "model_noise.sp",
    "model_tone": ROOT / "benches" / "model_tone.sp",
    "iip2_diag": ROOT / "benches" / "iip2_diag.sp",
}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)

# A gain flat across the band has no pole; the model takes one far above any tone it is given
FLAT_POLE_HZ = 1e15
NOISE_SAMPLES = 32 * model.WINDOW_SAMPLES


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


# TRANSISTORS
def top_level():
    """The lna subcircuit alone, since signoff's netlist already holds the blocks it includes."""
    lines = NETLIST.read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt lna ")]
    if len(starts) != 1:
        raise MeasureError(f"{NETLIST}: no single .subckt lna")
    end = next((n for n in range(starts[0], len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"{NETLIST}: .subckt lna has no .ends")
    return "\n".join(lines[starts[0]:end + 1])


def compose(deck, header, netlist):
    """A bench deck with the corner's models and signoff's netlists in place of its own include."""
    text = deck.read_text()
    include = ".include $ROOT/netlist/lna.spice"
    if text.count(include) != 1:
        raise MeasureError(f"{deck}: no single '{include}'")
    own = f".include {header}\n.include {netlist}\n{top_level()}"
    return text.replace(include, own)


def ngspice_errors(log):
    return [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]


def simulate(name, directory, header, netlist):
    deck = directory / f"{name}.sp"
    deck.write_text(compose(DECKS[name], header, netlist))
    log = directory / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=directory,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = ngspice_errors(text)
    if result.returncode != 0 or errors or not text:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise MeasureError(f"ngspice {deck.name}: {reason}; see {log}")


def fit_transistors(directory, header, netlist):
    for name in DECKS:
        simulate(name, directory, header, netlist)

    gm_low, gm_high = (model.point_gain(read_wrdata(directory / f"model_ac_{frequency / 1e6:.0f}.txt"), frequency)
                       for frequency in model.FIT_HZ)
    g1, pole = model.one_pole(gm_low, gm_high)
    density = model.noise_density(read_wrdata(directory / "model_noise.txt"))
    g2, g3 = model.polynomial_terms(read_tones(directory))
    source, fundamental, _ = tone(read_wrdata(directory / "model_tone"))
    if abs(source) == 0:
        raise MeasureError("the transistor bench's source holds no tone")

    parameters = {
        "g1_s": g1,
        "pole_hz": min(pole, FLAT_POLE_HZ),
        "g2_a_per_v2": g2,
        "g3_a_per_v3": g3,
        "noise_v_per_rthz": density,
    }
    figures = {
        "gm_600_ms": 1e3 * gm_low,
        "gm_960_ms": 1e3 * gm_high,
        "transistor_gm_ms": 1e3 * abs(fundamental) / abs(source),
    }
    return parameters, figures


# MODEL
def build_model(directory):
    build = directory / "verilator"
    result = subprocess.run(["make", "-s", "--no-print-directory", "model-testbench", f"MODEL_BUILD={build}"],
                            cwd=ROOT, capture_output=True, text=True)
    (directory / "verilator.log").write_text(result.stdout + result.stderr)
    binary = build / "lna_model_tb"
    if result.returncode != 0 or not binary.is_file():
        raise MeasureError(f"the Verilator build of the model failed; see {directory / 'verilator.log'}")
    return binary


def run_model(binary, directory, parameters, name, seed, *arguments):
    out = directory / f"{name}.txt"
    command = [str(binary), f"+lna_model_parameters={parameters}", f"+lna_model_seed={seed}", f"+out={out}"]
    result = subprocess.run(command + list(arguments), cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model run {name} failed; see {directory / (name + '.log')}")
    return model.read_model_output(out)


def tone_arguments(index, frequency, level):
    return [f"+tone{index}_hz={frequency:.9g}", f"+tone{index}_dbm={level:.6g}"]


def model_figures(binary, directory, parameters, fitted, seed):
    window = f"+samples={model.WINDOW_SAMPLES}"
    source, output = run_model(binary, directory, parameters, "model_run_tone", seed, window,
                               *tone_arguments(1, model.TONE_HZ, model.TONE_DBM))
    gm = model.model_gm(source, output)

    tones = []
    for index, level in enumerate(model.IIP2_DBM):
        source, output = run_model(binary, directory, parameters, f"model_run_iip2_{index}", seed, window,
                                   *tone_arguments(1, model.TONE_HZ, level))
        tones.append(model.model_tone(source, output))

    source, output = run_model(binary, directory, parameters, "model_run_iip3", seed, window,
                               *tone_arguments(1, model.TX_HZ, model.TX_DBM),
                               *tone_arguments(2, model.BLOCKER_HZ, model.BLOCKER_DBM))
    iip3 = model.model_iip3_dbm(source, output, gm)

    _, noise = run_model(binary, directory, parameters, "model_run_noise", seed,
                         f"+samples={NOISE_SAMPLES}", "+noise=1")
    return {
        "gm_ms": 1e3 * gm,
        "nf_db": model.model_nf_db(noise, fitted["g1_s"], fitted["pole_hz"]),
        "iip2_dbm": model.model_iip2_dbm(tones),
        "iip3_dbm": iip3,
    }


def figures():
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    (directory / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    fitted, transistor = fit_transistors(directory, header, netlist)
    parameters = directory / "lna_model.txt"
    parameters.write_text(model.parameter_text(corner, fitted))

    binary = build_model(directory)
    result = model_figures(binary, directory, parameters, fitted, seed)
    result["gm_error_db"] = model.gm_error_db(result["gm_ms"], transistor["transistor_gm_ms"])
    result.update(transistor)
    result["g1_ms"] = 1e3 * fitted["g1_s"]
    result["pole_ghz"] = 1e-9 * fitted["pole_hz"]
    result["g2_ma_v2"] = 1e3 * fitted["g2_a_per_v2"]
    result["g3_ma_v3"] = 1e3 * fitted["g3_a_per_v3"]
    result["noise_nv_rthz"] = 1e9 * fitted["noise_v_per_rthz"]
    return result


def main():
    try:
        report(figures())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
