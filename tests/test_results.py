import json
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

GM_ABOUT = "differential output current per volt of source open-circuit voltage at 729 MHz, core extracted"
README = "# IP\n\n" + results.BEGIN + "\nold table\n" + results.END + "\n\nrest\n"


def write_run(folder, table_rows, values, inputs=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"inputs": inputs or {"benches/ac.sp": "0"}}))
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    lines += table_rows
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in values))


def run(folder, readme):
    command = [sys.executable, str(ROOT / "doc" / "results.py"), str(folder), "--readme", str(readme),
               "--configuration", "signoff/lna.toml", "--named", "a test run"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_known_table(tmp_path):
    write_run(tmp_path / "run", [f"| {GM_ABOUT} | at least 30 | 35.48 | mS | sf_hot | 35.48 | 40.01 | met on the schematic |"],
              ["gm,tt,38.0562,mS,schematic", "gm,sf_hot,35.481,mS,schematic"])
    readme = tmp_path / "README.md"
    readme.write_text(README)
    result = run(tmp_path / "run", readme)
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert f"| {GM_ABOUT} (`gm`) | at least 30 mS | 38.06 mS | 35.48 mS | sf_hot | schematic | met on the schematic |" in text
    assert "old table" not in text and text.endswith("\n\nrest\n") and "Run: a test run." in text


def test_rows_sharing_a_text_keep_their_order(tmp_path):
    about = "whole IP powered up from 0 V, then transconductance of a 729 MHz tone"
    write_run(tmp_path / "run", [f"| {about} | at least 30 | 38.0 | mS | tt | 38.0 | 38.0 | met |",
                                 f"| {about} | at least 30 | 35.42 | mS | sf_hot | 35.42 | 39.96 | met |"],
              ["function_tt,tt,38.002,mS,schematic", "function,tt,38.002,mS,schematic",
               "function,sf_hot,35.421,mS,schematic"])
    readme = tmp_path / "README.md"
    readme.write_text(README)
    result = run(tmp_path / "run", readme)
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert text.index("(`function_tt`) | at least 30 mS | 38 mS | 38.0 mS | tt | schematic |") < text.index(
        "(`function`) | at least 30 mS | 38 mS | 35.42 mS | sf_hot | schematic |")


def test_unknown_row_fails(tmp_path):
    write_run(tmp_path / "run", ["| a row nobody wrote | at least 1 | 2 | mS | tt | 2 | 2 | met |"], [])
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert run(tmp_path / "run", readme).returncode != 0
    assert readme.read_text() == README


def test_netlists_are_named_per_row(tmp_path):
    write_run(tmp_path / "run", [f"| {GM_ABOUT} | at least 30 | 34.02 | mS | sf_hot | 34.02 | 39.6 | met |"],
              ["gm,tt,37.23,mS,layout", "gm,sf_hot,34.02,mS,layout"])
    readme = tmp_path / "README.md"
    readme.write_text(README)
    result = run(tmp_path / "run", readme)
    assert result.returncode == 0, result.stderr
    assert "| sf_hot | extracted | met |" in readme.read_text()

    write_run(tmp_path / "mixed", [f"| {GM_ABOUT} | at least 30 | 34.02 | mS | sf_hot | 34.02 | 39.6 | met |"],
              ["gm,tt,37.23,mS,schematic", "gm,sf_hot,34.02,mS,layout"])
    result = run(tmp_path / "mixed", readme)
    assert result.returncode == 0, result.stderr
    assert "| sf_hot | extracted and schematic | met |" in readme.read_text()


def test_own_extraction_is_named_extracted(tmp_path):
    # signoff writes "schematic" for a cell simulated from its extracted key
    write_run(tmp_path / "run", [f"| {GM_ABOUT} | at least 30 | 34.02 | mS | sf_hot | 34.02 | 39.6 | met |"],
              ["gm,tt,37.23,mS,schematic", "gm,sf_hot,34.02,mS,schematic"],
              {"build/layout/lna_core_merged.spice": "0", "benches/ac.sp": "0"})
    readme = tmp_path / "README.md"
    readme.write_text(README)
    result = run(tmp_path / "run", readme)
    assert result.returncode == 0, result.stderr
    assert "| sf_hot | extracted | met |" in readme.read_text()


def test_two_runs_share_one_table(tmp_path):
    core_about = "transconductance at 729 MHz with the core extracted and the bias from its schematic"
    write_run(tmp_path / "lna", [f"| {GM_ABOUT} | at least 30 | 34.02 | mS | sf_hot | 34.02 | 39.6 | met |"],
              ["gm,tt,37.23,mS,layout"])
    write_run(tmp_path / "lna_core", [f"| {core_about} | at least 30 | 33.46 | mS | sf_hot | 33.46 | 40.4 | met |"],
              ["core_gm,tt,37.28,mS,layout"])
    readme = tmp_path / "README.md"
    readme.write_text(README)
    command = [sys.executable, str(ROOT / "doc" / "results.py"), str(tmp_path / "lna"), str(tmp_path / "lna_core"),
               "--readme", str(readme), "--named", "a test run"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert text.count("| Figure |") == 1
    assert text.index("(`gm`)") < text.index("(`core_gm`) | at least 30 mS | 37.28 mS | 33.46 mS | sf_hot | extracted |")


def test_unknown_netlist_fails(tmp_path):
    write_run(tmp_path / "run", [f"| {GM_ABOUT} | at least 30 | 35.48 | mS | sf_hot | 35.48 | 40.01 | met |"],
              ["gm,tt,38.0562,mS,guessed"])
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert run(tmp_path / "run", readme).returncode != 0
    assert readme.read_text() == README


@pytest.mark.parametrize("damage", ["missing", "garbled", "no markers", "no report", "report without inputs"])
def test_damaged_input_fails(tmp_path, damage):
    write_run(tmp_path / "run", [f"| {GM_ABOUT} | at least 30 | 35.48 | mS | sf_hot | 35.48 | 40.01 | met |"],
              ["gm,tt,38.0562,mS,schematic"])
    readme = tmp_path / "README.md"
    readme.write_text(README)
    if damage == "missing":
        (tmp_path / "run" / "spec" / "values.csv").unlink()
    elif damage == "garbled":
        (tmp_path / "run" / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| one | two | three |\n")
    elif damage == "no report":
        (tmp_path / "run" / "report.json").unlink()
    elif damage == "report without inputs":
        (tmp_path / "run" / "report.json").write_text("{}")
    else:
        readme.write_text("# IP\n")
    assert run(tmp_path / "run", readme).returncode != 0
