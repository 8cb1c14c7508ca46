import pytest

from posxtal import reduce

NETLIST = """* a small extraction
.subckt cell A B VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=20u
X1 VSS G A VSS sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=20u
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=20u
X3 A n1 VSS rhigh l=40u w=0.5u
X4 n1 n2 VSS rhigh l=40u w=0.5u
X5 n2 B VSS rhigh l=20u w=0.5u
C0 n1 VSS 2e-15
C1 n2 A 1e-15
C2 A VSS 1e-15
C3 VSS A 3e-15
Rfloat0 n1 0 1e15
.ends cell
"""


def reduced(tmp_path, text=NETLIST):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    name, ports, elements = reduce.read(path)
    return reduce.reduce(name, ports, elements), elements


def test_parallel_units_become_one_instance_and_dummies_go(tmp_path):
    elements, _ = reduced(tmp_path)
    transistors = [e for e in elements if e.model == "sg13_lv_nmos"]
    assert len(transistors) == 1
    unit = transistors[0]
    assert unit.parameters["m"] == "2"
    # the swapped unit's drain area is the first unit's source area, so both terminals average 0.25p
    assert reduce.value(unit.parameters["ad"]) == pytest.approx(0.25e-12)
    assert reduce.value(unit.parameters["as"]) == pytest.approx(0.25e-12)


def test_resistor_chain_joins_and_its_capacitance_moves_to_the_ends(tmp_path):
    elements, original = reduced(tmp_path)
    resistors = [e for e in elements if e.model == "rhigh"]
    assert len(resistors) == 1
    assert sorted(resistors[0].nodes[:2]) == ["A", "B"]
    assert reduce.value(resistors[0].parameters["l"]) == pytest.approx(100e-6)
    capacitors = {tuple(sorted(e.nodes)): e.value for e in elements if e.name[0] in "Cc"}
    # 2 fF on n1 splits to A and B, 1 fF from n2 to A puts half across A and A (dropped) and half on B
    assert capacitors[("A", "VSS")] == pytest.approx(5e-15)
    assert capacitors[("B", "VSS")] == pytest.approx(1e-15)
    assert capacitors[("A", "B")] == pytest.approx(0.5e-15)
    assert not any(e.name.lower().startswith("rfloat") for e in elements)
    assert reduce.total_capacitance(elements) == pytest.approx(reduce.total_capacitance(original) - 0.5e-15)


def test_a_netlist_without_subcircuit_or_with_unknown_lines_fails(tmp_path):
    with pytest.raises(ValueError):
        reduced(tmp_path, "X0 A B VSS rhigh l=1u w=0.5u\n")
    with pytest.raises(ValueError):
        reduced(tmp_path, NETLIST.replace("C3 VSS A 3e-15", "L0 A B 1n"))


FLOATING = """* a resistor body left floating
.subckt cell A B VSS
X0 A B VSS rhigh l=40u w=0.5u
C0 body VSS 5e-15
C1 body A 2e-16
C2 body other 1e-15
C3 other VSS 4e-15
C4 A B 1e-15
Rfloat0 body 0 1e15
Rfloat1 other 0 1e15
.ends cell
"""


def test_floating_nets_fold_into_their_neighbours_capacitance_to_ground(tmp_path):
    elements, _ = reduced(tmp_path, FLOATING)
    nets = {node for e in elements for node in e.nodes}
    assert "body" not in nets and "other" not in nets
    assert not any(e.name.lower().startswith("rfloat") for e in elements)
    capacitors = {tuple(sorted(e.nodes)): e.value for e in elements if e.name[0] in "Cc"}
    assert capacitors == pytest.approx({("A", "VSS"): 2e-16, ("A", "B"): 1e-15})


def test_a_net_with_a_device_is_not_floating(tmp_path):
    elements, _ = reduced(tmp_path, FLOATING.replace("C3 other VSS 4e-15", "X1 other A VSS rhigh l=2u w=0.5u"))
    nets = {node for e in elements for node in e.nodes}
    assert "other" in nets
