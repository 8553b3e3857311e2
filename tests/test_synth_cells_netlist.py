import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"

PORTS = {
    "pointer": "VDD VSS CLK RSTB SAFE LOAD HALF I0 I1 I2 I3 C0 C1 C2 C3 S0 S1 S2 S3 S4 S5 S6 S7",
    "mux": "VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 S0 S1 S2 S3 S4 S5 S6 S7 OUT",
    "toggle": "VDD VSS CLK RSTB OUT QUARTER HALF LOAD",
    "synthesizer": "VDD VSS RSTB SAFE P0 P1 P2 P3 P4 P5 P6 P7 I0 I1 I2 I3 C0 C1 C2 C3 CLK_OUT QUARTER",
}
INPUTS = {
    "pointer": {"vdd", "vss", "clk", "rstb", "safe", "load", "half", "i0", "i1", "i2", "i3", "c0", "c1", "c2", "c3"},
    "mux": {"vdd", "vss"} | {f"p{k}" for k in range(8)} | {f"s{k}" for k in range(8)},
    "toggle": {"vdd", "vss", "clk", "rstb"},
}


def subcircuits(name):
    text = (SPICE / f"{name}.sp").read_text()
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends (\S+)", text):
        assert match.group(1) == match.group(4)
        found[match.group(1)] = (match.group(2).split(), match.group(3))
    return text, found


def elements(body):
    for line in body.splitlines():
        if line and line[0] not in "*.+":
            parts = re.split(r"\s+[$;]\s*", line, maxsplit=1)
            yield parts[0], parts[1] if len(parts) > 1 else ""


def nets_of(body):
    driven, loaded = set(), set()
    for element, _ in elements(body):
        fields = element.split()
        if fields[0][0] in "Xx":
            driven.update(fields[1:-1])
        elif fields[0][0] in "Nn":
            driven.update(fields[1:5])
        elif fields[0][0] in "Cc":
            loaded.add(fields[1])
    return driven, loaded


@pytest.mark.parametrize("name", sorted(PORTS))
def test_block_file_holds_its_subcircuit_with_the_team_ports(name):
    text, found = subcircuits(name)
    assert found[name][0] == PORTS[name].split()
    assert all(helper == name or helper.startswith(name + "_") for helper in found)
    for banned in (".include", ".model", ".param", ".title"):
        assert banned not in text.lower()


@pytest.mark.parametrize("name", sorted(PORTS))
def test_no_internal_net_is_a_port_in_another_case(name):
    _, found = subcircuits(name)
    for ports, body in found.values():
        by_case = {port.lower(): port for port in ports}
        driven, _ = nets_of(body)
        clashes = [net for net in driven if net.lower() in by_case and net != by_case[net.lower()]]
        assert not clashes


@pytest.mark.parametrize("name", ["pointer", "mux", "toggle"])
def test_devices_are_kit_transistors_with_a_reason(name):
    _, found = subcircuits(name)
    for _, body in found.values():
        for element, comment in elements(body):
            fields = element.split()
            assert fields[0][0] in "NXC", element
            if fields[0][0] == "N":
                assert fields[5] in ("nmos_lvt", "pmos_lvt"), element
                assert comment and "fin" in comment, element
            if fields[0][0] == "C":
                assert fields[2] == "VSS" and fields[3] == "{cwire}", element


@pytest.mark.parametrize("name", ["pointer", "mux", "toggle"])
def test_every_local_net_has_a_wire_load(name):
    _, found = subcircuits(name)
    for helper, (ports, body) in found.items():
        driven, loaded = nets_of(body)
        local = {net for net in driven if net not in ports}
        if helper == name:
            local |= {port for port in ports if port.lower() not in INPUTS[name]}
        assert local <= loaded, sorted(local - loaded)
        assert len(set(loaded)) == sum(1 for element, _ in elements(body) if element[0] == "C")


def test_parent_holds_the_three_leaves_on_their_supply_filter_and_wire_loads():
    _, found = subcircuits("synthesizer")
    _, body = found["synthesizer"]
    cells = [element.split() for element, _ in elements(body) if element[0] == "X"]
    assert sorted(fields[-1] for fields in cells) == ["mux", "pointer", "toggle"]
    assert all(fields[1:3] == ["vcells", "VSS"] for fields in cells)
    resistors = [element.split() for element, _ in elements(body) if element[0] == "R"]
    assert [fields[1:3] for fields in resistors] == [["VDD", "vcells"]]
    filters = [element.split() for element, _ in elements(body) if element[0] == "C" and "vcells" in element.split()]
    assert [fields[1:3] for fields in filters] == [["vcells", "VSS"]]
    assert all(element[0] in "XRC" for element, _ in elements(body))
