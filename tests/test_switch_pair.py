# ----------------------------------------------------------------------------
# test_switch_pair.py : tests of switch pairs and transmission gates
# ----------------------------------------------------------------------------

from collections import defaultdict

import pytest

from fusedcells import cells
from fusedcells.primitives import switch_pair
from fusedcells.primitives.switch_pair import GateSpec, SwitchSpec

PAIR = SwitchSpec(kind="nfet_01v8_lvt", w=2.0, l=0.15, fingers=4)
GATE = GateSpec(w=2.0, fingers_n=4, fingers_p=8)


def width_by(circuit, key):
    """Total drawn width per key of each device, dummies at the row ends left out."""
    total = defaultdict(float)
    for device in circuit.devices:
        if "dummy" in device.name:
            continue
        total[key(device)] += device.w
    return dict(total)


# ----------------------------------------------------------------------------
# Switch pair
# ----------------------------------------------------------------------------

def test_pair_ports():
    pair = switch_pair.build(PAIR)
    assert pair.circuit.ports == ["DA", "GA", "S", "DB", "GB", "B"]


@pytest.mark.parametrize("fingers, pattern", [(4, "ABBA"), (12, "ABBA"), (2, "AB"), (6, "AB")])
def test_pair_fingers_and_pattern(fingers, pattern):
    spec = SwitchSpec(kind="pfet_01v8_lvt", w=4.0, l=0.35, fingers=fingers)
    assert spec.row().pattern == pattern
    pair = switch_pair.build(spec)
    widths = width_by(pair.circuit, lambda device: (device.d, device.g, device.s))
    assert widths == {("DA", "GA", "S"): 4.0 * fingers, ("DB", "GB", "S"): 4.0 * fingers}


@pytest.mark.parametrize("fingers", [0, 3, 5, True, 4.0])
def test_pair_rejects_odd_or_odd_typed_fingers(fingers):
    with pytest.raises(ValueError):
        switch_pair.build(SwitchSpec(kind="nfet_01v8_lvt", w=2.0, l=0.15, fingers=fingers))


def test_pair_rejects_short_pfet_lvt():
    with pytest.raises(ValueError):
        switch_pair.build(SwitchSpec(kind="pfet_01v8_lvt", w=4.0, l=0.3, fingers=4))


def test_pair_rejects_unknown_kind():
    with pytest.raises(ValueError):
        switch_pair.build(SwitchSpec(kind="nokit_fet", w=2.0, l=0.15, fingers=4))


def test_signed_off_sizes_have_distinct_names():
    names = [spec.cell_name() for spec in cells.SWITCHES] + [spec.cell_name() for spec in cells.GATES]
    assert len(set(names)) == len(names)


def test_switch_pfets_keep_the_lvt_length():
    for spec in cells.SWITCHES + cells.GATES:
        if isinstance(spec, SwitchSpec):
            if spec.kind.startswith("pfet"):
                assert spec.l >= 0.35
        else:
            assert spec.l_p >= 0.35


# ----------------------------------------------------------------------------
# Transmission gate
# ----------------------------------------------------------------------------

def test_gate_ports():
    gate = switch_pair.build_gate(GATE)
    assert gate.circuit.ports == ["A", "Z", "EN", "ENB", "VDD", "VSS"]


def test_gate_main_devices_join_a_and_z():
    gate = switch_pair.build_gate(GATE)
    widths = width_by(gate.circuit, lambda device: (device.kind, device.g, frozenset((device.d, device.s)), device.b))
    assert widths[("nfet_01v8_lvt", "EN", frozenset(("A", "Z")), "VSS")] == pytest.approx(8.0)
    assert widths[("pfet_01v8_lvt", "ENB", frozenset(("A", "Z")), "VDD")] == pytest.approx(16.0)


def test_gate_dummies_are_half_size_on_both_sides_with_the_opposite_gate():
    gate = switch_pair.build_gate(GATE)
    widths = width_by(gate.circuit, lambda device: (device.kind, device.g, device.d, device.s))
    for kind, main, other, main_width in (("nfet_01v8_lvt", "EN", "ENB", 8.0), ("pfet_01v8_lvt", "ENB", "EN", 16.0)):
        for node in ("A", "Z"):
            assert widths[(kind, other, node, node)] == pytest.approx(main_width / 2)
    shorted = [device for device in gate.circuit.devices if device.d == device.s and "dummy" not in device.name]
    assert all(device.l == (0.15 if device.kind.startswith("n") else 0.35) for device in shorted)


@pytest.mark.parametrize("fingers_n, fingers_p", [(2, 8), (4, 6), (6, 8)])
def test_gate_needs_fingers_in_fours(fingers_n, fingers_p):
    with pytest.raises(ValueError, match="multiple of 4"):
        switch_pair.build_gate(GateSpec(w=2.0, fingers_n=fingers_n, fingers_p=fingers_p))


def test_gate_rejects_swapped_kinds():
    with pytest.raises(ValueError, match="nfet and a pfet"):
        switch_pair.build_gate(GateSpec(w=2.0, n_kind="pfet_01v8_lvt", p_kind="nfet_01v8_lvt"))


def test_gate_rows_buses_line_up():
    gate = switch_pair.build_gate(GATE)
    for net in ("A", "Z", "EN", "ENB"):
        shapes = gate.canvas.pins[net]
        assert {(metal, box[1], box[3]) for metal, box in shapes} == {(shapes[0][0], shapes[0][1][1], shapes[0][1][3])}
