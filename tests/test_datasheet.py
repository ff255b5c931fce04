import json
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

GM_ABOUT = "differential output current per volt of source open-circuit voltage at 729 MHz, core extracted"
README = "# IP\n\n" + datasheet.BEGIN + "\nold table\n" + datasheet.END + "\n\nrest\n"


def write_run(folder, table_rows, values, inputs=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"inputs": inputs or {"benches/ac.sp": "0"}}))
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    lines += table_rows
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in values))


def run(folder, readme):
    command = [sys.executable, str(ROOT / "doc" / "datasheet.py"), str(folder), "--readme", str(readme),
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
    command = [sys.executable, str(ROOT / "doc" / "datasheet.py"), str(tmp_path / "lna"), str(tmp_path / "lna_core"),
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


# DATASHEET
MIN_ROW = {"name": "gm", "min": 30, "unit": "mS"}
MAX_ROW = {"name": "s11", "max": -8, "unit": "dB"}


@pytest.mark.parametrize("values", [[34.02, 37.2], [37.2, 34.02]])
def test_worst_and_margin_in_both_orders(values):
    assert datasheet.worst(values, MIN_ROW) == 34.02
    assert datasheet.margin(34.02, MIN_ROW) == pytest.approx(4.02)
    high = [-v / 4 for v in values]
    assert datasheet.worst(high, MAX_ROW) == pytest.approx(-8.505)
    assert datasheet.margin(-8.505, MAX_ROW) == pytest.approx(0.505)
    assert datasheet.margin(-7.5, MAX_ROW) == pytest.approx(-0.5)


def lna_run(folder, values, model_figures=None):
    """A run of signoff/lna.toml: every row in the table, the given values, and the model's printout."""
    corners, rows = datasheet.spec_rows("signoff/lna.toml")
    table = [f"| {row['about']} | limit | 1 | {row.get('unit', '')} | tt | 1 | 1 | met |" for row in rows]
    write_run(folder, table, values, {"build/layout/lna_core_merged.spice": "0"})
    report = json.loads((folder / "report.json").read_text())
    (folder / "report.json").write_text(json.dumps(dict(report, verdict="OPEN")))
    printed = model_figures or {name: 1.0 for name, _ in datasheet.MODEL_FIGURES}
    for corner in corners:
        log = folder / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
    return corners


def test_rows_table_known_answer(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lna_run(tmp_path / "lna", ["gm,tt,37.23,mS,schematic", "gm,sf_hot,34.02,mS,schematic",
                               "gm_mismatch,tt sample 1,35.9,mS,schematic", "gm_mismatch,tt sample 2,35.14,mS,schematic",
                               "model_gm,tt,36.85,mS,schematic", "headroom_low_supply,ff_hot vdd=1.62,99.07,mV,schematic"])
    lines = datasheet.rows_table(tmp_path / "lna", "signoff/lna.toml")
    gm = next(line for line in lines if line.startswith("| `gm` |"))
    cells = [cell.strip() for cell in gm.strip("|").split("|")]
    assert cells[1] == "at least 30 mS"
    assert cells[2] == "37.23" and cells[5] == "34.02"
    assert cells[-4:] == ["34.02", "4.02", "extracted", "met"]
    mismatch = next(line for line in lines if line.startswith("| `gm_mismatch` |"))
    assert "| 35.14 (2 samples) |" in mismatch
    model_gm = next(line for line in lines if line.startswith("| `model_gm` |"))
    assert "| model | met |" in model_gm
    assert any(line.startswith("| `iip3` (stretch) |") for line in lines)
    low_supply = next(line for line in lines if line.startswith("| `headroom_low_supply` |"))
    assert "| 99.07 (vdd=1.62) |" in low_supply


def test_rows_table_refuses_an_unknown_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lna_run(tmp_path / "lna", ["gm,tt,37.23,mS,schematic", "gm,nowhere,34.02,mS,schematic"])
    with pytest.raises(datasheet.ResultsError, match="nowhere"):
        datasheet.rows_table(tmp_path / "lna", "signoff/lna.toml")


def test_model_table_reads_every_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = {name: float(n) for n, (name, _) in enumerate(datasheet.MODEL_FIGURES)}
    corners = lna_run(tmp_path / "lna", [], figures)
    lines = datasheet.model_table(tmp_path / "lna", corners)
    assert lines[0] == "| Figure | " + " | ".join(corners) + " |"
    assert lines[2] == "| g1, mS | " + " | ".join(["0"] * len(corners)) + " |"
    assert lines[-1].startswith("| model IIP3, dBm | 10 |")


def test_model_table_refuses_a_missing_figure_or_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = lna_run(tmp_path / "short", [], {"gm_ms": 36.8})
    with pytest.raises(datasheet.ResultsError, match="no g1_ms"):
        datasheet.model_table(tmp_path / "short", corners)
    lna_run(tmp_path / "whole", [])
    with pytest.raises(datasheet.ResultsError, match="missing"):
        datasheet.model_table(tmp_path / "whole", corners + ["slow_hot"])


def template(folder, markers=("run", "rows", "model", "plots")):
    for name, _ in datasheet.PLOTS:
        (folder / name).write_bytes(b"\x89PNG")
    text = "# Datasheet\n\n" + "\n\n".join(datasheet.MARKER.format(marker) for marker in markers) + "\n"
    path = folder / "datasheet.in.md"
    path.write_text(text)
    return path


def test_datasheet_replaces_every_marker(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lna_run(tmp_path / "lna", ["gm,tt,37.23,mS,schematic"])
    text = datasheet.datasheet_text(template(tmp_path), [tmp_path / "lna"], "a test run")
    assert text.startswith("<!-- generated by doc/datasheet.py")
    assert "<!-- generated: " not in text
    assert "from a test run." in text and "SIGNOFF OPEN" in text
    assert "![layout of the core](lna_core_layout.png)" in text


@pytest.mark.parametrize("damage", ["marker", "plot", "verdict"])
def test_datasheet_refuses_damage(tmp_path, monkeypatch, damage):
    monkeypatch.chdir(ROOT)
    lna_run(tmp_path / "lna", ["gm,tt,37.23,mS,schematic"])
    path = template(tmp_path, ("run", "rows", "plots") if damage == "marker" else ("run", "rows", "model", "plots"))
    if damage == "plot":
        (tmp_path / "datasheet_nf.png").unlink()
    if damage == "verdict":
        (tmp_path / "lna" / "report.json").write_text(json.dumps({"inputs": {}}))
    with pytest.raises(datasheet.ResultsError):
        datasheet.datasheet_text(path, [tmp_path / "lna"], "a test run")
