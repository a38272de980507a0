# ----------------------------------------------------------------------------
# test_device_row.py : tests of the interdigitated device row
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from fusedcells import cells
from fusedcells.primitives import device_row
from fusedcells.primitives.device_row import RowSpec

SPEC = RowSpec(kind="nfet_01v8", w=2.0, l=0.5, pattern="ABBA", fingers=2, sources=(("A", "S"), ("B", "S")))


# fingers and nets

def test_one_instance_per_finger_and_dummies():
    row = device_row.build(SPEC)
    names = [device.name for device in row.circuit.devices]
    assert len([n for n in names if n.startswith("A_")]) == 4
    assert len([n for n in names if n.startswith("B_")]) == 4
    assert sorted(n for n in names if n.startswith("dummy")) == ["dummy_left", "dummy_right"]


def test_dummies_are_shorted_to_the_end_source():
    row = device_row.build(SPEC)
    for device in row.circuit.devices:
        if device.name.startswith("dummy"):
            assert device.d == device.g == device.s == "S"


def test_pattern_order_sets_drains():
    row = device_row.build(replace(SPEC, pattern="ABAB"))
    order = [device.d for device in row.circuit.devices if not device.name.startswith("dummy")]
    assert order == ["DA", "DA", "DB", "DB", "DA", "DA", "DB", "DB"]


def test_separate_sources_break_the_diffusion():
    shared = device_row.build(SPEC)
    separate = device_row.build(replace(SPEC, sources=()))
    assert len(shared.stripes) == 1
    assert len(separate.stripes) == 3


def test_gate_area_by_hand():
    spec = replace(SPEC, fingers=4)
    row = device_row.build(spec)
    fingers = len(spec.pattern) * spec.fingers + 2
    assert row.canvas.gate_area() == pytest.approx(fingers * spec.w * spec.l)


def test_ports_and_name():
    assert SPEC.ports == ["DA", "GA", "S", "DB", "GB", "B"]
    assert SPEC.cell_name() == "row_n_abba_f2_w2l0p5_sab"
    assert replace(SPEC, sources=()).cell_name() == "row_n_abba_f2_w2l0p5"


@pytest.mark.parametrize("spec", cells.ROWS, ids=lambda spec: spec.cell_name())
def test_signed_off_rows_build(spec):
    row = device_row.build(spec)
    assert set(row.canvas.pins) == set(spec.ports)


# refused specs

@pytest.mark.parametrize("change, message", [
    ({"fingers": 3}, "even number"),
    ({"fingers": 0}, "even number"),
    ({"fingers": True}, "even number"),
    ({"pattern": "AAAA", "sources": ()}, "two or more devices"),
    ({"pattern": "abba", "sources": ()}, "capital letters"),
    ({"pattern": "", "sources": ()}, "capital letters"),
    ({"pattern": "A-B", "sources": ()}, "capital letters"),
    ({"w": 0.3}, "below the smallest"),
    ({"l": 0.1}, "below the smallest"),
    ({"sources": (("C", "S"),)}, "not in the pattern"),
])
def test_bad_spec_refused(change, message):
    with pytest.raises(ValueError, match=message):
        device_row.build(replace(SPEC, **change))


def test_unknown_kind_refused():
    with pytest.raises(ValueError, match="unknown device kind 'nokit_fet'"):
        device_row.build(replace(SPEC, kind="nokit_fet"))


# net overrides

def test_drain_and_gate_overrides_make_a_shorted_device():
    spec = RowSpec(kind="nfet_01v8_lvt", w=1.0, l=0.15, pattern="XMMY", fingers=2,
                   sources=(("M", "A"), ("X", "A"), ("Y", "Z")), drains=(("M", "Z"), ("X", "A"), ("Y", "Z")),
                   gates=(("M", "EN"), ("X", "ENB"), ("Y", "ENB")), name="row_override_case")
    row = device_row.build(spec)
    assert row.name == "row_override_case"
    assert row.circuit.ports == ["Z", "EN", "A", "ENB", "B"]
    for device in row.circuit.devices:
        if device.name.startswith("X"):
            assert (device.d, device.g, device.s) == ("A", "ENB", "A")
        elif device.name.startswith("M"):
            assert (device.d, device.g, device.s) == ("Z", "EN", "A")
    assert sorted(net for net, shapes in row.canvas.pins.items() for metal, _ in shapes if metal == "met2") \
        == ["A", "EN", "ENB", "Z"]


@pytest.mark.parametrize("change", [dict(drains=(("C", "DC"),)), dict(gates=(("C", "GC"),)),
                                    dict(gates=(("A", "B"),))])
def test_overrides_of_unknown_devices_or_the_body_are_refused(change):
    with pytest.raises(ValueError):
        device_row.build(replace(SPEC, **change))


def test_a_body_other_than_b_is_named():
    assert device_row.build(replace(SPEC, body="VSS")).name == SPEC.cell_name() + "_bvss"


def test_a_gate_net_that_is_also_a_drain_gets_both_buses():
    row = device_row.build(replace(SPEC, gates=(("B", "DA"),)))
    buses = sorted(box[1] for metal, box in row.canvas.pins["DA"] if metal == "met2")
    assert len(buses) == 2 and buses[0] < buses[1]
