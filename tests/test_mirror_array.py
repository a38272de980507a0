# ----------------------------------------------------------------------------
# test_mirror_array.py : tests of the cascoded mirror-array generator
# ----------------------------------------------------------------------------

from collections import Counter
from dataclasses import replace
from fractions import Fraction

import klayout.db as kdb
import pytest

from fusedcells import cells, tech
from fusedcells.primitives import mirror_array
from fusedcells.views import netlist_text

SPEC = cells.N_ARRAY
MIRROR_FINGERS = ("ma", "mb")
CASCODE_FINGERS = ("ca", "cb")


@pytest.fixture(scope="module")
def array():
    return mirror_array.build(SPEC)


def split_instance(name):
    """Device, grid cell and finger of an instance such as DN_r1c4_ma."""
    return tuple(name.rsplit("_", 2))


def active_fingers(circuit, device):
    return [mos for mos in circuit.devices if split_instance(mos.name)[0] == device]


def layer_region(canvas, layer):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.index(layer)))


# schematic against the drawing

def test_one_instance_per_drawn_gate(array):
    gates = layer_region(array.canvas, tech.POLY) & layer_region(array.canvas, tech.DIFF)
    gates.merge()
    drawn = Counter(round(gate.bbox().width() * tech.DBU, 3) for gate in gates.each())
    assert drawn == Counter(mos.l for mos in array.circuit.devices)


@pytest.mark.parametrize("device", SPEC.devices, ids=lambda device: device.name)
def test_instances_per_device(array, device):
    names = [mos.name for mos in array.circuit.devices if mos.name.startswith(f"{device.name}_")]
    assert len(names) == 4 * device.units


@pytest.mark.parametrize("device", SPEC.devices, ids=lambda device: device.name)
def test_unit_has_two_mirror_and_two_cascode_fingers(array, device):
    units = {}
    for mos in active_fingers(array.circuit, device.name):
        _, cell, finger = split_instance(mos.name)
        units.setdefault(cell, []).append(finger)
    assert len(units) == device.units
    for fingers in units.values():
        assert sorted(fingers) == sorted(MIRROR_FINGERS + CASCODE_FINGERS)


# gate nets

@pytest.mark.parametrize("device", SPEC.devices, ids=lambda device: device.name)
def test_mirror_gates_on_reference(array, device):
    for mos in active_fingers(array.circuit, device.name):
        if split_instance(mos.name)[2] in MIRROR_FINGERS:
            assert mos.g == SPEC.reference, mos.name


@pytest.mark.parametrize("device", SPEC.devices, ids=lambda device: device.name)
def test_cascode_gates_on_own_bias(array, device):
    for mos in active_fingers(array.circuit, device.name):
        if split_instance(mos.name)[2] in CASCODE_FINGERS:
            assert mos.g == device.cascode_gate, mos.name


def test_pump_cascode_biases():
    biases = {device.name: device.cascode_gate for device in SPEC.devices}
    assert biases == {"REF": "CAS", "FEED": "CAS", "DN": "CAS", "DNSU": "CASSU"}


# one finger per netlist instance

def test_netlist_instances_are_single_fingers(array):
    text = netlist_text(array.circuit)
    blocks = [block.split() for block in text.split("\n\n") if block.startswith("xm_")]
    assert len(blocks) == len(array.circuit.devices)
    for tokens in blocks:
        for parameter in ("nf=1", "mult=1", "m=1"):
            assert parameter in tokens, tokens[0]


# centroids in layout coordinates

def test_layout_centroids_within_bound(array):
    # The uncontacted nodes of a unit are labelled and sit symmetrically
    # about its drain, so their mean is the unit's centre.
    spots = {}
    for shape in array.canvas.shapes(tech.DIFF_LABEL).each():
        device, cell, node = split_instance(shape.text_string)
        if node in ("xa", "xb"):
            spots.setdefault(device, []).append((shape.text_pos.x, shape.text_pos.y))
    every = [spot for device_spots in spots.values() for spot in device_spots]
    xs = sorted({x for x, _ in every})
    ys = sorted({y for _, y in every})

    # pitches and array centre
    column_pitch = xs[2] - xs[0]
    row_pitch = ys[1] - ys[0]
    centre_x = Fraction(sum(x for x, _ in every), len(every))
    centre_y = Fraction(sum(y for _, y in every), len(every))

    for device in SPEC.devices:
        own = spots[device.name]
        assert len(own) == 2 * device.units
        offset_x = Fraction(sum(x for x, _ in own), len(own)) - centre_x
        offset_y = Fraction(sum(y for _, y in own), len(own)) - centre_y
        assert abs(offset_x) <= column_pitch / 10, device.name
        assert abs(offset_y) <= row_pitch / 10, device.name


# cell names

def test_cell_name_of_n_array(array):
    assert SPEC.cell_name() == "mirror_n_1x5x5x15b_w4l4c0p5_r3"
    assert array.name == SPEC.cell_name()


@pytest.mark.parametrize("change", [{"w": SPEC.w + 0.5}, {"l": SPEC.l / 2}, {"cascode_l": 1.0}, {"rows": 1}])
def test_size_changes_name(change):
    assert replace(SPEC, **change).cell_name() != SPEC.cell_name()


def test_cascode_grouping_changes_name():
    same_bias = tuple(replace(device, cascode_gate="CAS") for device in SPEC.devices)
    assert replace(SPEC, devices=same_bias).cell_name() != SPEC.cell_name()


# refused specs

def test_unknown_device_kind_refused():
    with pytest.raises(ValueError, match="unknown device kind 'nokit_fet'.*nfet_01v8"):
        mirror_array.build(replace(SPEC, kind="nokit_fet"))
