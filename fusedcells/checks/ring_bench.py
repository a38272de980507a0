# ----------------------------------------------------------------------------
# ring_bench.py : ring rule of a configuration's cells, as a figure
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
import traceback
from pathlib import Path

from ..build import ringed_cells
from .ring import PREFIX, RingCheckError, check, counted

MOS = re.compile(r"\bsky130_fd_pr__[np]fet_\w+")


def ringed(config: Path, library: dict[str, str]) -> list[tuple[str, str, Path]]:
    """Each cell of the configuration that holds its own rings, with its kind and GDS."""
    try:
        settings = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RingCheckError(f"configuration {config} can't be read: {error}") from None
    cells = settings.get("library", {}).get("cells")
    layout = settings.get("library", {}).get("layout")
    if not isinstance(cells, list) or not isinstance(layout, str):
        raise RingCheckError(f"configuration {config} has no [library] cells and layout")

    # a [[cell]] entry may give its own layout
    own = {entry.get("name"): entry["layout"] for entry in settings.get("cell", []) if "layout" in entry}
    found = []
    for cell in cells:
        if cell in library:
            path = own.get(cell, layout)
            if not path:
                raise RingCheckError(f"cell {cell} holds its own rings but has no layout in {config}")
            found.append((cell, library[cell], Path(path.replace("{cell}", cell))))
    if not found:
        raise RingCheckError(f"no cell of {config} holds its own rings")
    return found


def transistors(netlist: Path) -> dict[str, int]:
    """MOS devices in each subcircuit of an extracted netlist."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise RingCheckError(f"netlist {netlist} can't be read: {error}") from None
    counts: dict[str, int] = {}
    cell = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and cell is None and len(words) > 1:
            cell = words[1]
            counts[cell] = 0
        elif keyword == ".ends" and cell is not None:
            cell = None
        elif keyword in (".subckt", ".ends"):
            raise RingCheckError(f"netlist {netlist}: unbalanced {words[0]} in {line.strip()!r}")
        elif cell is not None and keyword[0] in "xm" and MOS.search(line):
            multiplier = re.search(r"\bm\s*=\s*(\d+)\b", line, re.IGNORECASE)
            counts[cell] += int(multiplier[1]) if multiplier else 1
    if cell is not None:
        raise RingCheckError(f"netlist {netlist}: subcircuit {cell} has no .ends")
    return counts


def judge(config: Path, netlist: Path, library: dict[str, str]) -> bool:
    """Check each ringed cell of the configuration, print its lines, and say whether all pass.

    The gates the check finds in each layout must be as many as the
    transistors extracted from it, so that no device escapes the rule.
    """
    extracted = transistors(netlist)
    passed = True
    for cell, kind, gds in ringed(config, library):
        if cell not in extracted:
            raise RingCheckError(f"netlist {netlist} holds no subcircuit {cell}; name it in the ring bench's cell list")
        report = check(gds, {cell: kind})
        if report.gates != extracted[cell]:
            raise RingCheckError(f"{cell}: the check found {counted(report.gates, 'gate')} in {gds}, "
                                 f"and its extracted netlist holds {counted(extracted[cell], 'transistor')}")
        for line in report.lines():
            print(f"{cell}: {line}")
        passed = passed and report.passed
    return passed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m fusedcells.checks.ring_bench",
        description="Run the ring rule check on every cell of a sign-off configuration that holds its own "
                    "rings, and print ring_ok = 1 when every gate keeps the rule, 0 when one does not.")
    parser.add_argument("config", metavar="CONFIG", help="sign-off configuration, signoff/NAME.toml")
    parser.add_argument("netlist", metavar="NETLIST", help="the cells' extracted netlist ($SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    try:
        passed = judge(Path(arguments.config), Path(arguments.netlist), ringed_cells())
    except RingCheckError as error:
        print(f"{PREFIX} error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print(f"{PREFIX} error: the ring bench crashed on {arguments.config}", file=sys.stderr)
        return 2
    print(f"ring_ok = {1 if passed else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
