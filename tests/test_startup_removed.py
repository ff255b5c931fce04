import csv
import os
import re
import shutil
import subprocess

from conftest import ROOT
from measure.function import WINDOW_US

PATCH = ROOT / "tests" / "startup_removed.patch"


def run(command, folder, environment):
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=1800)
    return result.returncode, result.stdout + result.stderr


def test_function_bench_fails_without_startup_branch(tmp_path):
    assert (ROOT / "xschem" / "lna_bias.sch").is_file(), "the bias schematic is missing"
    assert PATCH.is_file(), "the start-up patch is missing"

    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    home = tmp_path / "home"
    home.mkdir()
    environment = dict(os.environ, HOME=str(home))

    code, output = run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], copy, environment)
    assert code == 0, output
    code, output = run(["make", "views"], copy, environment)
    assert code == 0, output

    # The row fails here, so the exit status says nothing: read the figure itself
    _, output = run(["signoff", "sim", "signoff/lna.toml", "function", "--corner", "tt", "--samples", "0"],
                    copy, environment)
    folder = re.search(r"runs in (\S+)", output)
    assert folder, output
    with open(copy / folder.group(1) / "values.csv") as table:
        rows = [row for row in csv.DictReader(table) if row["row"] == "startup" and row["where"] == "tt"]
    assert len(rows) == 1, output
    assert float(rows[0]["value"]) == WINDOW_US, output
