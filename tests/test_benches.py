# ----------------------------------------------------------------------------
# test_benches.py : benches name cells and nodes that exist
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").glob("*.sp"))


def instances(text: str) -> dict[str, str]:
    """Instance name to cell name, for the x lines of a deck."""
    found = {}
    for line in text.splitlines():
        if re.match(r"^x\w+ ", line):
            words = line.split()
            found[words[0]] = words[-1]
    return found


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_cells_of_deck_are_committed(deck):
    for cell in instances(deck.read_text()).values():
        assert (ROOT / "netlists" / f"{cell}.spice").is_file(), cell


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_probed_nodes_exist(deck):
    text = deck.read_text()
    cells = instances(text)
    for instance, node in re.findall(r"v\((x\w+)\.(\w+)\)", text):
        netlist = (ROOT / "netlists" / f"{cells[instance]}.spice").read_text()
        assert re.search(rf"\b{node}\b", netlist), f"{deck.name}: {instance}.{node}"


def test_a_missing_node_is_caught(tmp_path):
    text = (ROOT / "benches" / "mirror_drain.sp").read_text().replace("REF_r1c4_xa", "REF_r9c9_xa")
    cells = instances(text)
    netlist = (ROOT / "netlists" / f"{cells['xn']}.spice").read_text()
    assert not re.search(r"\bREF_r9c9_xa\b", netlist)
