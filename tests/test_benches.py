import pytest

from conftest import ROOT, section

LOADED = ["ac", "noise", "dc", "loops", "spread", "iip2", "iip2_diag", "iip2_two_tone", "iip3", "function",
          "supply_step", "burst", "stability", "pad_allowance", "model_blocker"]

# Core nets as the schematic copy of the stability diagnostic names them
LOOP_NETS = {"rfin": "gate", "lop": "vdd", "lon": "vdd"}
WIRED_NETS = ["rfin", "x", "ip", "in", "outp", "outn", "sense_a", "sense_b"]


def core_netlist():
    for path in (ROOT / "netlist" / "lna_core.spice", ROOT / "build" / "netlist" / "lna_core.spice"):
        if path.is_file():
            return path.read_text()
    raise AssertionError("no lna_core netlist")


def core_body():
    lines = core_netlist().splitlines()
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt lna_core "))
    stop = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    return [line.split() for line in lines[start + 1 : stop] if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("bench", LOADED)
def test_every_bench_loads_the_outputs_alike(bench):
    assert section(f"benches/{bench}.sp", "TIA LOAD") == section("benches/ac.sp", "TIA LOAD")


def schematic_copy():
    lines = section("benches/stability_schematic.sp", "CORE FROM ITS LEAVES").splitlines()
    return [line.split() for line in lines if line.strip() and line[0] not in "*."]


def test_stability_diagnostic_copies_the_core():
    instances = {tuple(fields[1:]) for fields in schematic_copy() if fields[0][0].lower() == "x"}
    expected = set()
    for fields in core_body():
        if fields[0][0].lower() != "x":
            raise AssertionError(f"lna_core holds {fields[0]}, which the stability diagnostic does not copy")
        nets = [LOOP_NETS.get(net, net) for net in fields[1:-1]]
        if fields[-1] == "lna_inv":
            nets[2] = "fb"
        expected.add(tuple(nets + [fields[-1]]))
    assert expected <= instances


def extracted_loads():
    """Capacitance of each net of the drawn core over its C lines, leaving out those across a MIM capacitor."""
    path = ROOT / "build" / "layout" / "lna_core_merged.spice"
    assert path.is_file(), "build/layout/lna_core_merged.spice is missing; run make extract"
    lines = [line.split() for line in path.read_text().splitlines()]
    plates = {frozenset(fields[1:3]) for fields in lines
              if fields and fields[0][0] in "Xx" and any(field.startswith("sky130_fd_pr__cap_mim") for field in fields)}
    scale = {"f": 1e-15, "p": 1e-12}
    loads = dict.fromkeys(WIRED_NETS, 0.0)
    for fields in lines:
        if fields and fields[0][0] in "Cc" and frozenset(fields[1:3]) not in plates:
            value = fields[3]
            farad = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
            for net in set(fields[1:3]) & set(loads):
                loads[net] += farad
    return loads


def test_stability_diagnostic_wire_loads_follow_the_extraction():
    loads = {fields[1]: float(fields[3].removesuffix("f")) * 1e-15
             for fields in schematic_copy() if fields[0][0].lower() == "c"}
    assert all(fields[2] == "vss" for fields in schematic_copy() if fields[0][0].lower() == "c")
    expected = {LOOP_NETS.get(net, net): value for net, value in extracted_loads().items()}
    assert sorted(loads) == sorted(expected)
    for net, value in expected.items():
        assert value > 0, f"no extracted capacitance on {net}"
        assert loads[net] == pytest.approx(value, abs=0.06e-15), net


def test_iip2_diagnostic_feeds_the_drawn_switches():
    """The DC feeds reach the switch sources of the drawn core by the names its layout labels."""
    path = ROOT / "build" / "layout" / "lna_core_merged.spice"
    assert path.is_file(), "build/layout/lna_core_merged.spice is missing; run make extract"
    switches = [line.split() for line in path.read_text().splitlines()
                if line.startswith("X") and "nfet" in line and " w=800 " in line]
    sources = {fields[3] for fields in switches} | {fields[1] for fields in switches}
    assert {"xsw_swp", "xsw_swn"} <= sources
    feeds = [line.split() for line in section("benches/iip2_diag.sp", "SWITCH DC").splitlines()
             if line.startswith("XPfeed_")]
    assert sorted(fields[1] for fields in feeds) == ["xdut.xcore.xsw_swn", "xdut.xcore.xsw_swp"]


def test_blocker_bench_holds_the_switches_as_the_iip2_diagnostic_does():
    assert section("benches/model_blocker.sp", "SWITCH DC") == section("benches/iip2_diag.sp", "SWITCH DC")


@pytest.mark.parametrize("bench", ["iip2", "ac"])
def test_tia_copies_follow_their_benches(bench):
    """The copies differ in their title, the TIA source and the switch operating point alone."""
    copy = (ROOT / "benches" / f"{bench}_tia.sp").read_text().splitlines()
    product = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    if "* SWITCH OPERATING POINT" in copy:
        start = copy.index("* SWITCH OPERATING POINT")
        stop = next(n for n in range(start, len(copy)) if not copy[n].strip())
        copy = copy[: start - 1] + copy[stop + 1 :]
    source = copy.index(".param vtia = 0.6")
    assert copy[source + 1] == "Vtia vtia 0 {vtia}"
    copy[source : source + 2] = ["Vtia vtia 0 0.6"]
    assert copy[0].startswith(product[0] + ", ")
    assert copy[1:] == product[1:]
