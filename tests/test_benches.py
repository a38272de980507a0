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


def missing_nodes(text: str) -> list[str]:
    cells = instances(text)
    missing = []
    for instance, node in re.findall(r"v\((x\w+)\.(\w+)\)", text):
        netlist = (ROOT / "netlists" / f"{cells[instance]}.spice").read_text()
        if not re.search(rf"\b{node}\b", netlist):
            missing.append(f"{instance}.{node}")
    return missing


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_probed_nodes_exist(deck):
    assert missing_nodes(deck.read_text()) == []


def test_a_missing_node_is_caught():
    text = (ROOT / "benches" / "mirror_drain.sp").read_text().replace("REF_r1c4_xa", "REF_r9c9_xa")
    assert missing_nodes(text) == ["xn.REF_r9c9_xa"] * text.count("REF_r9c9_xa")
