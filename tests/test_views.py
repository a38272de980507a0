# ----------------------------------------------------------------------------
# test_views.py : tests of the netlist and LEF writers
# ----------------------------------------------------------------------------

import pytest

from fusedcells import cells, views
from fusedcells.draw.canvas import Canvas
from fusedcells.primitives import mirror_array
from fusedcells import tech


@pytest.fixture(scope="module")
def array():
    return mirror_array.build(cells.P_ARRAY)


def test_gate_area_by_hand(array):
    spec = cells.P_ARRAY
    units = sum(device.units for device in spec.devices)
    half_dummies = 2 * spec.rows
    per_unit = 2 * spec.w * (spec.l + spec.cascode_l)
    bias_units = sum(device.units for device in spec.bias)
    per_bias_unit = 2 * spec.bias_width * (spec.l + spec.cascode_l)
    bias_area = bias_units * per_bias_unit
    assert array.canvas.gate_area() == pytest.approx((units + half_dummies / 2) * per_unit + bias_area)


def test_netlist_has_one_subcircuit_with_the_ports(array):
    text = views.netlist_text(array.circuit)
    assert text.startswith(f"* {array.name}\n")
    assert text.count(".SUBCKT") == 1
    ports = text.split(".SUBCKT")[1].split("\n")[1].split()
    assert ports[1:] == array.circuit.ports


# bare numbers, both signs and exponents; anything else keeps its quotes
@pytest.mark.parametrize("quoted, bare", [
    ("w='4' l='0.5'", "w=4 l=0.5"),
    ("as='1.12' ad='-2e-3' x='3E+2'", "as=1.12 ad=-2e-3 x=3E+2"),
    ("w='w0*2' l='1.5u'", "w='w0*2' l='1.5u'"),
    ("w=''", "w=''"),
])
def test_numbers_are_written_bare(quoted, bare):
    assert views.unquoted(quoted) == bare


def test_the_netlist_quotes_no_number(array):
    text = views.netlist_text(array.circuit)
    assert "='" not in text
    assert " w=" in text and " l=" in text


def test_lef_lists_every_port_and_the_size(array):
    text = views.lef_text(array.canvas, array.circuit.ports)
    x0, y0, x1, y1 = array.canvas.bbox()
    assert (x0, y0) == (0.0, 0.0)
    assert f"SIZE {x1:.3f} BY {y1:.3f} ;" in text
    for port in array.circuit.ports:
        assert f"  PIN {port}\n" in text
    assert "  OBS\n" in text


def test_lef_refuses_a_port_without_pin(array):
    with pytest.raises(ValueError, match="port NOPE has no pin shape"):
        views.lef_text(array.canvas, array.circuit.ports + ["NOPE"])


def test_lef_refuses_a_drawing_off_the_origin():
    canvas = Canvas("offset")
    canvas.pin("met1", "A", 1.0, 1.0, 2.0, 2.0)
    with pytest.raises(ValueError, match="must start at the origin"):
        views.lef_text(canvas, ["A"])
    canvas.normalize()
    assert "PIN A" in views.lef_text(canvas, ["A"])


def test_empty_box_refused():
    canvas = Canvas("empty")
    with pytest.raises(ValueError, match="empty met1 box"):
        canvas.rect(tech.MET1, 1.0, 1.0, 1.0, 2.0)


def test_cut_positions_centre_and_refuse():
    from fusedcells.draw.contacts import cut_positions
    assert cut_positions(0.0, 0.17, 0.17, 0.17) == [0.0]
    assert cut_positions(0.0, 0.52, 0.17, 0.17) == [0.005, 0.345]
    with pytest.raises(ValueError, match="no 0.17 um cut fits"):
        cut_positions(0.0, 0.165, 0.17, 0.17)


def test_grid_snapping():
    assert tech.snap(0.1234) == 0.125
    assert tech.snap_up(0.2651) == 0.27
    assert tech.snap_up(0.265) == 0.265
