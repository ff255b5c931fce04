import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

FINGERS = """* NGSPICE file created from core.ext
.subckt core a b g vss
X0 a g mid vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.6 as=0.75 ps=5.3 w=5 l=0.18
X1 mid g a vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X2 a g mid vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X3 mid g a vss
+ sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.6 as=0.75 ps=5.3 w=5 l=0.18
X4 b mid sky130_fd_pr__cap_mim_m3_1 l=28.8 w=28.8
C0 a vss 1.25f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_alternating_fingers_become_one_device():
    text, before, after = merge(FINGERS)
    assert (before, after) == (4, 1)
    mos = [tokens for tokens in devices(text) if "nfet" in tokens[5]][0]
    assert mos[1:5] == ["a", "g", "mid", "vss"]
    values = params(mos)
    assert float(values["w"]) == 20
    assert int(values["nf"]) == 4
    # a: 1.5 + 0.75 + 0.75 + 0.75, mid: 0.75 + 0.75 + 0.75 + 1.5
    assert float(values["ad"]) == pytest.approx(3.75)
    assert float(values["as"]) == pytest.approx(3.75)
    assert float(values["pd"]) == pytest.approx(26.5)


def test_capacitors_kept_and_ports_reordered():
    text, _, _ = merge(FINGERS, ["vss", "g", "b", "a"])
    assert text.splitlines()[0] == ".subckt core vss g b a"
    assert "X4 b mid sky130_fd_pr__cap_mim_m3_1 l=28.8 w=28.8" in text
    assert "C0 a vss 1.25f" in text


@pytest.mark.parametrize("first, second", [("g", "h"), ("h", "g")])
def test_fingers_on_other_gates_stay_apart(first, second):
    text = (".subckt core a g h vss\n"
            f"X0 a {first} vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n"
            f"X1 a {second} vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15\n"
            f"X2 vss {first} a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n"
            ".ends\n")
    merged, before, after = merge(text)
    assert (before, after) == (3, 2)
    by_gate = {tokens[2]: params(tokens) for tokens in devices(merged)}
    assert int(by_gate[first]["nf"]) == 2
    assert int(by_gate[second]["nf"]) == 1
    assert float(by_gate[second]["as"]) == 3


@pytest.mark.parametrize("text", [
    ".subckt core a g vss\nX0 a g vss vss ad=1 w=5 l=0.15\n.ends\n",
    ".subckt core a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l\n.ends\n",
    ".subckt core a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=five l=0.15\n.ends\n",
    ".subckt core a g vss\nX0 a g vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n.ends\n",
    ".subckt core a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends\n",
    ".subckt core a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n",
    ".subckt core a g vss\nR0 a g 10\n.ends\n",
    "",
])
def test_garbled_or_missing_input_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_ports_must_be_the_schematic_ones():
    with pytest.raises(NetlistError):
        merge(FINGERS, ["a", "b", "g", "vdd"])


def test_spice_suffixes_are_read():
    text = (".subckt core a g vss\n"
            "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=2.5k pd=1meg as=1 ps=4 w=5 l=150m\n"
            ".ends\n")
    values = params(devices(merge(text)[0])[0])
    assert float(values["ad"]) == 2500
    assert float(values["pd"]) == 1e6
    assert float(values["l"]) == 0.15


def test_dummies_on_one_rail_are_left_out():
    text = (".subckt core a g vss\n"
            "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n"
            "X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n"
            ".ends\n")
    merged, before, after = merge(text)
    assert (before, after) == (2, 1)
    assert devices(merged)[0][:5] == ["X1", "a", "g", "vss", "vss"]


def test_floating_marks_dropped_and_bad_capacitors_refused():
    text = ".subckt core a vss\nC0 a vss 5.4f **FLOATING\n.ends\n"
    assert "C0 a vss 5.4f\n" in merge(text)[0]
    with pytest.raises(NetlistError):
        merge(".subckt core a vss\nC0 a vss\n.ends\n")
