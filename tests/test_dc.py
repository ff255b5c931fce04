import re

import pytest

from conftest import ROOT
from measure import dc
from measure.spice import MeasureError


def stage(name, units):
    lines = [f".subckt {name} in out sense pb vcasn vcasp vdd vss"]
    for k in range(1, units + 1):
        lines += [
            f"XN{k} n{k} in vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=20 nf=4",
            f"XNC{k} out vcasn n{k} vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4",
            f"XPC{k} out vcasp p{k} vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8",
            f"XP{k} p{k} gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=70 nf=14",
            "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W'",
        ]
    lines += ["XR1 out sense vss sky130_fd_pr__res_high_po_0p35 L=40", ".ends"]
    return "\n".join(lines)


NETLIST = stage("lna_gma", 1) + "\n\n" + stage("lna_gmb", 3) + "\n"
FAMILIES = {"xn": "nfet", "xnc": "nfet", "xpc": "pfet", "xp": "pfet"}


def device_lines(headroom=None, current=0.4e-3, skip=(), extra=()):
    """Print lines with 0.3 V of headroom everywhere except where headroom says otherwise."""
    headroom = headroom or {}
    lines = []
    for stage_name, units in (("xa", 1), ("xb", 3)):
        for k in range(1, units + 1):
            for family, kind in FAMILIES.items():
                path = f"xdut.xcore.{stage_name}.{family}{k}"
                if path in skip:
                    continue
                sign = -1 if kind == "pfet" and k == 2 else 1
                vdsat = 0.15
                vds = vdsat + headroom.get(path, 0.3)
                device = f"@m.{path}.msky130_fd_pr__{kind}_01v8"
                lines += [f"{device}[vds] = {sign * vds:.6e}", f"{device}[vdsat] = {sign * vdsat:.6e}",
                          f"{device}[id] = {sign * current:.6e}"]
    lines += list(extra)
    return {name.lower(): float(value) for name, value in (line.split(" = ") for line in lines)}


LEVELS = {"v(xdut.xcore.ip)": 0.93, "v(xdut.xcore.in)": 0.88, "v(xdut.xbias.vset)": 0.90}


def test_known_operating_point():
    figures = dc.operating_point(NETLIST, device_lines({"xdut.xcore.xb.xnc3": 0.062}), LEVELS)
    assert figures["headroom_min_mv"] == pytest.approx(62)
    assert figures["headroom_a_mv"] == pytest.approx(300)
    assert figures["headroom_b_mv"] == pytest.approx(62)
    assert figures["level_error_mv"] == pytest.approx(30)
    assert figures["idd_a_ma"] == pytest.approx(0.4)
    assert figures["idd_b_ma"] == pytest.approx(1.2)
    assert figures["vset_v"] == pytest.approx(0.90)


@pytest.mark.parametrize("worst", ["xdut.xcore.xa.xpc1", "xdut.xcore.xb.xp2", "xdut.xcore.xb.xn1"])
def test_worst_device_anywhere(worst):
    headroom = {"xdut.xcore.xa.xpc1": 0.2, "xdut.xcore.xb.xp2": 0.2, "xdut.xcore.xb.xn1": 0.2}
    headroom[worst] = 0.041
    assert dc.operating_point(NETLIST, device_lines(headroom), LEVELS)["headroom_min_mv"] == pytest.approx(41)


def test_triode_device_reads_negative():
    figures = dc.operating_point(NETLIST, device_lines({"xdut.xcore.xb.xp2": -0.05}), LEVELS)
    assert figures["headroom_min_mv"] == pytest.approx(-50)


@pytest.mark.parametrize("levels", [(0.93, 0.86), (0.86, 0.93)])
def test_larger_level_error_in_either_order(levels):
    prints = dict(LEVELS, **{"v(xdut.xcore.ip)": levels[0], "v(xdut.xcore.in)": levels[1]})
    assert dc.operating_point(NETLIST, device_lines(), prints)["level_error_mv"] == pytest.approx(40)


def test_unprinted_device_fails():
    with pytest.raises(MeasureError, match="xnc2"):
        dc.operating_point(NETLIST, device_lines(skip={"xdut.xcore.xb.xnc2"}), LEVELS)


def test_device_missing_from_the_netlist_fails():
    extra = ["@m.xdut.xcore.xb.xn4.msky130_fd_pr__nfet_01v8[vds] = 0.5"]
    with pytest.raises(MeasureError, match="xn4"):
        dc.operating_point(NETLIST, device_lines(extra=extra), LEVELS)


def test_missing_level_fails():
    prints = {name: value for name, value in LEVELS.items() if "vset" not in name}
    with pytest.raises(MeasureError):
        dc.operating_point(NETLIST, device_lines(), prints)


def test_netlist_without_a_stage_fails():
    with pytest.raises(MeasureError):
        dc.operating_point(stage("lna_gmb", 3), device_lines(), LEVELS)


@pytest.mark.parametrize("text", ["", "v(a) = 1.0\nv(b) 2.0\n", "v(a) = one\n"])
def test_garbled_print_file_fails(tmp_path, text):
    path = tmp_path / "dc_levels.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        dc.read_prints(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        dc.figures(tmp_path)
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(MeasureError):
        dc.figures(tmp_path)


def test_deck_counts_follow_the_stage_netlists():
    deck = (ROOT / "benches" / "dc.sp").read_text()
    counts = {stage_name: int(value) for stage_name, value in re.findall(r"\.csparam units_(\w) = (\d+)", deck)}
    netlists = [ROOT / "build" / "netlist" / "lna_core.spice"]
    if not netlists[0].is_file():
        pytest.fail("build/netlist/lna_core.spice is missing; run make netlists")
    devices = dc.stage_devices(netlists[0].read_text())
    for stage_name, members in devices.items():
        assert len(members) == 4 * counts[stage_name]
