# ----------------------------------------------------------------------------
# bench_output.py : running a bench deck and reading its figures
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest


def figures_of(output: str, wanted: list[str]) -> dict:
    """Figures printed as 'name = number'; every wanted one, once, finite."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in wanted:
        values = found.get(name, [])
        if len(values) != 1:
            raise RuntimeError(f"bench failed: {name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise RuntimeError(f"bench failed: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise RuntimeError(f"bench failed: {name} = {values[0]} is not finite")
        figures[name] = value
    return figures


def run_deck(folder: Path, name: str, text: str) -> subprocess.CompletedProcess:
    """Write a deck into its own folder and run it in batch ngspice on one thread.

    A missing ngspice fails the test, and a non-zero exit raises.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / name
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset rndseed=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode:
        raise RuntimeError(f"bench failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    return done


def run_figures(folder: Path, name: str, text: str, wanted: list[str]) -> dict:
    """A deck's wanted figures; a failed run or a figure not printed raises."""
    return figures_of(run_deck(folder, name, text).stdout, wanted)


def kit_library() -> Path:
    """The kit's combined model library; a missing kit fails the test."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"{library} is missing")
    return library


def replaced(text: str, pattern: str, new: str, what: str, count: int = 1) -> str:
    """Deck lines matched by pattern and rewritten, which must be exactly count lines."""
    text, found = re.subn(pattern, new, text, flags=re.M)
    assert found == count, f"{what}: {found} lines matched"
    return text


def with_stub(text: str, stub: Path, params: dict, kit: bool = False) -> str:
    """A deck with parameters, stand-in cells and, if asked, the kit's tt models ahead of .control."""
    if not stub.is_file():
        pytest.fail(f"{stub} is missing")
    line = " ".join(f"{name}={value}" for name, value in params.items())
    models = f".lib {kit_library()} tt\n" if kit else ""
    return text.replace(".control", f".param {line}\n.include {stub}\n{models}.control", 1)


def copies_as(text: str, copies: dict, cell: str, block: str = "fastlock_cp") -> str:
    """A deck whose copies of block, named by instance, are cell with their own parameters."""
    for copy, given in copies.items():
        words = " ".join(f"{name}={value}" for name, value in given.items())
        text = replaced(text, rf"^({copy} .*?){block}$", rf"\g<1>{cell} {words}".rstrip(), copy)
    return text
