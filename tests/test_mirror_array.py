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
from fusedcells.primitives.mirror_array import MirrorDevice
from fusedcells.views import netlist_text

SPEC = cells.N_ARRAY
ALONE = replace(SPEC, bias=(), bias_w=None)
PUMPS = {"n": cells.N_ARRAY, "p": cells.P_ARRAY}
MIRROR_FINGERS = ("ma", "mb")
CASCODE_FINGERS = ("ca", "cb")


@pytest.fixture(scope="module")
def pumps():
    return {key: mirror_array.build(spec) for key, spec in PUMPS.items()}


@pytest.fixture(scope="module")
def array(pumps):
    return pumps["n"]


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


# bias outputs beside the array

BIAS = [(key, device) for key, spec in PUMPS.items() for device in spec.bias]
BIAS_IDS = [f"{key}-{device.name}" for key, device in BIAS]


@pytest.mark.parametrize("key, device", BIAS, ids=BIAS_IDS)
def test_bias_instances_and_width(pumps, key, device):
    fingers = active_fingers(pumps[key].circuit, device.name)
    assert len(fingers) == 4 * device.units
    assert {mos.w for mos in fingers} == {PUMPS[key].bias_width}


@pytest.mark.parametrize("key, device", BIAS, ids=BIAS_IDS)
def test_bias_gates_and_drains(pumps, key, device):
    spec = PUMPS[key]
    for mos in active_fingers(pumps[key].circuit, device.name):
        finger = split_instance(mos.name)[2]
        if finger in MIRROR_FINGERS:
            assert mos.g == spec.reference, mos.name
        else:
            assert mos.g == device.cascode_gate, mos.name
            assert mos.d == device.name, mos.name


@pytest.mark.parametrize("key", PUMPS)
def test_bias_ports_and_pins(pumps, key):
    spec, array = PUMPS[key], pumps[key]
    drain = [spec.reference_drain] if spec.reference_drain else []
    assert array.circuit.ports == ([spec.reference] + drain + spec.cascode_nets + spec.outputs
                                   + spec.bias_outputs + [spec.body])
    diffusion = array.canvas.layer_bbox(tech.DIFF)
    for net in spec.bias_outputs:
        [(metal, box)] = array.canvas.pins[net]
        assert metal == "met1" and box[0] > diffusion[2], net


@pytest.mark.parametrize("key", PUMPS)
def test_bias_stripe_has_no_dummies(pumps, key):
    stripe = [mos for mos in pumps[key].circuit.devices if "_s" in mos.name and mos.name.startswith("s_")]
    assert stripe == []
    bias = [mos for mos in pumps[key].circuit.devices if split_instance(mos.name)[0] in PUMPS[key].bias_outputs]
    assert {mos.g for mos in bias} <= {PUMPS[key].reference} | set(PUMPS[key].cascode_nets)


# reference drain brought out

def test_p_reference_drains_on_its_own_port(pumps):
    spec = PUMPS["p"]
    assert spec.reference_drain == "RD"
    for mos in active_fingers(pumps["p"].circuit, spec.reference):
        finger = split_instance(mos.name)[2]
        assert mos.g == (spec.reference if finger in MIRROR_FINGERS else "CAS"), mos.name
        if finger in CASCODE_FINGERS:
            assert mos.d == "RD", mos.name
    assert "RD" in pumps["p"].canvas.pins


def test_n_reference_stays_a_diode(array):
    for mos in active_fingers(array.circuit, "REF"):
        if split_instance(mos.name)[2] in CASCODE_FINGERS:
            assert mos.d == "REF", mos.name


def test_reference_drain_changes_name():
    assert replace(SPEC, reference_drain="RD").cell_name() == SPEC.cell_name() + "_rd"


@pytest.mark.parametrize("net", ["DN", "CAS", "B", "REF", "BP"])
def test_reference_drain_on_a_used_net_refused(net):
    with pytest.raises(ValueError, match="repeats"):
        mirror_array.build(replace(SPEC, reference_drain=net))


@pytest.mark.parametrize("key", PUMPS)
def test_bias_left_out_of_placement(pumps, key):
    placed = {name for row in pumps[key].placement.grid for name in row}
    assert not placed & set(PUMPS[key].bias_outputs)


# one finger per netlist instance

def test_netlist_instances_are_single_fingers(array):
    text = netlist_text(array.circuit)
    blocks = [block.split() for block in text.split("\n\n") if block.startswith("xm_")]
    assert len(blocks) == len(array.circuit.devices)
    for tokens in blocks:
        for parameter in ("nf=1", "mult=1", "m=1"):
            assert parameter in tokens, tokens[0]


# centroids in layout coordinates

@pytest.mark.parametrize("key", PUMPS)
def test_layout_centroids_within_bound(pumps, key):
    # The uncontacted nodes of a unit are labelled and sit symmetrically
    # about its drain, so their mean is the unit's centre.  The bias units
    # stay out of the centroid and out of the array's centre.
    array = pumps[key]
    spec = PUMPS[key]
    names = {device.name for device in spec.devices}
    spots = {}
    for shape in array.canvas.shapes(tech.DIFF_LABEL).each():
        device, cell, node = split_instance(shape.text_string)
        if device in names and node in ("xa", "xb"):
            spots.setdefault(device, []).append((shape.text_pos.x, shape.text_pos.y))
    every = [spot for device_spots in spots.values() for spot in device_spots]
    xs = sorted({x for x, _ in every})
    ys = sorted({y for _, y in every})

    # pitches and array centre
    column_pitch = xs[2] - xs[0]
    row_pitch = ys[1] - ys[0]
    centre_x = Fraction(sum(x for x, _ in every), len(every))
    centre_y = Fraction(sum(y for _, y in every), len(every))

    for device in spec.devices:
        own = spots[device.name]
        assert len(own) == 2 * device.units
        offset_x = Fraction(sum(x for x, _ in own), len(own)) - centre_x
        offset_y = Fraction(sum(y for _, y in own), len(own)) - centre_y
        assert abs(offset_x) <= column_pitch / 10, device.name
        assert abs(offset_y) <= row_pitch / 10, device.name


# cell names

def test_cell_name_of_n_array(array):
    assert ALONE.cell_name() == "mirror_n_1x5x5x15b_w3l5p3c0p5_r3"
    assert SPEC.cell_name() == "mirror_n_1x5x5x15b_w3l5p3c0p5_r3_s1"
    assert array.name == SPEC.cell_name()


def test_cell_name_of_p_array(pumps):
    assert pumps["p"].name == "mirror_p_4x4x12b_w8l2p4c0p5_r2_rd"


@pytest.mark.parametrize("change", [{"w": SPEC.w + 0.5}, {"l": SPEC.l / 2}, {"cascode_l": 1.0}, {"rows": 1}])
def test_size_changes_name(change):
    assert replace(SPEC, **change).cell_name() != SPEC.cell_name()


@pytest.mark.parametrize("change", [
    {"bias": ()},
    {"bias": (MirrorDevice("BP", 3),)},
    {"bias": (MirrorDevice("BP", 1), MirrorDevice("BQ", 1))},
    {"bias": (MirrorDevice("BP", 2, cascode_gate="CASSU"),)},
    {"bias_w": SPEC.w - 0.5},
])
def test_bias_changes_name(change):
    assert replace(SPEC, **change).cell_name() != SPEC.cell_name()


def test_bias_width_of_the_array_adds_no_size():
    assert replace(SPEC, bias_w=None).cell_name() == SPEC.cell_name()
    assert replace(SPEC, bias_w=SPEC.w - 0.5).cell_name().endswith("_s1w2p5")


def test_cascode_grouping_changes_name():
    same_bias = tuple(replace(device, cascode_gate="CAS") for device in SPEC.devices)
    assert replace(SPEC, devices=same_bias).cell_name() != SPEC.cell_name()


# refused specs

@pytest.mark.parametrize("change, message", [
    ({"bias": (MirrorDevice("DN", 2),)}, "repeat"),
    ({"bias": (MirrorDevice("BP", 1), MirrorDevice("BP", 1))}, "repeat"),
    ({"bias_w": 0.4}, "below"),
    ({"bias_w": SPEC.w + 1.0}, "above"),
    ({"bias": (MirrorDevice("BP", 2, cascode_gate="CASX"),)}, "none of the array's"),
], ids=["array name", "bias name", "narrow", "wide", "cascode net"])
def test_bad_bias_refused(change, message):
    with pytest.raises(ValueError, match=message):
        mirror_array.build(replace(SPEC, **change))


def test_unknown_device_kind_refused():
    with pytest.raises(ValueError, match="unknown device kind 'nokit_fet'.*nfet_01v8"):
        mirror_array.build(replace(SPEC, kind="nokit_fet"))
