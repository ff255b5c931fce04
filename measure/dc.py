import re
from collections import Counter, namedtuple

from measure.spice import MeasureError, main

CORE = "lna_core"
CORE_PATH = "xdut.xcore"
STAGES = {"a": "ip", "b": "in"}
LEVELS = {"ip": "v(xdut.xcore.ip)", "in": "v(xdut.xcore.in)", "vset": "v(xdut.xbias.vset)"}
PARAMETERS = ("vds", "vdsat", "id")
SUPPLY = {"n": "vss", "p": "vdd"}
CASCODE_GATE = {"n": "vcasn", "p": "vcasp"}
ROLES = ("nmos cascode", "pmos cascode", "nmos", "pmos")

PRINTED = re.compile(r"^(\S+) = (\S+)$")
SHOWN_DEVICE = re.compile(r"^(\S+):$")
SHOWN_MODEL = re.compile(r"^\s+model\s+= \S+$")
SHOWN_PARAMETER = re.compile(r"^\s+(\w+)\s+(\S+)$")
QUOTED = re.compile(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}")
ASSIGNMENT = re.compile(r"\s*=\s*")

Device = namedtuple("Device", "path kind drain gate source")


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


def read_shown(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return parse_shown(path.read_text(), path)


def parse_shown(text, source="dump"):
    """Operating-point parameters by instance path, from `show` with altshow set.

    ngspice names a kit transistor m.<instance path>.msky130_fd_pr__..., so the path is the name
    without its leading m. and its last part.
    """
    values, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or SHOWN_MODEL.match(line):
            continue
        device = SHOWN_DEVICE.match(line)
        parameter = SHOWN_PARAMETER.match(line)
        if device:
            name = device.group(1).lower()
            if not name.startswith("m.") or name.count(".") < 2:
                raise MeasureError(f"{source}:{number}: {name} is not a transistor inside an instance")
            current = name[2:].rsplit(".", 1)[0]
            if current in values:
                raise MeasureError(f"{source}:{number}: {current} shown twice")
            values[current] = {}
        elif parameter and current is not None:
            key, value = parameter.groups()
            try:
                values[current][key.lower()] = float(value)
            except ValueError:
                raise MeasureError(f"{source}:{number}: not a number") from None
        else:
            raise MeasureError(f"{source}:{number}: not a device or parameter line")
    if not values:
        raise MeasureError(f"{source}: no devices")
    return values


# NETLIST
def logical_lines(netlist):
    lines = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist: continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def positional_fields(line):
    """Fields before the first parameter; quoted expressions may hold spaces, so they go first."""
    fields = ASSIGNMENT.sub("=", QUOTED.sub("0", line)).lower().split()
    for index, field in enumerate(fields):
        if "=" in field or field == "params:":
            return fields[:index]
    return fields


def read_subckts(netlist):
    """Ports and X instances (name, nets, subckt or model) of every subckt."""
    subckts, current = {}, None
    for line in logical_lines(netlist):
        fields = positional_fields(line)
        if not fields:
            continue
        keyword = fields[0]
        if keyword == ".subckt":
            if len(fields) < 2:
                raise MeasureError(f"netlist: subckt without a name: {line}")
            current = fields[1]
            if current in subckts:
                raise MeasureError(f"netlist: subckt {current} defined twice")
            subckts[current] = (fields[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            if len(fields) < 3:
                raise MeasureError(f"netlist: instance without nets: {line}")
            subckts[current][1].append((keyword, fields[1:-1], fields[-1]))
    return subckts


def core_transistors(netlist):
    """Every transistor of lna_core, flattened, with nets named as seen from the core."""
    subckts = read_subckts(netlist)
    if CORE not in subckts:
        raise MeasureError(f"the netlist has no subckt {CORE}")

    devices = []

    def expand(name, path, prefix, nets):
        ports, instances = subckts[name]
        for instance, connections, target in instances:
            mapped = [nets.get(net, prefix + net) for net in connections]
            if target in subckts:
                if len(mapped) != len(subckts[target][0]):
                    raise MeasureError(f"{path}.{instance}: {len(mapped)} nets for subckt {target}")
                expand(target, f"{path}.{instance}", f"{prefix}{instance}.",
                       dict(zip(subckts[target][0], mapped)))
            elif "nfet" in target or "pfet" in target:
                if len(mapped) != 4:
                    raise MeasureError(f"{path}.{instance}: a transistor needs 4 nets, has {len(mapped)}")
                kind = "n" if "nfet" in target else "p"
                devices.append(Device(f"{path}.{instance}", kind, mapped[0], mapped[1], mapped[2]))

    expand(CORE, CORE_PATH, "", {port: port for port in subckts[CORE][0]})
    return devices


def far_end(device, net):
    return device.source if device.drain == net else device.drain


def stage_devices(netlist):
    """Role of every transistor in the gmA and gmB stacks, found by connectivity, by stage."""
    transistors = core_transistors(netlist)
    touching = {}
    for device in transistors:
        for net in {device.drain, device.source}:
            touching.setdefault(net, []).append(device)

    stages, owner = {}, {}
    for stage, output in STAGES.items():
        cascodes = touching.get(output, [])
        members = {}
        for cascode in cascodes:
            inner = far_end(cascode, output)
            if cascode.gate != CASCODE_GATE[cascode.kind] or inner in (output, "vdd", "vss"):
                raise MeasureError(f"stage {stage}: {cascode.path} on {output} is not a cascode "
                                   f"(gate {cascode.gate}, far end {inner})")
            members[cascode.path] = f"{cascode.kind}mos cascode"

            sources = [device for device in touching[inner] if device not in cascodes]
            if not sources:
                raise MeasureError(f"stage {stage}: no transistor under cascode {cascode.path}")
            for device in sources:
                supply = far_end(device, inner)
                if device.kind != cascode.kind or supply != SUPPLY[device.kind]:
                    raise MeasureError(f"stage {stage}: {device.path} under cascode {cascode.path} "
                                       f"is not a {cascode.kind}mos to {SUPPLY[cascode.kind]}")
                members[device.path] = f"{device.kind}mos"

        roles = Counter(members.values())
        if any(roles[role] == 0 for role in ROLES):
            found = ", ".join(f"{roles[role]} {role}" for role in ROLES)
            raise MeasureError(f"stage {stage} on {output}: expected every kind of stack device, found {found}")
        for path in members:
            if path in owner:
                raise MeasureError(f"{path} is in both stage {owner[path]} and stage {stage}")
            owner[path] = stage
        stages[stage] = members
    return stages


# FIGURES
def operating_point(netlist, shown, level_prints):
    stages = stage_devices(netlist)

    figures = {}
    headrooms = []
    for stage, members in stages.items():
        stage_headroom, supply = [], 0.0
        for path, role in members.items():
            parameters = shown.get(path)
            if parameters is None:
                raise MeasureError(f"{path}: not in the operating-point dump")
            missing = [name for name in PARAMETERS if name not in parameters]
            if missing:
                raise MeasureError(f"{path}: no {', '.join(missing)} shown")
            # A device drawn with drain and source swapped reads negative vds, so take magnitudes
            stage_headroom.append(abs(parameters["vds"]) - abs(parameters["vdsat"]))
            if role == "pmos":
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
    return operating_point(netlist.read_text(), read_shown(directory / "dc_devices.txt"),
                           read_prints(directory / "dc_levels.txt"))


if __name__ == "__main__":
    main(figures)
