# ----------------------------------------------------------------------------
# test_fastlock_cp.py : the pump schematic's pins, cells and connections
# ----------------------------------------------------------------------------

import re

import hdl21 as h
import pytest

from fusedcells import views
from fusedcells.blocks import fastlock_cp

# pins of the block, architecture section 1.2
PINS = ["VDD", "VDDL", "VSS", "IREF", "UP_L", "DN_L", "FL_L", "CPOUT", "RZ"]


@pytest.fixture(scope="module")
def netlist() -> str:
    schematic = fastlock_cp.build()
    return views.module_text(schematic.name, schematic.module)


def subcircuits(text: str) -> dict:
    found = re.findall(r"^\.SUBCKT (\S+)\n\+ ([^\n]*)\n(.*?)^\.ENDS", text, flags=re.M | re.S)
    return {name: (ports.split(), body) for name, ports, body in found}


def test_the_pins_are_those_of_the_block(netlist):
    ports, _ = subcircuits(netlist)["fastlock_cp"]
    assert ports == PINS


def test_every_element_is_a_cell_or_a_kit_device(netlist):
    # no ideal source, resistor or capacitor stays in the block
    for name, (_, body) in subcircuits(netlist).items():
        for line in body.splitlines():
            if line and not line.startswith(("+", "*")):
                assert line[0] == "x", f"{name}: {line}"
        for model in re.findall(r"^\+ (sky130_\w+)$", body, flags=re.M):
            assert model.startswith("sky130_fd_pr__"), f"{name}: {model}"


def test_the_top_holds_each_part_once(netlist):
    _, body = subcircuits(netlist)["fastlock_cp"]
    instances = re.findall(r"^x(\w+)$", body, flags=re.M)
    assert sorted(instances) == sorted([
        "n_array", "p_array", "bias", "shift_up", "shift_dn", "shift_fl",
        "steer_up", "steer_dn", "slow", "sw_up", "sw_upsu", "sw_dn", "sw_dnsu",
        "follower", "fl_gate"])


def test_iref_is_the_only_reference(netlist):
    _, body = subcircuits(netlist)["fastlock_cp"]
    array = re.search(r"^xn_array\n\+ ([^\n]*)\n", body, flags=re.M).group(1).split()
    assert array[0] == "IREF"
    references = [line for line in body.splitlines() if "IREF" in line.split()]
    assert len(references) == 1


def test_the_start_up_feed_is_turned_off_by_vcn(netlist):
    _, body = subcircuits(netlist)["fastlock_cp_bias"]

    def terminals(name):
        return re.search(rf"^xm_{name}\n\+ ([^\n]*)\n", body, flags=re.M).group(1).split()

    assert terminals("start_sense") == ["START", "VCN", "VSS", "VSS"]
    assert terminals("start_pullup") == ["START", "VSS", "VDD", "VDD"]
    assert terminals("start_feed") == ["VDD", "START", "VCN", "VSS"]


def test_a_port_left_open_fails():
    module = h.Module(name="top_open")
    leaf = fastlock_cp.steer(fastlock_cp.SIZING)
    with pytest.raises(ValueError, match="not connected"):
        fastlock_cp._connect(module, {}, "steer", leaf.module(), leaf.ports,
                             {"A": "UP", "EN": "FL", "Y": "UPSU", "VDD": "VDD", "VSS": "VSS"})


def test_an_unknown_port_fails():
    module = h.Module(name="top_extra")
    leaf = fastlock_cp.steer(fastlock_cp.SIZING)
    nets = {"A": "UP", "EN": "FL", "Y": "UPSU", "YB": "UPSUB", "VDD": "VDD", "VSS": "VSS", "Z": "X"}
    with pytest.raises(ValueError, match="unknown"):
        fastlock_cp._connect(module, {}, "steer", leaf.module(), leaf.ports, nets)
