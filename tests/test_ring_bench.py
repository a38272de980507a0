# ----------------------------------------------------------------------------
# test_ring_bench.py : tests of the ring rule bench of sign-off
# ----------------------------------------------------------------------------

import importlib
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from fusedcells import build, cells, views
from fusedcells.checks import ring
from fusedcells.checks.ring import RingCheckError
from fusedcells.checks import ring_bench
from fusedcells.checks.ring_bench import judge, ringed, transistors

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(CASES))

# made-up cells, each drawn from a case and renamed
DRAWN = {
    "good": ("ring_gap", "closed", "taps"),
    "open": ("ring_gap", "gap", "taps"),
    "deep": ("ring_deep", "clean", "dnw"),
    "no_ntap": ("ring_deep", "ntap_slot", "dnw"),
}
LIBRARY = {name: kind for name, (_, _, kind) in DRAWN.items()}


def drawn(tmp_path: Path, name: str) -> Path:
    script, layout, _ = DRAWN[name]
    path = getattr(importlib.import_module(script), layout)(tmp_path / f"{name}.gds")
    gds = kdb.Layout()
    gds.read(str(path))
    gds.cell("dut").name = name
    gds.write(str(path))
    return path


def config(tmp_path: Path, cells: list[str], text: str = "") -> Path:
    for name in cells:
        if name in DRAWN:
            drawn(tmp_path, name)
    path = tmp_path / "block.toml"
    listed = ", ".join(f'"{name}"' for name in cells)
    path.write_text(f'[library]\ncells = [{listed}, "bare"]\nlayout = "{tmp_path}/{{cell}}.gds"\n{text}')
    return path


def netlist(tmp_path: Path, devices: dict[str, int]) -> Path:
    """An extracted netlist with the given count of transistors in each subcircuit."""
    lines = []
    for cell, count in devices.items():
        lines.append(f".subckt {cell} D G S B")
        lines += [f"X{index} D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15" for index in range(count)]
        lines += ["Rw0 D D__1 0.2", ".ends"]
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench ring\n" + "\n".join(lines) + "\n")
    return path


def one_each(tmp_path: Path, cells: list[str]) -> Path:
    return netlist(tmp_path, {cell: 1 for cell in cells})


def report_gates(row) -> int:
    return sum(1 for _ in ring.gates_of(row.canvas.cell).each())


def run(config_path: Path, netlist_path: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "fusedcells.checks.ring_bench", str(config_path), str(netlist_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def test_every_cell_passing_gives_one(tmp_path, capsys):
    assert judge(config(tmp_path, ["good", "deep"]), one_each(tmp_path, ["good", "deep"]), LIBRARY)
    assert capsys.readouterr().out.splitlines() == [
        "good: ring: PASS, 1 gate in 1 instance of 1 cell inside their rings",
        "deep: ring: PASS, 1 gate in 1 instance of 1 cell inside their rings",
    ]


@pytest.mark.parametrize("cells", [["good", "open"], ["open", "good"], ["deep", "no_ntap"], ["no_ntap", "deep"]])
def test_one_failing_cell_in_either_order_gives_zero(tmp_path, cells, capsys):
    assert not judge(config(tmp_path, cells), one_each(tmp_path, cells), LIBRARY)
    failing = [line for line in capsys.readouterr().out.splitlines() if "FAIL" in line]
    assert len(failing) == 1


def test_cells_without_rings_are_left_to_their_parents(tmp_path):
    assert [cell for cell, _, _ in ringed(config(tmp_path, ["good"]), LIBRARY)] == ["good"]


def test_cell_entry_gives_its_own_layout(tmp_path):
    moved = tmp_path / "elsewhere.gds"
    path = config(tmp_path, ["good"], f'[[cell]]\nname = "good"\nlayout = "{moved}"\n')
    (tmp_path / "good.gds").rename(moved)
    assert ringed(path, LIBRARY) == [("good", "taps", moved)]


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def test_transistors_are_counted_per_subcircuit(tmp_path):
    path = netlist(tmp_path, {"good": 3, "deep": 1})
    text = path.read_text().replace("X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                                    "X0 D G S B sky130_fd_pr__pfet_01v8_lvt\n+ w=1 l=0.15 m=2", 1)
    text += ".subckt caps A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n"
    path.write_text(text)
    assert transistors(path) == {"good": 4, "deep": 1, "caps": 0}


@pytest.mark.parametrize("extracted", [0, 2])
def test_gates_unequal_to_extracted_transistors_is_an_error(tmp_path, extracted):
    path = config(tmp_path, ["good", "deep"])
    with pytest.raises(RingCheckError, match=f"deep: the check found 1 gate in .* holds {extracted} transistors"):
        judge(path, netlist(tmp_path, {"good": 1, "deep": extracted}), LIBRARY)


def test_ringed_cell_missing_from_the_netlist_is_an_error(tmp_path):
    path = config(tmp_path, ["good", "deep"])
    with pytest.raises(RingCheckError, match="holds no subcircuit deep"):
        judge(path, one_each(tmp_path, ["good"]), LIBRARY)


@pytest.mark.parametrize("text, message", [
    (".subckt good D\nX0 D D D D sky130_fd_pr__nfet_01v8\n", "subcircuit good has no .ends"),
    (".subckt good D\n.subckt deep D\n.ends\n.ends\n", "unbalanced .subckt"),
    (".ends\n", "unbalanced .ends"),
])
def test_garbled_netlist_is_an_error(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(RingCheckError, match=message):
        transistors(path)


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="can't be read"):
        transistors(tmp_path / "absent.spice")


# ----------------------------------------------------------------------------
# Inputs that give no figure
# ----------------------------------------------------------------------------

def test_missing_layout_is_an_error(tmp_path):
    path = config(tmp_path, ["good"])
    (tmp_path / "good.gds").unlink()
    with pytest.raises(RingCheckError, match="does not exist"):
        judge(path, one_each(tmp_path, ["good"]), LIBRARY)


def test_ringed_cell_without_layout_is_an_error(tmp_path):
    path = config(tmp_path, ["good"], '[[cell]]\nname = "good"\nlayout = ""\n')
    with pytest.raises(RingCheckError, match="has no layout"):
        ringed(path, LIBRARY)


def test_configuration_without_ringed_cells_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="no cell of .* holds its own rings"):
        ringed(config(tmp_path, ["nokit_amp"]), LIBRARY)


@pytest.mark.parametrize("text, message", [
    ("[library\ncells = 1", "can't be read"),
    ('[spice]\ninit = ["set num_threads=1"]\n', "has no \\[library\\] cells and layout"),
    ('[library]\ncells = "good"\nlayout = "x"\n', "has no \\[library\\] cells and layout"),
])
def test_garbled_configuration_is_an_error(tmp_path, text, message):
    path = tmp_path / "block.toml"
    path.write_text(text)
    with pytest.raises(RingCheckError, match=message):
        ringed(path, LIBRARY)


def test_missing_configuration_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="can't be read"):
        ringed(tmp_path / "absent.toml", LIBRARY)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_prints_the_figure_for_library_cells(tmp_path):
    """The library's own cells, drawn from source into a scratch folder."""
    spec, kind = next((spec, kind) for spec, kind in cells.RINGED if kind == "dnw")
    row = build.ringed_row(spec, kind)
    views.write_gds(row.canvas, tmp_path / f"{row.name}.gds")
    result = run(config(tmp_path, [row.name]), netlist(tmp_path, {row.name: report_gates(row)}))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "ring_ok = 1"


@pytest.mark.parametrize("broken", ["missing layout", "garbled configuration", "missing netlist"])
def test_error_exits_non_zero_without_a_figure(tmp_path, broken, capsys):
    path = config(tmp_path, ["follower"])
    cells_spice = one_each(tmp_path, ["follower"])
    if broken == "garbled configuration":
        path.write_text("[library\n")
    if broken == "missing netlist":
        cells_spice.unlink()
    assert ring_bench.main([str(path), str(cells_spice)]) == 2
    printed = capsys.readouterr()
    assert "ring_ok" not in printed.out
    assert "ring: error:" in printed.err
