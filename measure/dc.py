import re

from measure.spice import MeasureError, main

CORE_PATH = "xdut.xcore"
STAGES = {"a": "lna_gma", "b": "lna_gmb"}
LEVELS = {"ip": "v(xdut.xcore.ip)", "in": "v(xdut.xcore.in)", "vset": "v(xdut.xbias.vset)"}
PARAMETERS = ("vds", "vdsat", "id")
PRINTED = re.compile(r"^(\S+) = (\S+)$")
DEVICE = re.compile(r"^@m\.(\S+)\.m[^.\[]+\[(\w+)\]$")


def read_prints(path):
    """Values of a file of ngspice print lines, "name = value" each."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a printed value")
        name, text = match.groups()
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if not values:
        raise MeasureError(f"{path}: no data")
    return values


def stage_devices(netlist):
    """Instance path and source net of every MOSFET in the gmA and gmB stages, by stage."""
    subckts, current = {}, None
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0] == "+":
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
            subckts[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x") and len(fields) > 5 and "fet" in fields[5].lower():
            subckts[current].append((keyword, fields[3].lower()))

    devices = {}
    for stage, subckt in STAGES.items():
        if not subckts.get(subckt):
            raise MeasureError(f"the netlist has no transistors in {subckt}")
        devices[stage] = [(f"{CORE_PATH}.x{stage}.{name}", source) for name, source in subckts[subckt]]
    return devices


def device_values(prints):
    """Operating-point parameters by instance path, from print lines of @m vectors."""
    values = {}
    for name, value in prints.items():
        match = DEVICE.match(name)
        if not match:
            raise MeasureError(f"{name} is not a device parameter")
        path, parameter = match.groups()
        values.setdefault(path, {})[parameter] = value
    return values


def operating_point(netlist, device_prints, level_prints):
    devices = stage_devices(netlist)
    values = device_values(device_prints)
    expected = {path for stage in devices.values() for path, _ in stage}
    unknown = sorted(set(values) - expected)
    if unknown:
        raise MeasureError(f"printed devices not in the stages: {', '.join(unknown)}")

    figures = {}
    headrooms = []
    for stage, members in devices.items():
        stage_headroom, supply = [], 0.0
        for path, source in members:
            parameters = values.get(path, {})
            missing = [name for name in PARAMETERS if name not in parameters]
            if missing:
                raise MeasureError(f"{path}: no {', '.join(missing)} printed")
            # ngspice gives a pfet's vds and vdsat as magnitudes already; abs() holds either way
            stage_headroom.append(abs(parameters["vds"]) - abs(parameters["vdsat"]))
            if source == "vdd":
                supply += abs(parameters["id"])
        if supply == 0:
            raise MeasureError(f"stage {stage} draws no current from vdd")
        figures[f"headroom_{stage}_mv"] = 1e3 * min(stage_headroom)
        figures[f"idd_{stage}_ma"] = 1e3 * supply
        headrooms += stage_headroom

    levels = {}
    for name, vector in LEVELS.items():
        if vector not in level_prints:
            raise MeasureError(f"{vector} not printed")
        levels[name] = level_prints[vector]
    result = {
        "headroom_min_mv": 1e3 * min(headrooms),
        "level_error_mv": 1e3 * max(abs(levels["ip"] - levels["vset"]), abs(levels["in"] - levels["vset"])),
    }
    result.update({f"{name}_v": value for name, value in levels.items()})
    result.update(figures)
    return result


def figures(directory):
    netlist = directory / "cells.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: missing")
    return operating_point(netlist.read_text(), read_prints(directory / "dc_devices.txt"),
                           read_prints(directory / "dc_levels.txt"))


if __name__ == "__main__":
    main(figures)
