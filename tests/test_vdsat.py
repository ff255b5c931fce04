import os
from pathlib import Path

import pytest

from measure.dc import read_prints

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "corners/tt.spice"]


def test_kit_reports_vdsat_that_splits_triode_from_saturation(ngspice):
    """The dc bench reads |V_DS| - |V_DSAT|, so both must be the kit's own magnitudes, pfet too.

    At V_GS = 0.8 V each device is biased once at 50 mV and once at 0.5 V. Deep in triode the
    output conductance exceeds gm, and in saturation it is a small share of it.
    """
    assert (COMBINED / MODELS[0]).is_file(), f"no SKY130 models under {COMBINED}"
    header = ["* vdsat of the kit's devices", ".param mc_mm_switch=0 mc_pr_switch=0",
              ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    header += [f".include {COMBINED / model}" for model in MODELS]
    devices = [
        "Vdd vdd 0 1.8",
        "Vgn gn 0 0.8",
        "Vgp gp 0 1.0",
        "Vtriode_n dtn 0 0.05",
        "Vsat_n dsn 0 0.5",
        "Vtriode_p dtp 0 1.75",
        "Vsat_p dsp 0 1.3",
        "XNtriode dtn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=20 nf=4",
        "XNsat dsn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=20 nf=4",
        "XPtriode dtp gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=70 nf=14",
        "XPsat dsp gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=70 nf=14",
    ]
    names = {"ntriode": "nfet", "nsat": "nfet", "ptriode": "pfet", "psat": "pfet"}
    prints = " ".join(f"@m.x{name}.msky130_fd_pr__{kind}_01v8[{parameter}]"
                      for name, kind in names.items() for parameter in ("vds", "vdsat", "gds", "gm"))
    control = [".control", "op", f"print {prints} > vdsat.txt", ".endc", ".end"]
    folder = ngspice("\n".join(header + devices + control))
    values = read_prints(folder / "vdsat.txt")

    def parameter(name, key):
        return values[f"@m.x{name}.msky130_fd_pr__{names[name]}_01v8[{key}]"]

    for kind in ("n", "p"):
        triode, saturated = f"{kind}triode", f"{kind}sat"
        assert parameter(triode, "vds") == pytest.approx(0.05, rel=0.05)
        assert parameter(saturated, "vds") == pytest.approx(0.5, rel=0.05)
        assert 0.07 < parameter(triode, "vdsat") < 0.2
        assert parameter(saturated, "vdsat") == pytest.approx(parameter(triode, "vdsat"), rel=0.4)
        assert abs(parameter(triode, "vds")) - abs(parameter(triode, "vdsat")) < 0
        assert abs(parameter(saturated, "vds")) - abs(parameter(saturated, "vdsat")) > 0.25
        assert parameter(triode, "gds") > parameter(triode, "gm")
        assert parameter(saturated, "gds") < 0.2 * parameter(saturated, "gm")
