import os
from pathlib import Path

import pytest

from conftest import ROOT, control_block
from measure import dc
from measure.spice import MeasureError

# SCHEMATIC FORM
CORE = """.subckt lna_core rfin outp outn lop lon pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss
xa x ip sense_a pb_a vcasn vcasp vdd vss lna_gma
xb rfin in sense_b pb_b vcasn vcasp vdd vss lna_gmb
.ends
"""


def stage(name, units):
    lines = [f".subckt {name} in out sense pb vcasn vcasp vdd vss"]
    for k in range(1, units + 1):
        lines += [
            f"XP{k} pc{k} gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29'",
            "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W'",
            f"XPC{k} out vcasp pc{k} vdd sky130_fd_pr__pfet_01v8 L=0.15 W=70 nf=14",
            f"XNC{k} out vcasn nc{k} vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8",
            f"XN{k} nc{k} in vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=20 nf=4",
        ]
    lines += ["XC1 in gp sky130_fd_pr__cap_mim_m3_2 W=21.7 L=21.7 MF=1 m=1",
              "XRS sense out vss sky130_fd_pr__res_high_po_0p35 L=54 mult=1 m=1", ".ends"]
    return "\n".join(lines) + "\n"


SCHEMATIC = CORE + stage("lna_gma", 1) + stage("lna_gmb", 3)
SCHEMATIC_DEVICES = {f"xdut.xcore.{name}{k}": kind for stage_name, units in (("xa", 1), ("xb", 3))
                     for k in range(1, units + 1)
                     for name, kind in ((f"{stage_name}.xn", "nfet"), (f"{stage_name}.xnc", "nfet"),
                                        (f"{stage_name}.xpc", "pfet"), (f"{stage_name}.xp", "pfet"))}

# EXTRACTED FORM
# Magic's names, one flat subckt, some devices written with drain and source swapped.
EXTRACTED = """* extracted core
.subckt lna_core rfin outp outn lop lon pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss
X6 outp lop xsw_swp vss sky130_fd_pr__nfet_01v8 l=0.15 w=800 nf=80 ad=132 as=134.9 pd=826.4 ps=846.98
X219 vdd xa_gp lna_row_0/m1_21330_8610# vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20
X832 ip vcasp lna_row_0/m1_21330_8610# vdd sky130_fd_pr__pfet_01v8 l=0.15 w=70 nf=14
X868 lna_row_0/m1_21810_2970# vcasn ip vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8
X902 lna_row_0/m1_21810_2970# x vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=20 nf=4
X199 lna_row_0/m1_28170_8610# xb_gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20
X355 in vcasp lna_row_0/m1_28170_8610# vdd
+ sky130_fd_pr__pfet_01v8 l=0.15 w=70 nf=14
X369 lna_row_0/m1_28650_2970# vcasn in vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8
X930 lna_row_0/m1_28650_2970# rfin vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=20 nf=4
X600 x xinv_gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=300 nf=60
X0 ip xsw_swp sky130_fd_pr__cap_mim_m3_1 l=28.8 w=28.8
X185 ip sense_a vss sky130_fd_pr__res_high_po_0p35 l=54
C253 lna_row_0/m1_28650_2970# vss 5.39513f
.ends
"""
EXTRACTED_DEVICES = {"xdut.xcore.x219": "pfet", "xdut.xcore.x832": "pfet", "xdut.xcore.x868": "nfet",
                     "xdut.xcore.x902": "nfet", "xdut.xcore.x199": "pfet", "xdut.xcore.x355": "pfet",
                     "xdut.xcore.x369": "nfet", "xdut.xcore.x930": "nfet"}
OTHER_DEVICES = {"xdut.xcore.x6": "nfet", "xdut.xcore.x600": "pfet", "xdut.xbias.xcasp_sink": "nfet"}

LEVELS = {"v(xdut.xcore.ip)": 0.93, "v(xdut.xcore.in)": 0.88, "v(xdut.xbias.vset)": 0.90}


def shown_text(devices, headroom=None, current=0.4e-3, skip=(), swapped=()):
    """A dump as `show` writes it with altshow set: 0.3 V of headroom unless headroom says otherwise."""
    headroom = headroom or {}
    lines = []
    for path, kind in devices.items():
        if path in skip:
            continue
        vdsat = 0.15
        vds = vdsat + headroom.get(path, 0.3)
        if path in swapped:
            vds = -vds
        lines += [f"m.{path}.msky130_fd_pr__{kind}_01v8:",
                  f"    model              = {path}:{kind[0]}short_model.8",
                  f"        vds {vds:21.6g}", f"      vdsat {vdsat:21.6g}", f"         id {current:21.6g}"]
    return "\n".join(lines) + "\n"


def shown(devices, **options):
    return dc.parse_shown(shown_text(devices, **options))


def write(folder, text, name="dc_devices.txt"):
    path = folder / name
    path.write_text(text)
    return path


# KNOWN ANSWERS
def test_known_operating_point_of_the_schematic():
    figures = dc.operating_point(SCHEMATIC, shown(SCHEMATIC_DEVICES, headroom={"xdut.xcore.xb.xnc3": 0.062}),
                                 LEVELS)
    assert figures["headroom_min_mv"] == pytest.approx(62)
    assert figures["headroom_a_mv"] == pytest.approx(300)
    assert figures["headroom_b_mv"] == pytest.approx(62)
    assert figures["level_error_mv"] == pytest.approx(30)
    assert figures["idd_a_ma"] == pytest.approx(0.4)
    assert figures["idd_b_ma"] == pytest.approx(1.2)
    assert figures["vset_v"] == pytest.approx(0.90)


def test_known_operating_point_of_the_extraction():
    devices = dict(EXTRACTED_DEVICES, **OTHER_DEVICES)
    dump = shown(devices, headroom={"xdut.xcore.x868": 0.071, "xdut.xcore.x6": -0.2},
                 swapped={"xdut.xcore.x868", "xdut.xcore.x219"})
    figures = dc.operating_point(EXTRACTED, dump, LEVELS)
    assert figures["headroom_a_mv"] == pytest.approx(71)
    assert figures["headroom_b_mv"] == pytest.approx(300)
    assert figures["headroom_min_mv"] == pytest.approx(71)
    assert figures["idd_a_ma"] == pytest.approx(0.4)
    assert figures["idd_b_ma"] == pytest.approx(0.4)


def test_stacks_found_by_their_nets():
    roles = {"xn": "nmos", "xnc": "nmos cascode", "xpc": "pmos cascode", "xp": "pmos"}
    stages = dc.stage_devices(SCHEMATIC)
    assert stages["a"] == {f"xdut.xcore.xa.{name}1": role for name, role in roles.items()}
    assert stages["b"] == {f"xdut.xcore.xb.{name}{k}": role for name, role in roles.items() for k in (1, 2, 3)}

    stages = dc.stage_devices(EXTRACTED)
    assert stages["a"] == {"xdut.xcore.x219": "pmos", "xdut.xcore.x832": "pmos cascode",
                           "xdut.xcore.x868": "nmos cascode", "xdut.xcore.x902": "nmos"}
    assert stages["b"] == {"xdut.xcore.x199": "pmos", "xdut.xcore.x355": "pmos cascode",
                           "xdut.xcore.x369": "nmos cascode", "xdut.xcore.x930": "nmos"}


def per_finger(netlist, fingers):
    """Each transistor line repeated as fingers X<n>_<k>, every other one with drain and source swapped."""
    lines = []
    for line in dc.logical_lines(netlist):
        fields = line.split()
        if not fields[0].startswith("X") or "fet" not in line or fields[0] == "X6":
            lines.append(line)
            continue
        for k in range(fingers):
            nets = fields[1:5] if k % 2 == 0 else [fields[3], fields[2], fields[1], fields[4]]
            lines.append(" ".join([f"{fields[0]}_{k}"] + nets + fields[5:]))
    return "\n".join(lines) + "\n"


def test_every_finger_is_a_stack_device():
    netlist = per_finger(EXTRACTED, 3)
    devices = {f"{path}_{k}": kind for path, kind in EXTRACTED_DEVICES.items() for k in range(3)}
    stages = dc.stage_devices(netlist)
    assert len(stages["a"]) == 12 and len(stages["b"]) == 12
    figures = dc.operating_point(netlist, shown(devices, headroom={"xdut.xcore.x930_1": 0.033}), LEVELS)
    assert figures["headroom_b_mv"] == pytest.approx(33)
    assert figures["headroom_a_mv"] == pytest.approx(300)
    assert figures["idd_a_ma"] == pytest.approx(1.2)


# WORST PICKED
@pytest.mark.parametrize("worst", ["xdut.xcore.xa.xpc1", "xdut.xcore.xb.xp2", "xdut.xcore.xb.xn1"])
def test_worst_device_anywhere(worst):
    headroom = {"xdut.xcore.xa.xpc1": 0.2, "xdut.xcore.xb.xp2": 0.2, "xdut.xcore.xb.xn1": 0.2}
    headroom[worst] = 0.041
    figures = dc.operating_point(SCHEMATIC, shown(SCHEMATIC_DEVICES, headroom=headroom), LEVELS)
    assert figures["headroom_min_mv"] == pytest.approx(41)


@pytest.mark.parametrize("worst", ["xdut.xcore.x868", "xdut.xcore.x199"])
def test_worst_extracted_device_in_either_stage(worst):
    headroom = {"xdut.xcore.x868": 0.12, "xdut.xcore.x199": 0.12}
    headroom[worst] = 0.055
    dump = shown(EXTRACTED_DEVICES, headroom=headroom, swapped={"xdut.xcore.x868"})
    assert dc.operating_point(EXTRACTED, dump, LEVELS)["headroom_min_mv"] == pytest.approx(55)


def test_triode_device_reads_negative():
    figures = dc.operating_point(SCHEMATIC, shown(SCHEMATIC_DEVICES, headroom={"xdut.xcore.xb.xp2": -0.05}), LEVELS)
    assert figures["headroom_min_mv"] == pytest.approx(-50)


@pytest.mark.parametrize("levels", [(0.93, 0.86), (0.86, 0.93)])
def test_larger_level_error_in_either_order(levels):
    prints = dict(LEVELS, **{"v(xdut.xcore.ip)": levels[0], "v(xdut.xcore.in)": levels[1]})
    assert dc.operating_point(SCHEMATIC, shown(SCHEMATIC_DEVICES), prints)["level_error_mv"] == pytest.approx(40)


# WRONG STACKS
def test_device_missing_from_the_dump_fails():
    with pytest.raises(MeasureError, match="xnc2"):
        dc.operating_point(SCHEMATIC, shown(SCHEMATIC_DEVICES, skip={"xdut.xcore.xb.xnc2"}), LEVELS)


def test_device_missing_a_parameter_fails():
    text = shown_text(EXTRACTED_DEVICES).replace("      vdsat                  0.15\n", "", 1)
    assert text != shown_text(EXTRACTED_DEVICES)
    with pytest.raises(MeasureError, match="vdsat"):
        dc.operating_point(EXTRACTED, dc.parse_shown(text), LEVELS)


@pytest.mark.parametrize("edit", [
    ("X832 ip vcasp", "X832 ip vcasn"),
    ("X355 in vcasp", "X355 in xb_gp"),
    ("X930 lna_row_0/m1_28650_2970# rfin vss vss", "X930 lna_row_0/m1_28650_2970# rfin vdd vss"),
    ("X219 vdd xa_gp", "X219 vss xa_gp"),
    ("X902 lna_row_0/m1_21810_2970# x vss vss sky130_fd_pr__nfet_01v8",
     "X902 lna_row_0/m1_21810_2970# x vss vss sky130_fd_pr__pfet_01v8"),
    ("X868 lna_row_0/m1_21810_2970# vcasn ip", "X868 vss vcasn ip"),
    ("X6 outp lop xsw_swp", "X6 outp lop ip"),
], ids=["cascode_gate", "not_a_cascode", "input_to_vdd", "source_to_vss", "pfet_under_nmos",
        "cascode_on_the_rail", "switch_on_the_output"])
def test_stage_without_exactly_the_expected_devices_fails(edit):
    netlist = EXTRACTED.replace(*edit)
    assert netlist != EXTRACTED
    with pytest.raises(MeasureError, match="stage"):
        dc.stage_devices(netlist)


@pytest.mark.parametrize("removed", ["X832", "X868", "X930", "X219"])
def test_stage_missing_a_kind_fails(removed):
    netlist = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(removed + " "))
    with pytest.raises(MeasureError, match="stage"):
        dc.stage_devices(netlist)


def test_netlist_without_the_core_fails():
    with pytest.raises(MeasureError, match="lna_core"):
        dc.stage_devices(stage("lna_gma", 1) + stage("lna_gmb", 3))


def test_schematic_without_a_stage_fails():
    with pytest.raises(MeasureError):
        dc.stage_devices(CORE + stage("lna_gmb", 3))


def test_instance_with_the_wrong_net_count_fails():
    with pytest.raises(MeasureError, match="nets"):
        dc.stage_devices(SCHEMATIC.replace("xa x ip sense_a", "xa x ip"))


def test_missing_level_fails():
    prints = {name: value for name, value in LEVELS.items() if "vset" not in name}
    with pytest.raises(MeasureError):
        dc.operating_point(SCHEMATIC, shown(SCHEMATIC_DEVICES), prints)


# GARBLED AND MISSING INPUT
@pytest.mark.parametrize("text", [
    "",
    "        vds   0.3\n",
    "m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8:\n        vds   fast\n",
    "m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8:\n        vds = 0.3 extra\n",
    "xdut.x6:\n        vds   0.3\n",
    "m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8:\n        vds   0.3\nm.xdut.xcore.x6.m1:\n        vds   0.3\n",
])
def test_garbled_dump_fails(text):
    with pytest.raises(MeasureError):
        dc.parse_shown(text)


@pytest.mark.parametrize("text", ["", "v(a) = 1.0\nv(b) 2.0\n", "v(a) = one\n"])
def test_garbled_print_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        dc.read_prints(write(tmp_path, text, "dc_levels.txt"))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="cells.spice"):
        dc.figures(tmp_path)
    write(tmp_path, EXTRACTED, "cells.spice")
    with pytest.raises(MeasureError, match="dc_devices"):
        dc.figures(tmp_path)
    write(tmp_path, shown_text(EXTRACTED_DEVICES))
    with pytest.raises(MeasureError, match="dc_levels"):
        dc.figures(tmp_path)
    write(tmp_path, "".join(f"{name} = {value}\n" for name, value in LEVELS.items()), "dc_levels.txt")
    assert dc.figures(tmp_path)["level_error_mv"] == pytest.approx(30)


# PROJECT NETLIST AND NGSPICE
def test_project_schematic_has_two_half_units_and_ten_units():
    netlist = ROOT / "build" / "netlist" / "lna_core.spice"
    if not netlist.is_file():
        pytest.fail("build/netlist/lna_core.spice is missing; run make netlists")
    stages = dc.stage_devices(netlist.read_text())
    assert (len(stages["a"]), len(stages["b"])) == (8, 40)


COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "corners/tt.spice"]


def test_bench_dump_read_from_ngspice(ngspice, tmp_path):
    """The bench's control block on the extracted-style core, checked against plain prints of the same run."""
    assert (COMBINED / MODELS[0]).is_file(), f"no SKY130 models under {COMBINED}"
    # Kit resistors and capacitors are left out, since only the transistor models are loaded
    core = [line for line in dc.logical_lines(EXTRACTED) if "cap_mim" not in line and "res_high" not in line]
    core[-1:] = ["Vgp_a xa_gp vss 1.05", "Vgp_b xb_gp vss 1.05", "Vx x vss 0.62",
                 "Rsw xsw_swp vss 1k", "Rip ip vss 20k", "Rin in vss 20k", ".ends"]
    bias = [".subckt lna_bias vcasn vcasp vdd vss", "Vcasn vcasn vss 0.75", "Vcasp vcasp vss 0.95",
            "Vset vset vss 0.9", ".ends"]
    write(tmp_path, "\n".join(core + bias) + "\n", "cells.spice")

    header = ["* dc bench control on a dummy core", ".param mc_mm_switch=0 mc_pr_switch=0",
              ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    header += [f".include {COMBINED / model}" for model in MODELS] + [".include cells.spice"]
    circuit = [".subckt lna rfin vdd vss",
               "xcore rfin outp outn vss vss pb 0 0 vcasn vcasp sa sb vdd vss lna_core",
               "xbias vcasn vcasp vdd vss lna_bias",
               "Routp outp vss 1k", "Routn outn vss 1k",
               ".ends",
               "Vsup vdd 0 1.8", "Vrf rfin 0 0.6", "Xdut rfin vdd 0 lna"]
    stages = {"a": ["x219", "x832", "x868", "x902"], "b": ["x199", "x355", "x369", "x930"]}

    def vector(name, parameter):
        return f"@m.xdut.xcore.{name}.msky130_fd_pr__{EXTRACTED_DEVICES['xdut.xcore.' + name]}_01v8[{parameter}]"

    prints = " ".join(vector(name, parameter) for names in stages.values() for name in names
                      for parameter in ("vds", "vdsat", "id"))
    check = [".control", "op", f"print {prints} > check.txt", ".endc"]
    folder = ngspice("\n".join(header + circuit + [control_block("benches/dc.sp")] + check + [".end"]))

    values = dc.read_prints(folder / "check.txt")
    figures = dc.figures(folder)
    for stage_name, names in stages.items():
        headroom = min(abs(values[vector(name, "vds")]) - abs(values[vector(name, "vdsat")]) for name in names)
        assert figures[f"headroom_{stage_name}_mv"] == pytest.approx(1e3 * headroom, abs=1e-3)
        assert figures[f"idd_{stage_name}_ma"] == pytest.approx(1e3 * abs(values[vector(names[0], "id")]), rel=1e-5)
    assert values[vector("x868", "vds")] < 0
    assert figures["vset_v"] == pytest.approx(0.9)
