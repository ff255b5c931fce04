import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import blocker, model  # noqa: E402
from measure.spice import MeasureError  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIGNOFF_CONFIG = "signoff/lna.toml"
DIAGNOSTICS_CONFIG = "diagnostics/lna_diag.toml"
BENCH = "model_blocker"
SHOWN = ["compression_db", "desense_db", "iip3_dbm", "iip2_dbm"]
TRANSISTOR_SHOWN = ["im3_dbm", "im3_floor_dbm", "im2_dbm", "im2_floor_dbm", "run_s"]

# A product less than this far above the bins beside it is marked, since the window's own drift sets it
FLOOR_MARGIN_DB = 10.0
PRODUCTS = {"iip3_dbm": ("im3_dbm", "im3_floor_dbm"), "iip2_dbm": ("im2_dbm", "im2_floor_dbm")}
MODEL_BENCH_SHOWN = ["gm_ms", "iip3_dbm", "iip2_dbm", "nf_db", "g1_ms", "g2_ma_v2", "g3_ma_v3", "gm_error_db"]


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def worst_corner(figures, name="iip3_dbm"):
    """Corner with the lowest value of one figure; every corner must hold it."""
    if not figures:
        raise MeasureError("no corners")
    missing = [corner for corner, values in figures.items() if name not in values]
    if missing:
        raise MeasureError(f"{name} missing at {', '.join(missing)}")
    return min(figures, key=lambda corner: figures[corner][name])


def signoff_sim(config, bench, corners, out, *arguments):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0", "--out", str(out)]
    result = subprocess.run(command + list(arguments), cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr


# MODEL BENCH
def model_bench(corners, out, jobs):
    output = signoff_sim(SIGNOFF_CONFIG, "model", corners, out, "-j", str(jobs))
    figures = {}
    for corner in corners:
        log = out / "spec" / "model" / corner / "command.log"
        figures[corner] = read_figures(log.read_text()) if log.is_file() else {}
        if not figures[corner]:
            raise MeasureError(f"the model bench gave no figures at {corner}:\n{output}")
    return figures


# MODEL SWEEP
def build_testbench(folder):
    result = subprocess.run(["make", "-s", "--no-print-directory", "model-testbench", f"MODEL_BUILD={folder}"],
                            cwd=ROOT, capture_output=True, text=True)
    binary = folder / "lna_model_tb"
    if result.returncode != 0 or not binary.is_file():
        raise MeasureError(f"the Verilator build of the model failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(binary, parameters, out, blocker_dbm, tone_dbm=blocker.TONE_DBM):
    command = [str(binary), f"+lna_model_parameters={parameters}", f"+out={out}",
               f"+samples={model.WINDOW_SAMPLES}",
               f"+tone1_hz={blocker.BLOCKER_HZ:.9g}", f"+tone1_dbm={blocker_dbm:.6g}",
               f"+tone2_hz={blocker.TONE_HZ:.9g}", f"+tone2_dbm={tone_dbm:.6g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"the model run at {blocker_dbm} dBm failed:\n{result.stdout}{result.stderr}")
    return model.read_model_output(out)


def model_phasors(source, output):
    """Source phasors at the blocker and tone, and output phasors at those and both products."""
    return ((model.phasor(source, blocker.BLOCKER_HZ), model.phasor(source, blocker.TONE_HZ)),
            tuple(model.phasor(output, frequency)
                  for frequency in (blocker.BLOCKER_HZ, blocker.TONE_HZ, blocker.IM3_HZ, blocker.IM2_HZ)))


def small_signal_gain(source, output):
    """Gain at the blocker and at the tone from a run in which both are small."""
    (source_blocker, source_tone), (output_blocker, output_tone, _, _) = model_phasors(source, output)
    if source_blocker == 0 or source_tone == 0:
        raise MeasureError("the reference run holds no tones")
    return abs(output_blocker) / abs(source_blocker), abs(output_tone) / abs(source_tone)


def model_sweep(binary, parameters, folder, levels):
    folder.mkdir(parents=True, exist_ok=True)
    gains = small_signal_gain(*run_model(binary, parameters, folder / "reference.txt", blocker.TONE_DBM))
    results = {}
    for level in levels:
        out = folder / f"blocker_{level:g}.txt"
        source, output = run_model(binary, parameters, out, level)
        results[level] = blocker.blocker_figures(*model_phasors(source, output), gains)
        out.unlink()
    return results


# TRANSISTORS
def run_level(folder):
    """Blocker level of a run folder that signoff sim names CORNER_blocker_dbm_LEVEL."""
    match = re.fullmatch(r".+_blocker_dbm_(-?\d+(?:\.\d*)?)", folder.name)
    if not match:
        raise MeasureError(f"{folder.name}: not a blocker run folder")
    return float(match.group(1))


def collect_runs(folder, corners, levels):
    """Figures of each transistor run by corner and level, or the reason it gave none."""
    results = {}
    for corner in corners:
        for run in sorted(folder.glob(f"{corner}_blocker_dbm_*")):
            text = (run / "post.log").read_text() if (run / "post.log").is_file() else ""
            figures = read_figures(text)
            error = next((line for line in text.splitlines() if line.startswith("error:")), "")
            if figures and (run / "run.sp").is_file() and (run / "blocker_tran").is_file():
                figures["run_s"] = (run / "blocker_tran").stat().st_mtime - (run / "run.sp").stat().st_mtime
            results[corner, run_level(run)] = figures, error or ("" if figures else "no figures")
        for level in levels:
            results.setdefault((corner, level), ({}, "no run folder"))
    return results


def transistor_runs(corners, levels, out, jobs):
    at = "blocker_dbm=" + ",".join(f"{level:g}" for level in levels)
    started = time.monotonic()
    output = signoff_sim(DIAGNOSTICS_CONFIG, BENCH, corners, out, "--at", at, "-j", str(jobs))
    elapsed = time.monotonic() - started
    return collect_runs(out / "spec" / BENCH, corners, levels), output, elapsed


# RECORD
def cell(value):
    return f"{value:.2f}" if value is not None else ""


def model_bench_table(figures, worst):
    lines = ["| Corner | " + " | ".join(MODEL_BENCH_SHOWN) + " |", "|---|" + "---|" * len(MODEL_BENCH_SHOWN)]
    for corner, values in figures.items():
        mark = " (worst)" if corner == worst else ""
        lines.append(f"| {corner}{mark} | " + " | ".join(f"{values.get(name, float('nan')):.4g}"
                                                          for name in MODEL_BENCH_SHOWN) + " |")
    return lines


def near_floor(figures, name):
    if name not in PRODUCTS:
        return False
    product, floor = (figures.get(key) for key in PRODUCTS[name])
    return product is not None and floor is not None and product - floor < FLOOR_MARGIN_DB


def comparison_table(model_results, transistor_results, corner):
    header = ["Blocker, dBm"]
    for name in SHOWN:
        header += [f"{name} model", f"{name} transistors"]
    header += TRANSISTOR_SHOWN
    lines = ["| " + " | ".join(header) + " |", "|---|" + "---|" * (len(header) - 1)]
    levels = sorted(set(model_results) | {level for key, level in transistor_results if key == corner})
    for level in levels:
        modelled = model_results.get(level, {})
        measured, reason = transistor_results.get((corner, level), ({}, ""))
        row = [f"{level:g}"]
        for name in SHOWN:
            shown = cell(measured.get(name)) + (" (floor)" if near_floor(measured, name) else "")
            row += [cell(modelled.get(name)), shown or (reason.split(":")[0] if reason else "")]
        row += [cell(measured.get(name)) for name in TRANSISTOR_SHOWN]
        lines.append("| " + " | ".join(row) + " |")
    return lines


def record(bench_figures, worst, models, transistors, elapsed, corners):
    lines = ["# Blocker records of the real-number model beside the transistors", "",
             "Model bench over every corner (`signoff sim signoff/lna.toml model`), worst by model IIP3:", ""]
    lines += model_bench_table(bench_figures, worst)
    for corner in corners:
        lines += ["", f"## {corner}", ""] + comparison_table(models[corner], transistors, corner)
    lines += ["", f"(floor): the product stands less than {FLOOR_MARGIN_DB:g} dB above the bins beside it."]
    failures = [f"- transistors at {corner}, {level:g} dBm: {reason}"
                for (corner, level), (_, reason) in sorted(transistors.items()) if reason]
    if failures:
        lines += ["", "Runs without figures:", ""] + failures
    lines += ["", f"Transistor runs: {elapsed / 60:.1f} min of wall time for {len(transistors)} runs."]
    return "\n".join(lines) + "\n"


def levels_from(text):
    low, high, step = (float(value) for value in text.split(":"))
    count = round((high - low) / step)
    if count < 0 or abs(low + count * step - high) > 1e-9:
        raise argparse.ArgumentTypeError(f"{text}: LOW:HIGH:STEP must reach HIGH")
    return [low + n * step for n in range(count + 1)]


def level_list(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: not a list of levels") from None


def main():
    parser = argparse.ArgumentParser(description="Blocker records of the LNA model and of the transistors")
    parser.add_argument("--corners", nargs="+", required=True, help="corners of the model bench")
    parser.add_argument("--model-levels", type=levels_from, required=True, help="LOW:HIGH:STEP in dBm")
    parser.add_argument("--transistor-levels", type=level_list, required=True, help="levels in dBm, with commas")
    parser.add_argument("--work", required=True, help="folder for the runs, emptied by signoff sim")
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    arguments = parser.parse_args()
    work = Path(arguments.work).resolve()

    try:
        bench_figures = model_bench(arguments.corners, work / "model", arguments.jobs)
        worst = worst_corner(bench_figures)
        corners = ["tt"] if worst == "tt" else ["tt", worst]
        print(f"worst corner by model IIP3: {worst}", flush=True)

        binary = build_testbench(work / "verilator")
        models = {}
        for corner in corners:
            parameters = work / "model" / "spec" / "model" / corner / "lna_model.txt"
            models[corner] = model_sweep(binary, parameters, work / "sweep" / corner, arguments.model_levels)
            print(f"model sweep at {corner}: {len(models[corner])} levels", flush=True)

        transistors, output, elapsed = transistor_runs(corners, arguments.transistor_levels,
                                                       work / "transistors", arguments.jobs)
        print(output, flush=True)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(record(bench_figures, worst, models, transistors, elapsed, corners))
    print(f"wrote {out}")

    failed = [key for key, (_, reason) in transistors.items() if reason]
    if failed:
        print("FAILED: " + ", ".join(f"{BENCH} at {corner}, {level:g} dBm" for corner, level in failed),
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
