import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ac, iip2, noise  # noqa: E402
from measure.rf import amplitude, dbm, noise_figure_db, reflection_db  # noqa: E402
from measure.spice import MeasureError, read_wrdata  # noqa: E402

TYPICAL = "tt"
FILES = {
    "ac": ["ac_gm.txt", "ac_s11.txt", "ac_gm_band.txt", "ac_wide.txt"],
    "noise": ["noise.txt"],
    "iip2_diag": list(iip2.LEVELS_DBM),
    "iip2": list(iip2.LEVELS_DBM),
}
TYPICAL_ONLY = {"iip2"}
LIMITS = {"s11": "max", "gm": "min", "nf": "max", "iip2_diag": "min"}
WIDTH_PX = 700
HEIGHT_PX = 400


class RunError(Exception):
    pass


# CONFIGURATION
def configuration(path):
    """Corners in order and spec rows by name, from a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    data = tomllib.loads(path.read_text())
    corners, rows = [], {}
    if "include" in data:
        corners, rows = configuration(ROOT / data["include"])
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows.update({spec["name"]: spec for spec in data.get("spec", [])})
    return corners, rows


def limits(rows):
    found = {}
    for name, side in LIMITS.items():
        if side not in rows.get(name, {}):
            raise RunError(f"the configuration has no {side} for the row {name}")
        found[name] = rows[name][side]
    return found


# RUN FOLDERS
def bench_folders(runs, corners):
    """Folder spec/BENCH/CORNER of each bench and corner that the plots need, from exactly one of the runs.

    A sign-off run holds every bench, a signoff sim folder one. Sample folders (CORNER_sample_N) and
    sweeps (CORNER_vdd_1.62) stand beside the corner's own folder and are not read.
    """
    if TYPICAL not in corners:
        raise RunError(f"the configuration has no corner {TYPICAL}")
    needed = [(bench, corner) for bench in FILES for corner in corners
              if bench not in TYPICAL_ONLY or corner == TYPICAL]

    found = {}
    for run in runs:
        if not Path(run).is_dir():
            raise RunError(f"{run}: missing")
        spec = Path(run) / "spec"
        if not spec.is_dir():
            raise RunError(f"{run}: no spec folder, so not a signoff run or sim")
        for key in needed:
            folder = spec.joinpath(*key)
            if not folder.is_dir():
                continue
            if key in found:
                raise RunError(f"{key[0]} at {key[1]} is in both {found[key]} and {folder}")
            found[key] = folder

    missing = [f"{bench} at {corner}" for bench, corner in needed if (bench, corner) not in found]
    if missing:
        raise RunError("no run of " + ", ".join(missing))
    for (bench, corner), folder in found.items():
        for name in FILES[bench]:
            if not (folder / name).is_file():
                raise RunError(f"{folder / name}: missing")
    return found


# CURVES
def s11_curve(trace):
    """S11 in dB at every point of a sweep, from v(rfin) and the probe current behind the DC block."""
    values = []
    for frequency, voltage, current in zip(trace.scale, trace["v(rfin)"], trace["i(vprb)"]):
        if current == 0:
            raise MeasureError(f"no input current at {frequency:.6g} Hz")
        values.append(reflection_db(voltage / current))
    return np.array(values)


def gm_curve(trace):
    return np.array([1e3 * ac.transconductance(trace, frequency) for frequency in trace.scale])


def nf_curve(trace):
    density = trace["inoise_spectrum"]
    if any(value <= 0 for value in density):
        raise MeasureError("input noise density is not positive")
    return np.array([noise_figure_db(value) for value in density])


def current_dbua(current):
    return 20 * np.log10(np.asarray(current) / 1e-6)


def hd2_points(tones):
    """Source level in dBm and second harmonic of i_d in dBuA of each tone."""
    levels = np.array([dbm(abs(source)) for source, _, _ in tones])
    return levels, current_dbua([abs(second) for _, _, second in tones])


def square_law(g2_ma_v2, levels_dbm):
    """Second harmonic of i_d in dBuA that g2 alone gives, g2 |V|^2 / 2, at these source levels."""
    return current_dbua([1e-3 * g2_ma_v2 / 2 * amplitude(level) ** 2 for level in levels_dbm])


def corner_curves(folders, corner):
    ac_folder = folders["ac", corner]
    wide = read_wrdata(ac_folder / "ac_wide.txt")
    band = read_wrdata(ac_folder / "ac_s11.txt")
    band_gm = read_wrdata(ac_folder / "ac_gm_band.txt")
    spectrum = read_wrdata(folders["noise", corner] / "noise.txt")
    tones = iip2.read_tones(folders["iip2_diag", corner])
    return {
        "figures": {**ac.figures(ac_folder), **noise.figures(folders["noise", corner]), **iip2.window(tones)},
        "wide_hz": np.array(wide.scale),
        "wide_s11_db": s11_curve(wide),
        "wide_gm_ms": gm_curve(wide),
        "band_hz": np.array(band.scale),
        "band_s11_db": s11_curve(band),
        "band_gm_hz": np.array(band_gm.scale),
        "band_gm_ms": gm_curve(band_gm),
        "noise_hz": np.array(spectrum.scale),
        "nf_db": nf_curve(spectrum),
        "hd2": hd2_points(tones),
    }


def read_run(runs, configuration_path):
    corners, rows = configuration(configuration_path)
    folders = bench_folders(runs, corners)
    curves = {corner: corner_curves(folders, corner) for corner in corners}
    product_tones = iip2.read_tones(folders["iip2", TYPICAL])
    product = {"hd2": hd2_points(product_tones), "figures": iip2.reading(product_tones)}
    return curves, product, limits(rows)


# DRAWING
def draw(curves, product, limit, out):
    # Imported here, so that the tests of the reading above run where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.ticker import FixedLocator, NullFormatter

    colours = pyplot.get_cmap("tab10").colors
    markers = "osD^vP"
    style = {corner: colours[n % len(colours)] for n, corner in enumerate(curves)}
    marker = {corner: markers[n % len(markers)] for n, corner in enumerate(curves)}
    low, high = (edge / 1e6 for edge in ac.BAND_HZ)

    def figure():
        result, axis = pyplot.subplots(figsize=(WIDTH_PX / 100, HEIGHT_PX / 100), dpi=100)
        axis.grid(True, which="both", color="0.9", linewidth=0.6)
        return result, axis

    def band_edges(axis):
        for edge in (low, high):
            axis.axvline(edge, color="0.4", linestyle=":", linewidth=1)

    def limit_line(axis, value):
        axis.plot([low, high], [value, value], color="red", linestyle="--", linewidth=1.2, label="limit")

    def wide_axis(axis):
        axis.set_xscale("log")
        axis.set_xlim(100, 3000)
        ticks = [100, 200, 300, 500, 1000, 2000, 3000]
        axis.xaxis.set_major_locator(FixedLocator(ticks))
        axis.set_xticklabels([str(tick) for tick in ticks])
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.set_xlabel("Frequency (MHz)")

    def save(result, name):
        result.tight_layout()
        path = Path(out) / name
        result.savefig(path, dpi=100)
        pyplot.close(result)
        print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")

    # Input match
    result, axis = figure()
    for corner, data in curves.items():
        axis.plot(data["wide_hz"] / 1e6, data["wide_s11_db"], color=style[corner], linewidth=0.8)
        axis.plot(data["band_hz"] / 1e6, data["band_s11_db"], color=style[corner], linewidth=2,
                  label=f"{corner}, worst {data['figures']['s11_max_db']:.2f} dB")
    limit_line(axis, limit["s11"])
    band_edges(axis)
    wide_axis(axis)
    axis.set_ylabel("S11 (dB)")
    axis.set_title("Input match, worst over the band in the legend", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    save(result, "datasheet_s11.png")

    # Transconductance
    result, axis = figure()
    for corner, data in curves.items():
        axis.plot(data["wide_hz"] / 1e6, data["wide_gm_ms"], color=style[corner], linewidth=0.8)
        axis.plot(data["band_gm_hz"] / 1e6, data["band_gm_ms"], color=style[corner], linewidth=2,
                  label=f"{corner}, {data['figures']['gm_ms']:.2f} mS")
        axis.plot(ac.GM_HZ / 1e6, data["figures"]["gm_ms"], "o", color=style[corner], markersize=4)
    limit_line(axis, limit["gm"])
    band_edges(axis)
    wide_axis(axis)
    axis.set_ylabel("gm (mS)")
    axis.set_title(f"Differential i_d per volt of source, legend at {ac.GM_HZ / 1e6:g} MHz", fontsize=10)
    axis.legend(fontsize=7, loc="lower left")
    save(result, "datasheet_gm.png")

    # Noise figure
    result, axis = figure()
    for corner, data in curves.items():
        axis.plot(data["noise_hz"] / 1e6, data["nf_db"], color=style[corner], linewidth=1.5,
                  label=f"{corner}, worst {data['figures']['nf_max_db']:.2f} dB")
    limit_line(axis, limit["nf"])
    band_edges(axis)
    margin = 0.1 * (high - low)
    axis.set_xlim(low - margin, high + margin)
    axis.set_ylim(0, limit["nf"] + 1)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure from .noise", fontsize=10)
    axis.legend(fontsize=7, loc="lower right", ncol=2)
    save(result, "datasheet_nf.png")

    # Second harmonic against level
    result, axis = figure()
    levels = sorted(iip2.LEVELS_DBM.values())
    line = np.linspace(levels[0] - 3, levels[-1] + 3, 2)
    for corner, data in curves.items():
        axis.plot(*data["hd2"], marker[corner], color=style[corner], markersize=5, fillstyle="none",
                  label=f"{corner}, IIP2 {data['figures']['iip2_dbm']:+.1f} dBm")
        axis.plot(line, square_law(data["figures"]["g2_low_ma_v2"], line), color=style[corner], linewidth=0.8)
    slopes = f"{product['figures']['hd2_slope_low_db']:.1f} and {product['figures']['hd2_slope_high_db']:.1f}"
    axis.plot(*product["hd2"], "x-", color="black", linewidth=1, markersize=7,
              label=f"iip2 bench at {TYPICAL}, {slopes} dB per 6 dB")
    axis.set_xlim(line[0], line[-1])
    axis.set_xlabel("Source level (dBm)")
    axis.set_ylabel("HD2 of i_d (dBuA)")
    axis.set_title(f"Switches held off V_DS = 0 (iip2_diag), square-law lines from g2, "
                   f"limit {limit['iip2_diag']:+g} dBm", fontsize=10)
    axis.legend(fontsize=7, loc="upper left")
    save(result, "datasheet_iip2.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run")
    parser.add_argument("runs", nargs="+", help="a signoff run folder (build/signoff/lna), or signoff sim folders")
    parser.add_argument("--configuration", default=str(ROOT / "signoff" / "lna.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    try:
        curves, product, limit = read_run(arguments.runs, arguments.configuration)
        draw(curves, product, limit, arguments.out)
    except (OSError, ValueError, MeasureError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
