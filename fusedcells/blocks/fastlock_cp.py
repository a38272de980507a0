# ----------------------------------------------------------------------------
# fastlock_cp.py : schematic of the fast-lock charge pump
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import hdl21 as h

from .. import cells
from ..primitives import mirror_array, switch_pair
from ..primitives.netlist import Circuit
from ..primitives.switch_pair import SwitchSpec
from . import fl_switch, follower, level_shifter

NAME = "fastlock_cp"
PORTS = ["VDD", "VDDL", "VSS", "IREF", "UP_L", "DN_L", "FL_L", "CPOUT", "RZ"]

# contacted diffusion beside a gate, for the junctions of devices not drawn yet
END = 0.29

@dataclass(frozen=True)
class Sizing:
    """Devices of the pump that are not in a signed-off cell, and the cells' sizes."""
    up: SwitchSpec = cells.SWITCHES[0]
    upsu: SwitchSpec = cells.SWITCHES[1]
    dn: SwitchSpec = cells.SWITCHES[2]
    dnsu: SwitchSpec = cells.SWITCHES[3]
    # cascode gate diodes, (w, l, fingers)
    diode_n: tuple = (1.5, 5.3, 1)
    diode_p: tuple = (4.0, 2.4, 1)
    # P bias line PB: uncascoded feed on the N gate line and its diode, 10 uA,
    # (w, l, fingers); the arrays' units are two fingers each
    pb_feed: tuple = (3.0, 5.3, 2)
    pb_diode: tuple = (8.0, 2.4, 2)
    # outputs on PB, (w, l, fingers): N cascode diode, follower bias, VLO
    pb_vcn: tuple = (8.0, 2.4, 2)
    pb_ibf: tuple = (8.0, 2.4, 4)
    pb_vlo: tuple = (8.0, 2.4, 1)
    # clamp levels: VLO a resistor to VSS, VHI a resistor from VDD with a sink
    # on the N gate line; xhigh poly of 0.35 um, lengths in um
    vlo_r: float = 3.3
    vhi_r: float = 3.55
    vhi_sink: tuple = (3.0, 5.3)
    # P gate servo, N side: input pair, tail on the N gate line, cascodes,
    # loads, output devices, (w, l)
    servo_pair: tuple = (4.0, 1.0)
    servo_tail: tuple = (3.0, 5.3)
    servo_cas: tuple = (4.0, 1.0)
    servo_load: tuple = (4.0, 1.0)
    servo_source: tuple = (0.8, 1.0)
    servo_sink: tuple = (1.0, 2.0)
    # P gate servo, P side: input pair, tail on PB (w, l, fingers), loads and
    # the mirrors that add their currents into the N side's loads
    servo_ppair: tuple = (2.0, 2.0)
    servo_ptail: tuple = (8.0, 2.4, 1)
    servo_pload: tuple = (4.0, 1.0)
    # replica node to DMP, xhigh poly of 0.35 um, length in um
    servo_r: float = 8.75
    # gate logic at 1.8 V: nand and inverter widths, l 0.15
    logic_n: float = 1.0
    logic_p: float = 2.0
    # FL drivers, slowed: (w_n, w_p, l)
    slow: tuple = (0.42, 0.84, 1.0)
    # speed-up cascode gate switches, (w_n, w_p)
    cassw: tuple = (1.0, 2.0)


SIZING = Sizing()


def _mos(circuit: Circuit, name: str, kind: str, d: str, g: str, s: str, b: str,
         w: float, l: float, fingers: int = 1) -> None:
    """fingers parallel devices of w each, with the junctions of a finger between contacts."""
    junction = (round(w * END, 6), round(w + 2 * END, 6))
    for k in range(fingers):
        suffix = "" if fingers == 1 else f"_{k}"
        circuit.mos(f"{name}{suffix}", kind, d, g, s, w, l, junction, junction, b=b)


def _sized(circuit: Circuit, name: str, kind: str, nets: str, dims: tuple) -> None:
    """A device on nets "D G S B", sized by (w, l) or (w, l, fingers)."""
    _mos(circuit, name, kind, *nets.split(), *dims)


def bias(size: Sizing) -> Circuit:
    """Cascode gate diodes, the P bias line and its outputs, the clamp levels and
    the speed-up cascode gate switches."""
    circuit = Circuit(f"{NAME}_bias", ["VCN", "VCP", "VCNSU", "VCPSU", "FLS", "FLBS", "NG", "PB", "IBF",
                                       "VLO", "VHI", "VDD", "VSS"])
    _sized(circuit, "diode_n", "nfet_01v8", "VCN VCN VSS VSS", size.diode_n)
    _sized(circuit, "diode_p", "pfet_01v8", "VCP VCP VDD VDD", size.diode_p)

    # PB from the N gate line without a cascode, so it needs no VCN
    _sized(circuit, "pb_feed", "nfet_01v8", "PB NG VSS VSS", size.pb_feed)
    _sized(circuit, "pb_diode", "pfet_01v8", "PB PB VDD VDD", size.pb_diode)
    _sized(circuit, "pb_vcn", "pfet_01v8", "VCN PB VDD VDD", size.pb_vcn)
    _sized(circuit, "pb_ibf", "pfet_01v8", "IBF PB VDD VDD", size.pb_ibf)

    # clamp levels of the servo
    _sized(circuit, "pb_vlo", "pfet_01v8", "VLO PB VDD VDD", size.pb_vlo)
    circuit.resistor("vlo", "VLO", "VSS", "VSS", size.vlo_r)
    _sized(circuit, "vhi_sink", "nfet_01v8", "VHI NG VSS VSS", size.vhi_sink)
    circuit.resistor("vhi", "VDD", "VHI", "VSS", size.vhi_r)

    wn, wp = size.cassw
    # VCNSU: VCN while FL is high, VSS while it is low
    _mos(circuit, "pass_nn", "nfet_01v8_lvt", "VCNSU", "FLS", "VCN", "VSS", wn, 0.15)
    _mos(circuit, "pass_np", "pfet_01v8_lvt", "VCNSU", "FLBS", "VCN", "VDD", wp, 0.35)
    _mos(circuit, "off_n", "nfet_01v8", "VCNSU", "FLBS", "VSS", "VSS", wn, 0.15)
    # VCPSU: VCP while FL is high, VDD while it is low
    _mos(circuit, "pass_pn", "nfet_01v8_lvt", "VCPSU", "FLS", "VCP", "VSS", wn, 0.15)
    _mos(circuit, "pass_pp", "pfet_01v8_lvt", "VCPSU", "FLBS", "VCP", "VDD", wp, 0.35)
    _mos(circuit, "off_p", "pfet_01v8", "VCPSU", "FLS", "VDD", "VDD", wp, 0.15)
    return circuit


def servo(size: Sizing) -> Circuit:
    """P gate line PG from the replica node RPL against CPOUT, held within VLO to VHI.

    An N pair and a P pair work into the same loads, the N pair from
    mid-range up and the P pair from mid-range down, so the servo starts
    from any CPOUT.  The resistor from RPL to DMP makes RPL a low-impedance
    node, so the loop has one dominant pole, at PG with the P array's gates.
    """
    circuit = Circuit(f"{NAME}_servo", ["RPL", "DMP", "CPOUT", "PG", "NG", "PB", "VLO", "VHI", "VDD", "VSS"])
    circuit.resistor("s", "RPL", "DMP", "VSS", size.servo_r)

    # N pair; the cascode on the CPOUT side starves it once CPOUT nears VHI
    _sized(circuit, "in_p", "nfet_01v8_lvt", "MA RPL T VSS", size.servo_pair)
    _sized(circuit, "in_n", "nfet_01v8_lvt", "MB CPOUT T VSS", size.servo_pair)
    _sized(circuit, "tail", "nfet_01v8", "T NG VSS VSS", size.servo_tail)
    _sized(circuit, "cas_a", "nfet_01v8_lvt", "A VDD MA VSS", size.servo_cas)
    _sized(circuit, "cas_b", "nfet_01v8_lvt", "B VHI MB VSS", size.servo_cas)
    _sized(circuit, "load_a", "pfet_01v8_lvt", "A A VDD VDD", size.servo_load)
    _sized(circuit, "load_b", "pfet_01v8_lvt", "B B VDD VDD", size.servo_load)
    _sized(circuit, "source", "pfet_01v8_lvt", "PG A VDD VDD", size.servo_source)
    _sized(circuit, "turn", "pfet_01v8_lvt", "C B VDD VDD", size.servo_source)
    _sized(circuit, "sink_c", "nfet_01v8", "C C VSS VSS", size.servo_sink)
    _sized(circuit, "sink", "nfet_01v8", "PG C VSS VSS", size.servo_sink)

    # P pair; the device on VLO in series on the CPOUT side starves it once
    # CPOUT nears VLO.  Its loads are mirrored into the N side's loads, the
    # RPL side's into B and the CPOUT side's into A.
    _sized(circuit, "pin_p", "pfet_01v8_lvt", "DA RPL TP VDD", size.servo_ppair)
    _sized(circuit, "pin_n", "pfet_01v8_lvt", "XB CPOUT TP VDD", size.servo_ppair)
    _sized(circuit, "pin_lo", "pfet_01v8_lvt", "DB VLO XB VDD", size.servo_ppair)
    _sized(circuit, "ptail", "pfet_01v8", "TP PB VDD VDD", size.servo_ptail)
    _sized(circuit, "pload_a", "nfet_01v8_lvt", "DA DA VSS VSS", size.servo_pload)
    _sized(circuit, "pload_b", "nfet_01v8_lvt", "DB DB VSS VSS", size.servo_pload)
    _sized(circuit, "pcross_a", "nfet_01v8_lvt", "B DA VSS VSS", size.servo_pload)
    _sized(circuit, "pcross_b", "nfet_01v8_lvt", "A DB VSS VSS", size.servo_pload)
    return circuit


def steer(size: Sizing) -> Circuit:
    """Y = A and EN, YB = not Y, at 1.8 V: a nand and an inverter."""
    circuit = Circuit(f"{NAME}_steer", ["A", "EN", "Y", "YB", "VDD", "VSS"])
    wn, wp = size.logic_n, size.logic_p
    _mos(circuit, "nand_pa", "pfet_01v8", "YB", "A", "VDD", "VDD", wp, 0.15)
    _mos(circuit, "nand_pe", "pfet_01v8", "YB", "EN", "VDD", "VDD", wp, 0.15)
    _mos(circuit, "nand_na", "nfet_01v8", "YB", "A", "X", "VSS", 2 * wn, 0.15)
    _mos(circuit, "nand_ne", "nfet_01v8", "X", "EN", "VSS", "VSS", 2 * wn, 0.15)
    _mos(circuit, "inv_p", "pfet_01v8", "Y", "YB", "VDD", "VDD", 2 * wp, 0.15)
    _mos(circuit, "inv_n", "nfet_01v8", "Y", "YB", "VSS", "VSS", 2 * wn, 0.15)
    return circuit


def slow(size: Sizing) -> Circuit:
    """FLS and FLBS: FL and FLB through weak inverters, so that their edges take nanoseconds."""
    circuit = Circuit(f"{NAME}_slow", ["FL", "FLB", "FLS", "FLBS", "VDD", "VSS"])
    wn, wp, l = size.slow
    _mos(circuit, "fls_p", "pfet_01v8", "FLS", "FLB", "VDD", "VDD", wp, l)
    _mos(circuit, "fls_n", "nfet_01v8", "FLS", "FLB", "VSS", "VSS", wn, l)
    _mos(circuit, "flbs_p", "pfet_01v8", "FLBS", "FL", "VDD", "VDD", wp, l)
    _mos(circuit, "flbs_n", "nfet_01v8", "FLBS", "FL", "VSS", "VSS", wn, l)
    return circuit


# ----------------------------------------------------------------------------
# Bias currents from the drawn ratios
# ----------------------------------------------------------------------------

def expected_bias_ua(iref_ua: float = 10.0, n_spec=None, size: Sizing = SIZING) -> dict:
    """Each bias current from IREF and the drawn W/L ratios.

    The N unit carries IREF over the N reference's units.  BP is a unit of the
    N array, and the PB feed sets PB, whose outputs scale by their width over
    the PB diode's; devices of one line share their length.
    """
    n_spec = n_spec or cells.N_ARRAY
    n_unit = iref_ua / n_spec.devices[0].units
    n_units = {device.name: device.units * n_spec.bias_width / n_spec.w for device in n_spec.bias}
    w, l, fingers = size.pb_feed
    if l != n_spec.l:
        raise ValueError(f"the PB feed's length {l} is not the N array's {n_spec.l}")
    # an array unit is two fingers of the array's width
    pb = n_unit * fingers * w / (2 * n_spec.w)

    def on_pb(device):
        width, length, count = device
        if length != size.pb_diode[1]:
            raise ValueError(f"a PB output's length {length} is not the PB diode's {size.pb_diode[1]}")
        return pb * count * width / (size.pb_diode[2] * size.pb_diode[0])

    return {"ivcn_ua": on_pb(size.pb_vcn), "ivcp_ua": n_unit * n_units["BP"], "ibf_ua": on_pb(size.pb_ibf)}


def bias_misses(measured: dict, expected_ua: dict, tolerance: float = 0.10) -> list[str]:
    """Bias currents more than tolerance off their expected values, or not read."""
    misses = []
    for name, expected in expected_ua.items():
        value = measured.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            misses.append(f"{name}: not read ({value!r})")
        elif abs(value / expected - 1) > tolerance:
            misses.append(f"{name}: {value:.4g} uA against {expected:.4g} uA from the drawn ratios")
    return misses


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

@dataclass
class Schematic:
    name: str
    ports: list[str]
    module: h.Module


def _connect(module: h.Module, signals: dict, name: str, of: h.Module, ports: list[str], nets: dict) -> None:
    missing = [port for port in ports if port not in nets]
    extra = [port for port in nets if port not in ports]
    if missing or extra:
        raise ValueError(f"{name}: ports {missing} not connected, {extra} unknown")
    for net in nets.values():
        if net not in signals:
            signals[net] = module.add(h.Signal(name=net))
    module.add(h.Instance(of=of, name=name)(**{port: signals[net] for port, net in nets.items()}))


def build(size: Sizing = SIZING, n_array=None, p_array=None) -> Schematic:
    """The block's schematic, one Hdl21 module holding every cell once."""
    n_spec = n_array or cells.N_ARRAY
    p_spec = p_array or cells.P_ARRAY
    parts = {
        "n": mirror_array.build(n_spec).circuit,
        "p": mirror_array.build(p_spec).circuit,
        "up": switch_pair.build(size.up).circuit,
        "upsu": switch_pair.build(size.upsu).circuit,
        "dn": switch_pair.build(size.dn).circuit,
        "dnsu": switch_pair.build(size.dnsu).circuit,
        "follower": follower.build().circuit,
        "fl": fl_switch.build().circuit,
        "shifter": level_shifter.build().circuit,
        "bias": bias(size),
        "servo": servo(size),
        "steer": steer(size),
        "slow": slow(size),
    }
    modules = {}
    for key, circuit in parts.items():
        if circuit.name not in modules:
            modules[circuit.name] = circuit.module()
    module = h.Module(name=NAME)
    signals = {port: module.add(h.Port(name=port)) for port in PORTS}

    def place(name, key, nets):
        circuit = parts[key]
        _connect(module, signals, name, modules[circuit.name], circuit.ports, nets)

    # arrays: every output named as the net it feeds
    place("n_array", "n", {"REF": "IREF", "CAS": "VCN", "CASSU": "VCNSU", "FEED": "RPL",
                           "DN": "SDN", "DNSU": "SDNSU", "BP": "VCP", "B": "VSS"})
    place("p_array", "p", {"REF": "PG", "RD": "PRD", "CAS": "VCP", "CASSU": "VCPSU", "UP": "SUP",
                           "UPSU": "SUPSU", "B": "VDD"})

    # P reference through a copy of the UP switch, held on, to the replica node
    place("sw_rep", "up", {"S": "PRD", "DA": "RPL", "GA": "VSS", "DB": "RPL", "GB": "VDD", "B": "VDD"})
    place("servo", "servo", {"RPL": "RPL", "DMP": "DMP", "CPOUT": "CPOUT", "PG": "PG", "NG": "IREF",
                             "PB": "PB", "VLO": "VLO", "VHI": "VHI", "VDD": "VDD", "VSS": "VSS"})
    place("bias", "bias", {"VCN": "VCN", "VCP": "VCP", "VCNSU": "VCNSU", "VCPSU": "VCPSU",
                           "FLS": "FLS", "FLBS": "FLBS", "NG": "IREF", "PB": "PB", "IBF": "IBF",
                           "VLO": "VLO", "VHI": "VHI", "VDD": "VDD", "VSS": "VSS"})

    # level shifters
    for tag in ("UP", "DN", "FL"):
        place(f"shift_{tag.lower()}", "shifter", {"IN": f"{tag}_L", "OUT": tag, "OUTB": f"{tag}B",
                                                  "VDD": "VDD", "VDDL": "VDDL", "VSS": "VSS"})

    # speed-up gating and the slowed FL drivers
    place("steer_up", "steer", {"A": "UP", "EN": "FL", "Y": "UPSU", "YB": "UPSUB", "VDD": "VDD", "VSS": "VSS"})
    place("steer_dn", "steer", {"A": "DN", "EN": "FL", "Y": "DNSU", "YB": "DNSUB", "VDD": "VDD", "VSS": "VSS"})
    place("slow", "slow", {"FL": "FL", "FLB": "FLB", "FLS": "FLS", "FLBS": "FLBS", "VDD": "VDD", "VSS": "VSS"})

    # switch pairs: A to CPOUT, B to DMP; a pfet conducts with its gate low
    place("sw_up", "up", {"S": "SUP", "DA": "CPOUT", "GA": "UPB", "DB": "DMP", "GB": "UP", "B": "VDD"})
    place("sw_upsu", "upsu", {"S": "SUPSU", "DA": "CPOUT", "GA": "UPSUB", "DB": "DMP", "GB": "UPSU", "B": "VDD"})
    place("sw_dn", "dn", {"S": "SDN", "DA": "CPOUT", "GA": "DN", "DB": "DMP", "GB": "DNB", "B": "VSS"})
    place("sw_dnsu", "dnsu", {"S": "SDNSU", "DA": "CPOUT", "GA": "DNSU", "DB": "DMP", "GB": "DNSUB", "B": "VSS"})

    # dump-node follower, its loop closed at FB, and the FL transmission gate
    place("follower", "follower", {"CPOUT": "CPOUT", "FB": "DMP", "DMP": "DMP", "IB": "IBF",
                                   "VDD": "VDD", "VSS": "VSS"})
    place("fl_gate", "fl", {"CPOUT": "CPOUT", "RZ": "RZ", "FL": "FLS", "FLB": "FLBS", "VDD": "VDD", "VSS": "VSS"})

    return Schematic(NAME, list(PORTS), module)
