# ----------------------------------------------------------------------------
# test_ring_check.py : tests of the guard-ring rule check
# ----------------------------------------------------------------------------

import importlib
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from fusedcells.checks import ring
from fusedcells.checks.ring import RingCheckError, check

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# the case scripts import their shared shapes by module name
sys.path.insert(0, str(CASES))


def draw(tmp_path: Path, script: str, layout: str, *options) -> Path:
    """Run one layout function of a case script; returns the GDS written."""
    module = importlib.import_module(script)
    name = "_".join([layout, *(str(option) for option in options)])
    return getattr(module, layout)(tmp_path / f"{name}.gds", *options)


def counts(report: ring.Report) -> dict[str, tuple[int, int]]:
    return {instance.label: (len(instance.failures), instance.gates) for instance in report.instances}


def run(*arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "fusedcells.checks.ring", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# Ring kinds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script, layout, passes", [
    ("ring_pmos", "pmos_in_ntap", True),
    ("ring_pmos", "pmos_in_ptap", False),
    ("ring_nmos", "nmos_in_deep_nwell", True),
    ("ring_nmos", "nmos_in_ptap", True),
    ("ring_nmos", "nmos_in_ntap", False),
])
def test_gate_needs_a_ring_of_its_kind(tmp_path, script, layout, passes):
    report = check(draw(tmp_path, script, layout), ["dut"])
    assert report.gates == 1
    assert report.passed is passes


def test_pmos_in_ptap_names_the_missing_ring(tmp_path):
    report = check(draw(tmp_path, "ring_pmos", "pmos_in_ptap"), ["dut"])
    assert report.lines()[0] == ("ring: dut at (0.000, 0.000) in dut: PMOS gate (0.000, 0.000)-(0.150, 0.650) "
                                 "is not inside a closed n-tap ring")


def test_nmos_in_ntap_names_the_missing_ring(tmp_path):
    report = check(draw(tmp_path, "ring_nmos", "nmos_in_ntap"), ["dut"])
    assert "NMOS gate (0.000, 0.000)-(0.150, 0.650) is not inside a closed p-tap ring" in report.lines()[0]


def test_deep_nwell_ring_has_both_tap_rings(tmp_path):
    gds = draw(tmp_path, "ring_nmos", "nmos_in_deep_nwell")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = ring.TopCell.of(layout.cell("dut"))
    assert top.ptap.rings.count() == 1 and top.ntap.rings.count() == 1
    assert top.ptap.rings.bbox().inside(top.ntap.holes.bbox())


# ----------------------------------------------------------------------------
# Closed rings and clearance
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    assert check(draw(tmp_path, "ring_gap", "closed"), ["dut"]).passed


def test_ring_with_a_gap_fails(tmp_path):
    report = check(draw(tmp_path, "ring_gap", "gap"), ["dut"])
    assert not report.passed
    assert counts(report) == {"dut at (0.000, 0.000) in dut": (1, 1)}


def test_gate_one_grid_step_inside_the_hole_passes(tmp_path):
    assert check(draw(tmp_path, "ring_clearance", "one_step_clear"), ["dut"]).passed


def test_gate_touching_the_ring_fails(tmp_path):
    report = check(draw(tmp_path, "ring_clearance", "touching"), ["dut"])
    assert not report.passed
    failure = report.instances[0].failures[0]
    assert failure.touches_ring
    assert report.lines()[0].endswith("NMOS gate (0.000, 0.000)-(0.150, 0.650) touches its p-tap ring")


def test_gate_over_the_ring_fails(tmp_path):
    report = check(draw(tmp_path, "ring_clearance", "overlapping"), ["dut"])
    assert not report.passed
    assert not report.instances[0].failures[0].touches_ring


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("placement", [("row_a", "row_b"), ("row_b", "row_a")])
@pytest.mark.parametrize("arguments", [["row_a", "row_b"], ["row_b", "row_a"]])
def test_each_instance_has_its_own_count(tmp_path, placement, arguments):
    report = check(draw(tmp_path, "ring_two_rows", "two_rows", placement), arguments)
    assert counts(report) == {
        "row_a at (0.000, 0.000) in top": (3, 4),
        "row_b at (0.000, 10.000) in top": (1, 3),
    }
    lines = report.lines()
    assert lines == [
        "ring: row_a at (0.000, 0.000) in top: NMOS gate (3.000, 0.000)-(3.150, 0.650) "
        "is not inside a closed p-tap ring",
        "ring: row_a at (0.000, 0.000) in top: NMOS gate (6.000, 0.000)-(6.150, 0.650) "
        "is not inside a closed p-tap ring",
        "ring: row_a at (0.000, 0.000) in top: NMOS gate (9.000, 0.000)-(9.150, 0.650) "
        "is not inside a closed p-tap ring",
        "ring: row_a at (0.000, 0.000) in top: 3 of 4 gates outside their rings",
        "ring: row_b at (0.000, 10.000) in top: NMOS gate (6.000, 10.000)-(6.150, 10.650) "
        "is not inside a closed p-tap ring",
        "ring: row_b at (0.000, 10.000) in top: 1 of 3 gates outside their rings",
        "ring: FAIL, 4 of 7 gates in 2 of 2 instances of 2 cells outside their rings",
    ]


def test_ring_in_the_parent_counts(tmp_path):
    report = check(draw(tmp_path, "ring_parent", "ring_in_parent"), ["amp"])
    assert report.passed
    assert report.lines() == ["ring: PASS, 2 gates in 1 instance of 1 cell inside their rings"]
    assert counts(report) == {"amp at (11.000, 7.000) in top": (0, 2)}


def test_only_the_placement_outside_the_ring_fails(tmp_path):
    report = check(draw(tmp_path, "ring_parent", "placed_twice"), ["amp"])
    assert counts(report) == {
        "amp at (11.000, 7.000) in top": (0, 2),
        "amp at (30.000, 5.000) r90 in top": (2, 2),
    }
    assert report.lines()[0] == ("ring: amp at (30.000, 5.000) r90 in top: NMOS gate (29.350, 5.000)-(30.000, 5.150) "
                                 "is not inside a closed p-tap ring")


def test_array_members_are_instances(tmp_path):
    report = check(draw(tmp_path, "ring_parent", "array_across_ring"), ["amp"])
    assert counts(report) == {
        "amp at (0.000, 0.000) in top": (2, 2),
        "amp at (20.000, 0.000) in top": (0, 2),
        "amp at (40.000, 0.000) in top": (2, 2),
    }


def test_parent_and_child_both_named(tmp_path):
    report = check(draw(tmp_path, "ring_parent", "placed_twice"), ["top", "amp"])
    assert counts(report) == {
        "amp at (11.000, 7.000) in top": (0, 2),
        "amp at (30.000, 5.000) r90 in top": (2, 2),
        "top at (0.000, 0.000) in top": (2, 4),
    }


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_garbage_file_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="can't be read"):
        check(draw(tmp_path, "ring_errors", "garbage"), ["dut"])


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="does not exist"):
        check(tmp_path / "absent.gds", ["dut"])


def test_missing_cell_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="cell nokit_amp not in"):
        check(draw(tmp_path, "ring_nmos", "nmos_in_ptap"), ["dut", "nokit_amp"])


def test_cell_without_gates_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="holds no MOS gate"):
        check(draw(tmp_path, "ring_errors", "no_gates"), ["dut"])


def test_no_cell_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="no cell named"):
        check(draw(tmp_path, "ring_nmos", "nmos_in_ptap"), [])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_pass(tmp_path):
    result = run(draw(tmp_path, "ring_parent", "ring_in_parent"), "amp")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ring: PASS, 2 gates in 1 instance of 1 cell inside their rings\n"


def test_command_line_fail(tmp_path):
    result = run(draw(tmp_path, "ring_two_rows", "two_rows", ("row_b", "row_a")), "row_b", "row_a")
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert "ring: row_a at (0.000, 0.000) in top: 3 of 4 gates outside their rings" in lines
    assert "ring: row_b at (0.000, 10.000) in top: 1 of 3 gates outside their rings" in lines
    assert lines[-1].startswith("ring: FAIL")


@pytest.mark.parametrize("case, message", [
    ("garbage", "can't be read"),
    ("missing file", "does not exist"),
    ("missing cell", "cell nokit_amp not in"),
    ("no gates", "holds no MOS gate"),
    ("no cell", "required: CELL"),
])
def test_command_line_errors_exit_2(tmp_path, case, message):
    arguments = {
        "garbage": lambda: [draw(tmp_path, "ring_errors", "garbage"), "dut"],
        "missing file": lambda: [tmp_path / "absent.gds", "dut"],
        "missing cell": lambda: [draw(tmp_path, "ring_nmos", "nmos_in_ptap"), "nokit_amp"],
        "no gates": lambda: [draw(tmp_path, "ring_errors", "no_gates"), "dut"],
        "no cell": lambda: [draw(tmp_path, "ring_nmos", "nmos_in_ptap")],
    }[case]()
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr
