# ----------------------------------------------------------------------------
# test_rings.py : tests of the guard-ring primitives
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from fusedcells import cells, tech, views
from fusedcells.checks import ring as ring_check
from fusedcells.primitives import device_row, rings
from fusedcells.primitives.rings import RingSpec


def region(canvas, layer):
    merged = kdb.Region(canvas.cell.begin_shapes_rec(canvas.index(layer)))
    merged.merge()
    return merged


def um(box: kdb.Box) -> tuple:
    return tuple(round(value * tech.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


def holes(merged: kdb.Region) -> list[tuple]:
    found = []
    for polygon in merged.each():
        for k in range(polygon.holes()):
            found.append(um(kdb.Polygon(list(polygon.each_point_hole(k))).bbox()))
    return sorted(found)


# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, implant", [("ptap", tech.PSDM), ("ntap", tech.NSDM)])
def test_tap_ring_is_closed_around_the_hole(kind, implant):
    ring = rings.build(RingSpec(kind, 6.0, 4.0))
    taps = region(ring.canvas, tech.TAP)
    assert taps.count() == 1
    (hole,) = holes(taps)
    assert (round(hole[2] - hole[0], 3), round(hole[3] - hole[1], 3)) == (6.0, 4.0)
    assert (taps - region(ring.canvas, implant)).is_empty()
    assert holes(region(ring.canvas, tech.MET1)) and region(ring.canvas, tech.MET1).count() == 1
    assert region(ring.canvas, tech.LI).count() == 1


def test_ntap_ring_well_is_solid_and_encloses_the_tap():
    ring = rings.build(RingSpec("ntap", 6.0, 4.0))
    well = region(ring.canvas, tech.NWELL)
    assert well.count() == 1 and not holes(well)
    assert (region(ring.canvas, tech.TAP).sized(tech.dbu(tech.NWELL_ENCL_NTAP)) - well).is_empty()


def test_ptap_ring_has_no_well():
    ring = rings.build(RingSpec("ptap", 6.0, 4.0))
    assert region(ring.canvas, tech.NWELL).is_empty()


@pytest.mark.parametrize("pitch", [0.34, 0.5, 1.0])
def test_contacts_keep_the_pitch(pitch):
    ring = rings.build(RingSpec("ptap", 6.0, 4.0, pitch=pitch))
    centres = sorted((box.center().x, box.center().y)
                     for box in (shape.box for shape in ring.canvas.shapes(tech.LICON).each()))
    bottom = sorted(x for x, y in centres if y == min(y for _, y in centres))
    steps = [round((b - a) * tech.DBU, 3) for a, b in zip(bottom, bottom[1:])]
    assert min(steps) >= pitch
    assert max(steps) < 2 * pitch


def test_corners_carry_no_licon():
    ring = rings.build(RingSpec("ptap", 6.0, 4.0))
    corners = region(ring.canvas, tech.TAP) & kdb.Region([
        kdb.Box(tech.dbu(x0), tech.dbu(y0), tech.dbu(x1), tech.dbu(y1))
        for x0, y0, x1, y1 in corner_boxes(ring)])
    assert (region(ring.canvas, tech.LICON) & corners).is_empty()


def corner_boxes(ring):
    tap = region(ring.canvas, tech.TAP).bbox()
    x0, y0, x1, y1 = um(tap)
    width = ring.spec.width
    return [(x0, y0, x0 + width, y0 + width), (x1 - width, y0, x1, y0 + width),
            (x0, y1 - width, x0 + width, y1), (x1 - width, y1 - width, x1, y1)]


# ----------------------------------------------------------------------------
# Deep-n-well ring
# ----------------------------------------------------------------------------

def test_dnw_ring_layers_nest():
    ring = rings.build(RingSpec("dnw", 6.0, 4.0))
    ptap = region(ring.canvas, tech.TAP) & region(ring.canvas, tech.PSDM)
    ntap = region(ring.canvas, tech.TAP) & region(ring.canvas, tech.NSDM)
    well = region(ring.canvas, tech.NWELL)
    deep = region(ring.canvas, tech.DNWELL)
    assert ptap.count() == 1 and ntap.count() == 1 and well.count() == 1 and deep.count() == 1

    # the p-tap ring sits in the n-well's hole, and the deep n-well under both
    (well_hole,) = holes(well)
    assert (ptap - kdb.Region(kdb.Box(*[tech.dbu(v) for v in well_hole]))).is_empty()
    assert (ptap & well).is_empty()
    assert (ntap - well).is_empty()
    assert (ptap - deep).is_empty()

    # n-well over the deep n-well's edge, as in the planning probe
    deep_box, well_box = um(deep.bbox()), um(well.bbox())
    assert round(deep_box[0] - well_box[0], 3) == rings.DNW_NWELL_OUTSIDE
    assert round(well_hole[0] - deep_box[0], 3) == rings.DNW_NWELL_INSIDE


def test_dnw_ring_ports_and_nets():
    ring = rings.build(RingSpec("dnw", 6.0, 4.0, net="VDD", pwell="VPW"))
    assert ring.circuit.ports == ["VDD", "VPW"]
    assert set(ring.canvas.pins) == {"VDD", "VPW"}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    dict(kind="nokit"), dict(width=0.40), dict(width=0.415), dict(pitch=0.335), dict(pitch=0.3425),
    dict(inner_w=0.995), dict(kind="dnw", pwell="VDD"),
])
def test_bad_parameters_are_refused(change):
    values = dict(kind="ptap", inner_w=6.0, inner_h=4.0)
    values.update(change)
    with pytest.raises(ValueError):
        rings.build(RingSpec(**values))


def test_wider_ring_and_pitch_name_themselves():
    names = {RingSpec("ptap", 6.0, 4.0).cell_name(), RingSpec("ptap", 6.0, 4.0, width=0.6).cell_name(),
             RingSpec("ptap", 6.0, 4.0, pitch=0.5).cell_name()}
    assert len(names) == 3


@pytest.mark.parametrize("kind", rings.KINDS)
def test_each_ring_emits_its_views(kind, tmp_path):
    ring = rings.build(RingSpec(kind, 6.0, 4.0))
    views.write_gds(ring.canvas, tmp_path / "ring.gds")
    views.write_netlist(ring.circuit, tmp_path / "ring.spice")
    views.write_lef(ring.canvas, ring.circuit.ports, tmp_path / "ring.lef")
    assert kdb.Layout().read(str(tmp_path / "ring.gds")) is not None
    assert f".SUBCKT {ring.name}" in (tmp_path / "ring.spice").read_text()
    lef = (tmp_path / "ring.lef").read_text()
    for port in ring.circuit.ports:
        assert f"PIN {port}" in lef


# ----------------------------------------------------------------------------
# A cell in a ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spec, kind", cells.RINGED)
def test_ringed_rows_keep_their_devices_and_clear_the_hole(spec, kind):
    row = device_row.build(spec)
    ringed = rings.around(row.name, row.canvas, row.circuit, kind)
    assert ringed.circuit.devices == row.circuit.devices
    assert set(ringed.ring.ports) <= set(ringed.circuit.ports)
    assert spec.body in ringed.ring.ports
    hole_w = round(row.canvas.bbox()[2] - row.canvas.bbox()[0] + 2 * rings.CLEARANCE, 3)
    assert ringed.ring.inner_w == pytest.approx(hole_w)

    # the row is placed, not copied flat, so that the ring check can name it
    children = [ringed.canvas.layout.cell(inst.cell_index).name for inst in ringed.canvas.cell.each_inst()]
    assert children == [row.name]


# ----------------------------------------------------------------------------
# Ring rule on the drawn cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spec, kind", cells.RINGED)
def test_ringed_rows_pass_the_ring_check_and_bare_rows_fail(spec, kind, tmp_path):
    row = device_row.build(spec)
    ringed = rings.around(row.name, row.canvas, row.circuit, kind)
    views.write_gds(ringed.canvas, tmp_path / "ringed.gds")
    report = ring_check.check(tmp_path / "ringed.gds", {ringed.name: kind, row.name: kind})
    assert report.passed and report.gates > 0

    views.write_gds(row.canvas, tmp_path / "bare.gds")
    report = ring_check.check(tmp_path / "bare.gds", {row.name: kind})
    assert report.failed_gates == report.gates > 0
