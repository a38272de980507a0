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
        "follower", "fl_gate", "servo", "sw_rep"])


def terminals(body: str, instance: str) -> list[str]:
    return re.search(rf"^x{instance}\n\+ ([^\n]*)\n", body, flags=re.M).group(1).split()


def test_iref_is_the_only_reference(netlist):
    # IREF flows into the N reference; the servo's tail, the PB feed and the
    # VHI sink only take its gate line
    _, body = subcircuits(netlist)["fastlock_cp"]
    assert terminals(body, "n_array")[0] == "IREF"
    users = sorted(name for name, nets in re.findall(r"^x(\w+)\n\+ ([^\n]*)\n", body, flags=re.M)
                   if "IREF" in nets.split())
    assert users == ["bias", "n_array", "servo"]
    for cell, expected in (("servo", [("T", "VSS")]), ("bias", [("PB", "VSS"), ("PB", "VSS"), ("VHI", "VSS")])):
        ports, inner = subcircuits(netlist)[f"fastlock_cp_{cell}"]
        assert terminals(body, cell)[ports.index("NG")] == "IREF"
        assert re.findall(r"^\+ (\S+) NG (\S+) ", inner, flags=re.M) == expected


# replica and servo: PG must rise with RPL and fall with CPOUT

def test_the_p_reference_feeds_the_replica_node(netlist):
    cells = subcircuits(netlist)
    _, body = cells["fastlock_cp"]

    def nets(instance):
        cell = re.search(rf"^x{instance}\n\+ [^\n]*\n\+ (\S+)", body, flags=re.M).group(1)
        return dict(zip(cells[cell][0], terminals(body, instance)))

    n_nets, p_nets = nets("n_array"), nets("p_array")
    assert n_nets["FEED"] == "RPL"
    assert p_nets["REF"] == "PG" and p_nets["RD"] == "PRD"
    assert terminals(body, "sw_rep") == ["RPL", "VSS", "PRD", "RPL", "VDD", "VDD"]


@pytest.mark.parametrize("device, drain, gate", [
    ("in_p", "MA", "RPL"), ("in_n", "MB", "CPOUT"), ("cas_a", "A", "VDD"), ("cas_b", "B", "VHI"),
    ("pin_p", "DA", "RPL"), ("pin_n", "XB", "CPOUT"), ("pin_lo", "DB", "VLO"),
    ("pcross_a", "B", "DA"), ("pcross_b", "A", "DB"), ("source", "PG", "A"),
    ("turn", "C", "B"), ("sink_c", "C", "C"), ("sink", "PG", "C"),
])
def test_servo_senses_in_the_right_sense(netlist, device, drain, gate):
    _, servo = subcircuits(netlist)["fastlock_cp_servo"]
    d, g = re.search(rf"^xm_{device}\n\+ (\S+) (\S+) ", servo, flags=re.M).groups()
    assert (d, g) == (drain, gate)


def test_servo_resistor_joins_rpl_to_dmp(netlist):
    _, servo = subcircuits(netlist)["fastlock_cp_servo"]
    assert re.search(r"^xr_s\n\+ RPL DMP VSS \n\+ sky130_fd_pr__res_xhigh_po_0p35\n", servo, flags=re.M)


def test_the_bias_does_not_pass_through_the_servo(netlist):
    # PB hangs on the N gate line without a cascode, and VCN and IBF hang on PB
    cells = subcircuits(netlist)
    _, body = cells["fastlock_cp_bias"]

    def terminals(name):
        return re.search(rf"^xm_{name}\n\+ ([^\n]*)\n", body, flags=re.M).group(1).split()

    assert terminals("pb_feed_0") == ["PB", "NG", "VSS", "VSS"]
    assert terminals("pb_diode_0") == ["PB", "PB", "VDD", "VDD"]
    assert terminals("pb_vcn_0") == ["VCN", "PB", "VDD", "VDD"]
    assert terminals("pb_ibf_0") == ["IBF", "PB", "VDD", "VDD"]
    assert "PG" not in cells["fastlock_cp_bias"][0]
    p_array = [name for name in cells if name.startswith("mirror_p_")]
    assert len(p_array) == 1 and cells[p_array[0]][0] == ["REF", "RD", "CAS", "CASSU", "UP", "UPSU", "B"]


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


# the servo's resistor in the netlist

def test_a_repeated_resistor_fails():
    circuit = fastlock_cp.servo(fastlock_cp.SIZING)
    with pytest.raises(ValueError, match="resistor s repeats"):
        circuit.resistor("s", "RPL", "DMP", "VSS", 1.0)


def test_resistor_length_follows_the_sizing(netlist):
    _, servo = subcircuits(netlist)["fastlock_cp_servo"]
    length = re.search(r"^xr_s\n\+ [^\n]*\n\+ [^\n]*\n\+ l=(\S+) ", servo, flags=re.M).group(1)
    assert float(length) == fastlock_cp.SIZING.servo_r
