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


# Core nets as the copy of the IIP2 diagnostic names them
DIAGNOSTIC_NETS = {"vdd": "vdd_ip", "vss": "0", "lop": "vdd_ip", "lon": "vdd_ip"}


def subckt_body(text, name):
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    stop = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    return lines[start], [line for line in lines[start + 1 : stop] if line.strip() and not line.startswith("*")]


def test_iip2_diagnostic_copies_the_switch_pair():
    built = ROOT / "build" / "netlist" / "lna_core.spice"
    assert built.is_file(), "build/netlist/lna_core.spice is missing; run make netlists"
    header, body = subckt_body(built.read_text(), "lna_sw")
    copy_header, copy_body = subckt_body((ROOT / "benches" / "iip2_diag.sp").read_text(), "diag_sw")
    assert copy_body == body

    ports = header.split()[2:]
    nets = set()
    for line in body:
        fields = line.split()
        if fields[0][0] in "Xx":
            model = next(n for n, field in enumerate(fields) if field.startswith("sky130_"))
            nets.update(fields[1:model])
    internal = sorted(nets - set(ports))
    copy_ports = copy_header.split()[2:]
    assert copy_ports[: len(ports)] == ports
    assert sorted(copy_ports[len(ports):]) == internal


def test_iip2_diagnostic_copies_the_core():
    copy = [line.split() for line in section("benches/iip2_diag.sp", "CORE FROM ITS LEAVES").splitlines()
            if not line.startswith("*")]
    instances = {tuple(fields[1:]) for fields in copy if fields[0][0].lower() == "x"}
    loads = {tuple(fields[1:4]) for fields in copy if fields[0][0].lower() == "c"}

    expected_instances, expected_loads = set(), set()
    for fields in core_body():
        nets = [DIAGNOSTIC_NETS.get(net, net) for net in fields[1:-1] if not net.startswith("*")]
        if fields[0][0].lower() == "x":
            if fields[-1] == "lna_sw":
                expected_instances.add(tuple(nets + ["swp", "swn", "diag_sw"]))
            else:
                expected_instances.add(tuple(nets + [fields[-1]]))
        else:
            expected_loads.add((nets[0], nets[1], fields[3]))
    assert instances == expected_instances
    assert loads == expected_loads
