# ----------------------------------------------------------------------------
# test_level_shifter.py : tests of the level shifter generator
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from fusedcells import tech, views
from fusedcells.blocks import level_shifter
from fusedcells.checks import ring as ring_check

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "shifter_std_vt.patch"


@pytest.fixture(scope="module")
def shifter():
    return level_shifter.build()


def devices_by(circuit, **nets):
    return [device for device in circuit.devices
            if all(getattr(device, key) == value for key, value in nets.items()) and device.d != device.s]


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def test_ports(shifter):
    assert shifter.circuit.ports == ["IN", "OUT", "OUTB", "VDD", "VDDL", "VSS"]


def test_input_pair_is_lvt_and_driven_by_in_and_inb(shifter):
    for gate, drain in (("IN", "X"), ("INB", "Y")):
        pair = devices_by(shifter.circuit, g=gate, d=drain)
        assert pair and {device.kind for device in pair} == {"nfet_01v8_lvt"}
        assert {device.s for device in pair} == {"VSS"}


def test_vddl_inverter_pfet_sits_on_vddl(shifter):
    pfets = devices_by(shifter.circuit, g="IN", d="INB", kind="pfet_01v8_lvt")
    assert pfets and {(device.s, device.b) for device in pfets} == {("VDDL", "VDDL")}


def test_loads_are_weak_cross_coupled_pfets(shifter):
    loads = devices_by(shifter.circuit, g="Y", d="X") + devices_by(shifter.circuit, g="X", d="Y")
    assert {device.kind for device in loads} == {"pfet_01v8"}
    pair = devices_by(shifter.circuit, g="IN", d="X")
    load = devices_by(shifter.circuit, g="Y", d="X")
    pair_strength = sum(device.w / device.l for device in pair)
    load_strength = sum(device.w / device.l for device in load)
    assert load_strength * 8 < pair_strength


def test_both_outputs_come_from_y_alone(shifter):
    """Walk back from each output through the inverters; X must never appear."""
    drivers = {}
    for device in shifter.circuit.devices:
        if device.d != device.s and device.d in ("OUT", "OUTB", "Y1", "Y2"):
            drivers.setdefault(device.d, set()).add(device.g)
    assert drivers == {"Y1": {"Y"}, "Y2": {"Y1"}, "OUT": {"Y1"}, "OUTB": {"Y2"}}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_every_gate_sits_in_its_ring(shifter, tmp_path):
    views.write_gds(shifter.canvas, tmp_path / "shifter.gds")
    report = ring_check.check(tmp_path / "shifter.gds", [level_shifter.NAME])
    assert report.passed and report.gates == len(shifter.circuit.devices)


def test_vddl_well_is_apart_from_the_vdd_well(shifter):
    wells = kdb.Region(shifter.canvas.cell.begin_shapes_rec(shifter.canvas.index(tech.NWELL)))
    wells.merge()
    assert wells.count() == 2
    first, second = (polygon.bbox() for polygon in wells.each())
    gap = max(second.bottom - first.top, first.bottom - second.top,
              second.left - first.right, first.left - second.right) * tech.DBU
    assert gap >= tech.NWELL_SPACE


def test_ports_are_pinned_on_metal(shifter):
    for port in level_shifter.PORTS:
        assert shifter.canvas.pins.get(port), port


# ----------------------------------------------------------------------------
# Fault patch
# ----------------------------------------------------------------------------

def test_fault_patch_applies_and_changes_the_pair(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug")
    target = tmp_path / "fusedcells" / "blocks" / "level_shifter.py"
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / "fusedcells" / "blocks" / "level_shifter.py", target)
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert 'INPUT_KIND = "nfet_01v8"\n' in target.read_text()
