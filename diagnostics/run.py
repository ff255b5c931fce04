import argparse
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def result_line(output, bench, corner):
    """The line in which signoff sim gives a run's figures or its failure."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        return None
    return lines[0][len(prefix):]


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


def simulate(config, bench, corner, schematic=False):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    name = Path(config).stem
    post = Path("build/signoff") / f"{name}.sim.{bench}" / "spec" / bench / corner / "post.log"
    return output, post.read_text() if post.is_file() else ""


def cell(value):
    return f"{value:.4g}"


def table(results, benches, corners, by_corner):
    """Markdown table of every figure, corners across (or down with by_corner)."""
    names = []
    for bench in benches:
        seen = []
        for corner in corners:
            figures, _, _ = results[bench, corner]
            seen += [name for name in figures if name not in seen]
        names += [(bench, name) for name in seen]

    def entry(bench, name, corner):
        figures, reason, _ = results[bench, corner]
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
             if results[bench, corner][1]]
    if notes:
        lines += ["", "Runs without figures:", ""] + notes
    return "\n".join(lines) + "\n"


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
    arguments = parser.parse_args()

    results = {}
    for bench in arguments.benches:
        for corner in arguments.corners:
            output, post_log = simulate(arguments.config, bench, corner, arguments.schematic)
            results[bench, corner] = outcome(output, post_log, bench, corner)
            figures, reason, failed = results[bench, corner]
            print(f"{bench} {corner}: {reason or f'{len(figures)} figures'}", flush=True)
            if failed:
                print(output, file=sys.stderr)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    netlists = "every cell from its schematic" if arguments.schematic else "drawn cells from their layout"
    text = f"# {arguments.title}\n\nConfiguration {arguments.config}, {netlists}.\n\n"
    out.write_text(text + table(results, arguments.benches, arguments.corners, arguments.by_corner))
    print(f"wrote {out}")

    failed = [key for key, (_, reason, broken) in results.items() if broken or (arguments.strict and reason)]
    if failed:
        print("FAILED: " + ", ".join(f"{bench} at {corner}" for bench, corner in failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
