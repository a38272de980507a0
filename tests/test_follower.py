# ----------------------------------------------------------------------------
# test_follower.py : tests of the follower and FL switch generators
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from fusedcells import tech, views
from fusedcells.blocks import fl_switch, follower
from fusedcells.checks import ring as ring_check


@pytest.fixture(scope="module")
def cell():
    return follower.build()


@pytest.fixture(scope="module")
def switch():
    return fl_switch.build()


def devices_by(circuit, **nets):
    return [device for device in circuit.devices
            if all(getattr(device, key) == value for key, value in nets.items()) and device.d != device.s]


def width(devices) -> float:
    return sum(device.w for device in devices)


# ----------------------------------------------------------------------------
# Follower schematic
# ----------------------------------------------------------------------------

def test_follower_ports(cell):
    assert cell.circuit.ports == ["CPOUT", "FB", "DMP", "IB", "VDD", "VSS"]


def test_cpout_drives_n1_and_fb_drives_the_diode_side(cell):
    plus = devices_by(cell.circuit, g="CPOUT")
    minus = devices_by(cell.circuit, g="FB")
    assert {(device.d, device.s, device.kind) for device in plus} == {("N1", "TAIL", "nfet_01v8_lvt")}
    assert {(device.d, device.s, device.kind) for device in minus} == {("N2", "TAIL", "nfet_01v8_lvt")}
    assert width(plus) == pytest.approx(width(minus)) == pytest.approx(36.0)


def test_mirror_diode_is_on_the_fb_side(cell):
    diode = devices_by(cell.circuit, g="N2", d="N2")
    copy = devices_by(cell.circuit, g="N2", d="N1")
    assert diode and copy and width(diode) == pytest.approx(width(copy))


def test_output_stage_and_ratios(cell):
    source = devices_by(cell.circuit, g="N1", d="DMP")
    sink = devices_by(cell.circuit, g="G7", d="DMP")
    diode = devices_by(cell.circuit, g="IB", d="IB")
    tail = devices_by(cell.circuit, g="IB", d="TAIL")
    assert {(device.kind, device.s) for device in source} == {("pfet_01v8_lvt", "VDD")}
    assert {(device.kind, device.s) for device in sink} == {("nfet_01v8", "VSS")}
    assert width(sink) / width(diode) == pytest.approx(14)
    assert width(tail) / width(diode) == pytest.approx(1)
    assert {device.l for device in sink + diode + tail} == {0.5}


def test_g7_resistor_is_two_long_nfets_held_on(cell):
    resistor = devices_by(cell.circuit, g="VDD", kind="nfet_01v8")
    assert len(resistor) == 4
    assert {device.l for device in resistor} == {4.0}
    nets = {device.s for device in resistor} | {device.d for device in resistor}
    assert nets == {"IB", "RM", "G7"}


def test_capacitors_are_miller_and_coupling(cell):
    plates = {(capacitor.top, capacitor.bottom) for capacitor in cell.circuit.capacitors}
    assert plates == {("N1", "DMP"), ("G7", "N1")}
    miller = sum(c.w * c.l for c in cell.circuit.capacitors if (c.top, c.bottom) == ("N1", "DMP"))
    coupling = sum(c.w * c.l for c in cell.circuit.capacitors if (c.top, c.bottom) == ("G7", "N1"))
    assert miller > coupling > 500


def test_every_plate_is_within_the_kit_generator_limit(cell):
    for capacitor in cell.circuit.capacitors:
        assert tech.CAPM_WIDTH <= capacitor.w <= tech.CAPM_SIDE_MAX
        assert tech.CAPM_WIDTH <= capacitor.l <= tech.CAPM_SIDE_MAX


# ----------------------------------------------------------------------------
# Follower layout
# ----------------------------------------------------------------------------

def region(cell, layer):
    index = cell.canvas.layout.layer(layer.layer, layer.datatype)
    return kdb.Region(cell.canvas.cell.begin_shapes_rec(index))


@pytest.mark.parametrize("layer", [tech.NWELL, tech.DIFF, tech.TAP, tech.POLY, tech.LI, tech.MET1])
def test_no_capm_edge_crosses_a_layer_of_capm_10(cell, layer):
    capm = region(cell, tech.CAPM)
    other = region(cell, layer)
    assert not capm.is_empty()
    edges = capm.edges()
    assert (edges & other).is_empty(), f"a capm edge crosses {layer.name}"


def test_each_capm_covers_its_ring_whole(cell):
    capm = region(cell, tech.CAPM)
    taps = region(cell, tech.TAP)
    assert (taps - capm).is_empty()
    assert len(list(capm.each_merged())) == len(follower.GROUPS)


def test_follower_passes_the_ring_check(cell, tmp_path):
    gds = tmp_path / "follower.gds"
    views.write_gds(cell.canvas, gds)
    report = ring_check.check(gds, [follower.NAME])
    assert report.passed and report.gates > 0


def test_pins_are_labelled(cell):
    for port in ("CPOUT", "FB", "DMP", "IB"):
        assert any(metal == "met1" for metal, _ in cell.canvas.pins.get(port, [])), port


# ----------------------------------------------------------------------------
# FL switch
# ----------------------------------------------------------------------------

def test_switch_ports(switch):
    assert switch.circuit.ports == ["CPOUT", "RZ", "FL", "FLB", "VDD", "VSS"]


def test_switch_main_devices_and_half_size_dummies(switch):
    for kind, gate, other in (("nfet_01v8_lvt", "FL", "FLB"), ("pfet_01v8_lvt", "FLB", "FL")):
        main = [d for d in switch.circuit.devices if d.kind == kind and d.g == gate]
        dummies = [d for d in switch.circuit.devices if d.kind == kind and d.g == other]
        assert {frozenset((d.d, d.s)) for d in main} == {frozenset(("CPOUT", "RZ"))}
        on_cpout = [d for d in dummies if d.d == d.s == "CPOUT"]
        on_rz = [d for d in dummies if d.d == d.s == "RZ"]
        assert width(on_cpout) == pytest.approx(width(main) / 2)
        assert width(on_rz) == pytest.approx(width(main) / 2)


def test_switch_pfet_is_long_and_three_times_the_nfet(switch):
    nfet = [d for d in switch.circuit.devices if d.kind == "nfet_01v8_lvt" and d.g == "FL"]
    pfet = [d for d in switch.circuit.devices if d.kind == "pfet_01v8_lvt" and d.g == "FLB"]
    assert {d.l for d in pfet} == {0.35}
    assert width(pfet) == pytest.approx(3 * width(nfet))


def test_switch_passes_the_ring_check(switch, tmp_path):
    gds = tmp_path / "fl_switch.gds"
    views.write_gds(switch.canvas, gds)
    report = ring_check.check(gds, [fl_switch.NAME])
    assert report.passed and report.gates > 0
