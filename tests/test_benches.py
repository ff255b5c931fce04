import pytest

from conftest import ROOT, section

LOADED = ["ac", "noise", "dc", "loops", "spread", "iip2", "iip2_diag", "iip2_two_tone", "iip3", "function",
          "stability"]

# Core nets as the loop copy of the stability bench names them
LOOP_NETS = {"rfin": "gate", "vdd": "vdd_loop", "vss": "0", "outp": "loop_outp", "outn": "loop_outn",
             "lop": "vdd_loop", "lon": "vdd_loop"}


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


def test_stability_loop_copies_the_core():
    loop = [line.split() for line in section("benches/stability.sp", "RF LOOP, INPUT OPEN").splitlines()
            if not line.startswith("*")]
    instances = {tuple(fields[1:]) for fields in loop if fields[0][0].lower() == "x"}
    loads = {(fields[1], fields[2], fields[3]) for fields in loop if fields[0][0].lower() == "c"}

    expected_instances = set()
    expected_loads = set()
    for fields in core_body():
        kind = fields[0][0].lower()
        if kind == "x":
            nets = [LOOP_NETS.get(net, net) for net in fields[1:-1]]
            if fields[-1] == "lna_inv":
                nets[2] = "fb"
            expected_instances.add(tuple(nets + [fields[-1]]))
        elif kind == "c":
            expected_loads.add((LOOP_NETS.get(fields[1], fields[1]), LOOP_NETS.get(fields[2], fields[2]), fields[3]))
        else:
            raise AssertionError(f"lna_core holds {fields[0]}, which the stability bench does not copy")

    assert expected_instances <= instances
    assert loads == expected_loads
