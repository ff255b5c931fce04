"""Merge the per-finger transistors of Magic's flat extraction into one device each, keeping every capacitor.

Magic writes one transistor per finger, which makes the extracted core about ten times slower to simulate
than the schematic and gives every finger its own mismatch draw. Fingers that share gate, bulk, model,
length and width and connect the same two diffusion nets are one device of nf fingers, as drawn in the
schematic. Diffusion areas and perimeters are summed per net, and dummies with every terminal on one
net are left out.
"""
import argparse
import re
import sys

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    tokens = line.split()
    model_index = next((i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
    if model_index is None or model_index < 2:
        raise NetlistError(f"device without a kit model: {line}")
    params = {}
    for token in tokens[model_index + 1:]:
        if "=" not in token:
            raise NetlistError(f"parameter without a value: {line}")
        key, value = token.split("=", 1)
        match = NUMBER.match(value)
        if not match:
            raise NetlistError(f"parameter {key} is not a number: {line}")
        suffix = match.group(2).lower() if match.group(2) else None
        params[key.lower()] = float(match.group(1)) * SCALE[suffix]
    return tokens[0], tokens[1:model_index], tokens[model_index], params


def merge(text, ports=None):
    """Return the merged netlist text, the number of fingers read and of transistors written."""
    lines = logical_lines(text)
    headers = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
        raise NetlistError("expected exactly one .subckt ... .ends")
    header = lines[headers[0]].split()
    if ports is not None:
        if sorted(ports) != sorted(header[2:]):
            raise NetlistError(f"ports {' '.join(header[2:])} are not {' '.join(ports)}")
        header = header[:2] + list(ports)

    groups = {}
    others = []
    fingers = 0
    for line in lines[headers[0] + 1:ends[0]]:
        if not line.strip() or line.startswith("*"):
            continue
        if line[0] in "Xx":
            name, nets, model, params = parse_device(line)
            if MOS_MODEL.match(model):
                if len(nets) != 4:
                    raise NetlistError(f"transistor without four nets: {line}")
                for key in ("w", "l", "ad", "as", "pd", "ps"):
                    if key not in params:
                        raise NetlistError(f"transistor without {key}: {line}")
                drain, gate, source, bulk = nets
                key = (model, gate, bulk, frozenset((drain, source)), params["l"], params["w"])
                groups.setdefault(key, []).append((name, drain, source, params))
                fingers += 1
                continue
        elif line[0] in "Cc":
            # Magic appends **FLOATING to some capacitors. Only the nets and the value are kept.
            fields = line.split()
            if len(fields) == 5 and fields[4] == "**FLOATING":
                fields = fields[:4]
            if len(fields) != 4:
                raise NetlistError(f"capacitor with other than two nets and a value: {line}")
            line = " ".join(fields)
        else:
            raise NetlistError(f"unexpected statement: {line}")
        others.append(line)

    merged = []
    for (model, gate, bulk, _, length, width), members in groups.items():
        name, drain, source, _ = members[0]
        # A dummy with every terminal on one rail carries nothing and is left out.
        if drain == source == gate == bulk:
            continue
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for _, d, s, params in members:
            area[d] += params["ad"]
            perimeter[d] += params["pd"]
            area[s] += params["as"]
            perimeter[s] += params["ps"]
        if drain == source:
            ad = as_ = area[drain] / 2
            pd = ps = perimeter[drain] / 2
        else:
            ad, as_, pd, ps = area[drain], area[source], perimeter[drain], perimeter[source]
        count = len(members)
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} l={length:g} w={width * count:g} nf={count} "
                      f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")

    body = [" ".join(header)] + merged + others + [".ends"]
    return "\n".join(body) + "\n", fingers, len(merged)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--ports", required=True, help="port order of the schematic, space separated")
    args = parser.parse_args()
    try:
        with open(args.extracted) as handle:
            text, before, after = merge(handle.read(), args.ports.split())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(args.merged, "w") as handle:
        handle.write("* Written by layout/merge_fingers.py from Magic's extraction of the drawn core.\n")
        handle.write(text)
    print(f"merge_fingers: {before} fingers into {after} transistors")


if __name__ == "__main__":
    main()
