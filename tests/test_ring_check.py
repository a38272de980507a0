# ----------------------------------------------------------------------------
# test_ring_check.py : tests of the guard-ring rule check
# ----------------------------------------------------------------------------

import importlib
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from fusedcells import build, cells, views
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


def taps(*names: str) -> dict[str, str]:
    return {name: "taps" for name in names}


def problems(report: ring.Report) -> list[str]:
    """The problems of the only instance, one per failing gate."""
    (instance,) = report.instances
    return [failure.problem for failure in instance.failures]


def counts(report: ring.Report) -> dict[str, tuple[int, int]]:
    return {instance.label: (len(instance.failures), instance.gates) for instance in report.instances}


def run(*arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "fusedcells.checks.ring", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# Ring kinds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script, layout, kind, passes", [
    ("ring_pmos", "pmos_in_ntap", "taps", True),
    ("ring_pmos", "pmos_in_ptap", "taps", False),
    ("ring_nmos", "nmos_in_deep_nwell", "dnw", True),
    ("ring_nmos", "nmos_in_ptap", "taps", True),
    ("ring_nmos", "nmos_in_ntap", "taps", False),
])
def test_gate_needs_a_ring_of_its_kind(tmp_path, script, layout, kind, passes):
    report = check(draw(tmp_path, script, layout), {"dut": kind})
    assert report.gates == 1
    assert report.passed is passes


def test_pmos_in_ptap_names_the_wrong_ring(tmp_path):
    report = check(draw(tmp_path, "ring_pmos", "pmos_in_ptap"), taps("dut"))
    assert report.lines()[0] == ("ring: dut at (0.000, 0.000) in dut: PMOS gate (0.000, 0.000)-(0.150, 0.650) "
                                 "has a closed p-tap ring innermost, where an n-tap ring is needed")


def test_nmos_in_ntap_names_the_wrong_ring(tmp_path):
    report = check(draw(tmp_path, "ring_nmos", "nmos_in_ntap"), taps("dut"))
    assert ("NMOS gate (0.000, 0.000)-(0.150, 0.650) has a closed n-tap ring innermost, "
            "where a p-tap ring is needed") in report.lines()[0]


def test_deep_nwell_ring_has_both_tap_rings(tmp_path):
    gds = draw(tmp_path, "ring_nmos", "nmos_in_deep_nwell")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = ring.TopCell.of(layout.cell("dut"))
    assert [hole.kind for hole in top.holes] == ["p-tap", "n-tap"]
    assert top.holes[0].ring.bbox().inside(top.holes[1].hole.bbox())


# ----------------------------------------------------------------------------
# Innermost ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("polarity, inner, outer, problem", [
    ("n", "n", "p", "wrong_kind"),
    ("n", "p", "n", ""),
    ("p", "p", "n", "wrong_kind"),
    ("p", "n", "p", ""),
])
def test_innermost_ring_must_be_of_its_kind(tmp_path, polarity, inner, outer, problem):
    report = check(draw(tmp_path, "ring_nest", "nested", polarity, inner, outer), taps("dut"))
    assert report.gates == 1
    assert problems(report) == ([problem] if problem else [])


def test_wrong_ring_inside_names_it(tmp_path):
    report = check(draw(tmp_path, "ring_nest", "nested", "n", "n", "p"), taps("dut"))
    assert report.lines()[0].endswith("NMOS gate (0.000, 0.000)-(0.150, 0.650) has a closed n-tap ring innermost, "
                                      "where a p-tap ring is needed")


def test_ntap_ring_without_implant_on_one_side_is_open(tmp_path):
    report = check(draw(tmp_path, "ring_nest", "pmos_in_ntap_short_implant"), taps("dut"))
    assert problems(report) == ["outside"]


# ----------------------------------------------------------------------------
# Deep-n-well rings
# ----------------------------------------------------------------------------

DEEP_CASES = [
    ("clean", "dnw", ""),
    ("ntap_slot", "dnw", "open_ntap"),
    ("ntap_implant_missing", "dnw", "open_ntap"),
    ("nwell_slot", "dnw", "off_edge"),
    ("no_deep", "dnw", "no_deep"),
    ("no_deep", "taps", ""),
    ("clean", "taps", "deep"),
    ("swapped", "dnw", "wrong_kind"),
    ("deep_at_ptap_edge", "dnw", ""),
    ("deep_pulled_in", "dnw", "deep_short"),
]


@pytest.mark.parametrize("layout, kind, problem", DEEP_CASES)
def test_deep_nwell_rule(tmp_path, layout, kind, problem):
    report = check(draw(tmp_path, "ring_deep", layout), {"dut": kind})
    assert report.gates == 1
    assert problems(report) == ([problem] if problem else [])


@pytest.mark.parametrize("layout, kind, message", [
    ("ntap_slot", "dnw", "lies over deep n-well, but no closed n-tap ring surrounds its p-tap ring"),
    ("nwell_slot", "dnw", "lies over deep n-well, but its n-tap ring is not on an n-well over the whole deep n-well edge"),
    ("no_deep", "dnw", "has no deep n-well under it, although its cell is assigned a deep-n-well ring"),
    ("clean", "taps", "lies over deep n-well, although its cell is assigned tap rings"),
    ("swapped", "dnw", "has a closed n-tap ring innermost, where a p-tap ring is needed"),
    ("deep_pulled_in", "dnw", "lies over deep n-well that does not cover its whole p-tap ring"),
])
def test_deep_nwell_messages(tmp_path, layout, kind, message):
    report = check(draw(tmp_path, "ring_deep", layout), {"dut": kind})
    assert report.lines()[0] == f"ring: dut at (0.000, 0.000) in dut: NMOS gate (0.000, 0.000)-(0.150, 0.650) {message}"


def test_library_gives_the_ring_kind(tmp_path):
    """A built cell named alone takes its ring kind from the library's cell list."""
    library = build.ringed_cells()
    deep = [name for name, kind in library.items() if kind == "dnw"]
    assert deep and set(library.values()) <= set(ring.ASSIGNED)
    assert ring.assignments(deep) == {name: "dnw" for name in deep}


# ----------------------------------------------------------------------------
# Closed rings and clearance
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    assert check(draw(tmp_path, "ring_gap", "closed"), taps("dut")).passed


def test_ring_with_a_gap_fails(tmp_path):
    report = check(draw(tmp_path, "ring_gap", "gap"), taps("dut"))
    assert not report.passed
    assert counts(report) == {"dut at (0.000, 0.000) in dut": (1, 1)}


def test_gate_one_grid_step_inside_the_hole_passes(tmp_path):
    assert check(draw(tmp_path, "ring_clearance", "one_step_clear"), taps("dut")).passed


def test_gate_touching_the_ring_fails(tmp_path):
    report = check(draw(tmp_path, "ring_clearance", "touching"), taps("dut"))
    assert not report.passed
    assert problems(report) == ["touching"]
    assert report.lines()[0].endswith("NMOS gate (0.000, 0.000)-(0.150, 0.650) touches a closed p-tap ring")


def test_gate_over_the_ring_fails(tmp_path):
    report = check(draw(tmp_path, "ring_clearance", "overlapping"), taps("dut"))
    assert not report.passed
    assert problems(report) == ["outside"]


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("placement", [("row_a", "row_b"), ("row_b", "row_a")])
@pytest.mark.parametrize("arguments", [["row_a", "row_b"], ["row_b", "row_a"]])
def test_each_instance_has_its_own_count(tmp_path, placement, arguments):
    report = check(draw(tmp_path, "ring_two_rows", "two_rows", placement), taps(*arguments))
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
        "ring: row_a at (0.000, 0.000) in top: 3 of 4 gates break the ring rule",
        "ring: row_b at (0.000, 10.000) in top: NMOS gate (6.000, 10.000)-(6.150, 10.650) "
        "is not inside a closed p-tap ring",
        "ring: row_b at (0.000, 10.000) in top: 1 of 3 gates break the ring rule",
        "ring: FAIL, 4 of 7 gates in 2 of 2 instances of 2 cells break the ring rule",
    ]


def test_ring_in_the_parent_counts(tmp_path):
    report = check(draw(tmp_path, "ring_parent", "ring_in_parent"), taps("amp"))
    assert report.passed
    assert report.lines() == ["ring: PASS, 2 gates in 1 instance of 1 cell inside their rings"]
    assert counts(report) == {"amp at (11.000, 7.000) in top": (0, 2)}


def test_only_the_placement_outside_the_ring_fails(tmp_path):
    report = check(draw(tmp_path, "ring_parent", "placed_twice"), taps("amp"))
    assert counts(report) == {
        "amp at (11.000, 7.000) in top": (0, 2),
        "amp at (30.000, 5.000) r90 in top": (2, 2),
    }
    assert report.lines()[0] == ("ring: amp at (30.000, 5.000) r90 in top: NMOS gate (29.350, 5.000)-(30.000, 5.150) "
                                 "is not inside a closed p-tap ring")


def test_array_members_are_instances(tmp_path):
    report = check(draw(tmp_path, "ring_parent", "array_across_ring"), taps("amp"))
    assert counts(report) == {
        "amp at (0.000, 0.000) in top": (2, 2),
        "amp at (20.000, 0.000) in top": (0, 2),
        "amp at (40.000, 0.000) in top": (2, 2),
    }


def test_parent_and_child_both_named(tmp_path):
    report = check(draw(tmp_path, "ring_parent", "placed_twice"), taps("top", "amp"))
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
        check(draw(tmp_path, "ring_errors", "garbage"), taps("dut"))


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="does not exist"):
        check(tmp_path / "absent.gds", taps("dut"))


def test_missing_cell_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="cell nokit_amp not in"):
        check(draw(tmp_path, "ring_nmos", "nmos_in_ptap"), taps("dut", "nokit_amp"))


def test_cell_without_gates_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="holds no MOS gate"):
        check(draw(tmp_path, "ring_errors", "no_gates"), taps("dut"))


def test_no_cell_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="no cell named"):
        check(draw(tmp_path, "ring_nmos", "nmos_in_ptap"), [])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_pass(tmp_path):
    result = run(draw(tmp_path, "ring_parent", "ring_in_parent"), "amp=taps")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ring: PASS, 2 gates in 1 instance of 1 cell inside their rings\n"


def test_command_line_fail(tmp_path):
    result = run(draw(tmp_path, "ring_two_rows", "two_rows", ("row_b", "row_a")), "row_b=taps", "row_a=taps")
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert "ring: row_a at (0.000, 0.000) in top: 3 of 4 gates break the ring rule" in lines
    assert "ring: row_b at (0.000, 10.000) in top: 1 of 3 gates break the ring rule" in lines
    assert lines[-1].startswith("ring: FAIL")


@pytest.mark.parametrize("case, message", [
    ("garbage", "can't be read"),
    ("missing file", "does not exist"),
    ("missing cell", "cell nokit_amp not in"),
    ("no gates", "holds no MOS gate"),
    ("no cell", "required: CELL"),
    ("unknown kind", "ring kind 'nokit' is not one of"),
])
def test_command_line_errors_exit_2(tmp_path, case, message):
    arguments = {
        "garbage": lambda: [draw(tmp_path, "ring_errors", "garbage"), "dut=taps"],
        "missing file": lambda: [tmp_path / "absent.gds", "dut=taps"],
        "missing cell": lambda: [draw(tmp_path, "ring_nmos", "nmos_in_ptap"), "nokit_amp=taps"],
        "no gates": lambda: [draw(tmp_path, "ring_errors", "no_gates"), "dut=taps"],
        "no cell": lambda: [draw(tmp_path, "ring_nmos", "nmos_in_ptap")],
        "unknown kind": lambda: [draw(tmp_path, "ring_nmos", "nmos_in_ptap"), "dut=nokit"],
    }[case]()
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_cell_without_a_kind_outside_the_library_exits_2(tmp_path, capsys):
    assert ring.main([str(draw(tmp_path, "ring_nmos", "nmos_in_ptap")), "dut"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "no ring kind for dut in the library's cell list" in printed.err


def test_cell_without_a_kind_takes_the_library_kind(tmp_path, capsys):
    spec, kind = next((spec, kind) for spec, kind in cells.RINGED if kind == "dnw")
    row = build.ringed_row(spec, kind)
    views.write_gds(row.canvas, tmp_path / "row.gds")
    assert ring.main([str(tmp_path / "row.gds"), row.name]) == 0
    assert capsys.readouterr().out == "ring: PASS, 10 gates in 1 instance of 1 cell inside their rings\n"
