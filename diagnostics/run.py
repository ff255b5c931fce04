import argparse
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
LIMIT = re.compile(r"^(\w+)(<=|>=)(\S+)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def result_line(output, bench, corner):
    """The line in which signoff sim gives a run's figures or its failure."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        return None
    return lines[0][len(prefix):]


def run_labels(output, bench, corner, at):
    """Label of each run of a sweep as signoff sim prints it ("CORNER NAME=VALUE"), in the order asked.

    signoff sim rewrites some values (0 becomes 0.0), so they are matched by number. A value without a result
    line keeps the label it was asked by, and its run fails for want of that line.
    """
    parameter, values = at.split("=", 1)
    pattern = re.compile(rf"^{re.escape(bench)} ({re.escape(corner)} {re.escape(parameter)}=(\S+)): ")
    printed = {}
    for match in map(pattern.match, output.splitlines()):
        if match:
            printed[number_key(match.group(2))] = match.group(1)
    return [printed.get(number_key(value), f"{corner} {parameter}={value}") for value in values.split(",")]


def spice_number(text):
    """Value of a SPICE number such as 0.5p, 50f or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def number_key(text):
    return f"{spice_number(text):.9g}"


def outcome(output, post_log, bench, corner):
    """Figures of one run, or the reason it gave none, and whether the run itself failed.

    A measurement that refuses its figure (error: in the post's log) is a result here. A deck that
    failed, or a run that left no line, is a failure.
    """
    line = result_line(output, bench, corner)
    if line is None:
        return {}, "no result line from signoff sim", True
    if line.startswith("the post of bench") and "error:" in line:
        reason = line.split("error:", 1)[1].split("; see ")[0].strip()
        return {}, f"refused: {reason}", False
    figures = {}
    for text in post_log.splitlines():
        match = FIGURE.match(text.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        return {}, f"failed: {line}", True
    return figures, "", False


def simulate(config, bench, corner, schematic=False, at=None, jobs=None):
    """Output of signoff sim and the post log of each run, keyed by the run's label."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    if at:
        command += ["--at", at]
    if jobs:
        command += ["-j", str(jobs)]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    spec = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    labels = run_labels(output, bench, corner, at) if at else [corner]
    logs = {}
    for label in labels:
        post = spec / label.replace(" ", "_").replace("=", "_") / "post.log"
        logs[label] = post.read_text() if post.is_file() else ""
    return output, logs


def cell(value):
    return f"{value:.4g}"


def table(results, benches, corners, by_corner):
    """Markdown table of every figure, corners across (or down with by_corner)."""
    names = []
    for bench in benches:
        seen = []
        for corner in corners:
            figures, _, _ = results.get((bench, corner), ({}, "", True))
            seen += [name for name in figures if name not in seen]
        names += [(bench, name) for name in seen]

    def entry(bench, name, corner):
        figures, reason, _ = results.get((bench, corner), ({}, "no run", True))
        if name in figures:
            return cell(figures[name])
        return reason.split(":")[0] if reason else ""

    lines = []
    if by_corner:
        lines.append("| Corner | " + " | ".join(f"{bench}.{name}" for bench, name in names) + " |")
        lines.append("|---|" + "---|" * len(names))
        for corner in corners:
            lines.append(f"| {corner} | " + " | ".join(entry(bench, name, corner) for bench, name in names) + " |")
    else:
        lines.append("| Figure | " + " | ".join(corners) + " |")
        lines.append("|---|" + "---|" * len(corners))
        for bench, name in names:
            lines.append(f"| {bench}.{name} | " + " | ".join(entry(bench, name, corner) for corner in corners) + " |")

    notes = [f"- {bench} at {corner}: {results[bench, corner][1]}" for bench in benches for corner in corners
             if results.get((bench, corner), ({}, "", True))[1]]
    if notes:
        lines += ["", "Runs without figures:", ""] + notes
    return "\n".join(lines) + "\n"


def parse_limit(text):
    """FIGURE<=BOUND or FIGURE>=BOUND."""
    match = LIMIT.match(text)
    if not match:
        raise ValueError(f"a limit reads FIGURE<=BOUND or FIGURE>=BOUND, not {text!r}")
    return match.group(1), match.group(2), float(match.group(3))


def sweep_table(results, labels, limits):
    """Worst of each limited figure over the corners at each swept value, and the largest value up to which
    every limit holds at every corner. A corner without the figure counts as a miss."""
    parameter = labels[0].split(" ", 1)[1].split("=")[0]
    values = sorted({label.split("=", 1)[1] for label in labels}, key=spice_number)

    lines = [f"| {parameter} | " + " | ".join(f"{name} {op} {bound:g}" for name, op, bound in limits) + " | Limits met |",
             "|---|" + "---|" * (len(limits) + 1)]
    allowed = None
    missed = False
    for value in values:
        corners = {}
        for (_, label), (figures, _, _) in results.items():
            corner, setting = label.split(" ", 1)
            if setting.split("=", 1)[1] == value:
                corners.setdefault(corner, {}).update(figures)

        cells = []
        met = True
        for name, op, bound in limits:
            if any(name not in figures for figures in corners.values()):
                cells.append("missing")
                met = False
                continue
            found = [(figures[name], corner) for corner, figures in corners.items()]
            worst, corner = max(found) if op == "<=" else min(found)
            cells.append(f"{cell(worst)} ({corner})")
            met = met and (worst <= bound if op == "<=" else worst >= bound)
        lines.append(f"| {value} | " + " | ".join(cells) + f" | {'yes' if met else 'no'} |")

        missed = missed or not met
        if not missed:
            allowed = value
    lines += ["", f"Largest {parameter} up to which every limit holds at every corner: {allowed or 'none'}."]
    return "\n".join(lines) + "\n", allowed


def main():
    parser = argparse.ArgumentParser(description="Run benches at corners and tabulate their figures")
    parser.add_argument("--config", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--by-corner", action="store_true")
    parser.add_argument("--strict", action="store_true", help="a refused figure fails too")
    parser.add_argument("--schematic", action="store_true", help="every cell from its schematic, none from a layout")
    parser.add_argument("--at", help="NAME=V1,V2,... swept at every corner, as signoff sim --at takes it")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time within one corner")
    parser.add_argument("--limits", nargs="+", default=[], help="FIGURE<=BOUND or FIGURE>=BOUND, judged over the sweep")
    arguments = parser.parse_args()
    limits = [parse_limit(text) for text in arguments.limits]
    if limits and not arguments.at:
        parser.error("--limits needs --at")

    results = {}
    labels = []
    for bench in arguments.benches:
        for corner in arguments.corners:
            output, logs = simulate(arguments.config, bench, corner, arguments.schematic, arguments.at, arguments.jobs)
            for label, post_log in logs.items():
                results[bench, label] = outcome(output, post_log, bench, label)
                if label not in labels:
                    labels.append(label)
                figures, reason, failed = results[bench, label]
                print(f"{bench} {label}: {reason or f'{len(figures)} figures'}", flush=True)
                if failed:
                    print(output, file=sys.stderr)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    netlists = "every cell from its schematic" if arguments.schematic else "drawn cells from their layout"
    text = f"# {arguments.title}\n\nConfiguration {arguments.config}, {netlists}.\n\n"
    text += table(results, arguments.benches, labels, arguments.by_corner)
    if limits:
        sweep, allowed = sweep_table(results, labels, limits)
        text += "\n## Worst over the corners\n\n" + sweep
        print(f"largest {arguments.at.split('=')[0]} with every limit met: {allowed or 'none'}")
    out.write_text(text)
    print(f"wrote {out}")

    failed = [key for key, (_, reason, broken) in results.items() if broken or (arguments.strict and reason)]
    if failed:
        print("FAILED: " + ", ".join(f"{bench} at {label}" for bench, label in failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
