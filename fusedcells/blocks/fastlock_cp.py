# ----------------------------------------------------------------------------
# fastlock_cp.py : schematic of the fast-lock charge pump
# ----------------------------------------------------------------------------
"""Schematic of the block fastlock_cp, through Hdl21.

IREF (10 uA) is sunk by the N array's reference.  The N array's FEED output
sinks 40 uA from the P array's reference, and both references are
low-voltage cascode references.  DN, DNSU, UP and UPSU are the legs.  The
cascode gates come from two diodes on bias outputs of the arrays: the N
cascode gate VCN from an nfet diode fed by the P array's BN output, and the
P cascode gate VCP from a pfet diode drained by the N array's BP output.
That loop has a state without current.  A start-up circuit senses VCN: while
VCN is below an nfet threshold, a weak pfet pulls the node START high and an
nfet from VDD feeds VCN; once the loop runs, VCN holds START low and the
feed is off.  The follower's bias current comes from the P
array's IBF output.

The speed-up cascode gates VCNSU and VCPSU are switched between the cascode
gate line and the rail by FL, through transmission gates and pull devices
driven by the slowed FL signals FLS and FLBS.  Each leg has its own switch
pair; the speed-up pairs take UP or DN gated with FL at 1.8 V, so they stay
steered to DMP while FL is low.  The normal pairs take the shifters'
outputs directly.  DMP follows CPOUT through the follower, and the FL
transmission gate joins CPOUT to RZ.

The bias, the speed-up gating and the FL drivers are schematic cells of this
module until the block layout draws them (build step 5).  The two arrays
below carry the bias units and are not yet signed off in primitives.toml,
so the block is not yet part of the build.
"""

from dataclasses import dataclass

import hdl21 as h

from .. import cells
from ..primitives import mirror_array, switch_pair
from ..primitives.mirror_array import MirrorDevice, MirrorSpec
from ..primitives.netlist import Circuit
from ..primitives.switch_pair import SwitchSpec
from . import fl_switch, follower, level_shifter

NAME = "fastlock_cp"
PORTS = ["VDD", "VDDL", "VSS", "IREF", "UP_L", "DN_L", "FL_L", "CPOUT", "RZ"]

# contacted diffusion beside a gate, for the junctions of devices not drawn yet
END = 0.29

# Arrays with bias units.  The N unit carries 10 uA; FEED's 40 uA makes the
# P unit 10 uA too, so BN gives the N cascode diode 10 uA and IBF the
# follower its 20 uA.  Three rows let single-unit devices sit at the centre.
# At ss with CPOUT at 1.3 V the UP cascode is crushed and the P mirror's
# own saturation sets the mismatch; the P fingers are 1.6 um long, where
# exploratory runs on nominal devices read -2.2% against -3.4% at 2.4 um.
N_ARRAY = MirrorSpec(
    kind="nfet_01v8", w=4.0, l=4.0, cascode_l=0.5, rows=3,
    devices=(MirrorDevice("REF", 1), MirrorDevice("FEED", 4), MirrorDevice("DN", 5),
             MirrorDevice("DNSU", 15, cascode_gate="CASSU"), MirrorDevice("BP", 2)),
)

P_ARRAY = MirrorSpec(
    kind="pfet_01v8", w=6.4, l=1.6, cascode_l=0.5, rows=3,
    devices=(MirrorDevice("REF", 4), MirrorDevice("UP", 5),
             MirrorDevice("UPSU", 15, cascode_gate="CASSU"), MirrorDevice("BN", 1),
             MirrorDevice("IBF", 2)),
)


@dataclass(frozen=True)
class Sizing:
    """Devices of the pump that are not in a signed-off cell, and the cells' sizes."""
    up: SwitchSpec = cells.SWITCHES[0]
    upsu: SwitchSpec = cells.SWITCHES[1]
    dn: SwitchSpec = cells.SWITCHES[2]
    dnsu: SwitchSpec = cells.SWITCHES[3]
    # cascode gate diodes, (w, l, fingers)
    diode_n: tuple = (2.0, 4.0, 1)
    diode_p: tuple = (5.4, 1.6, 1)
    # start-up: VCN sense nfet, START pull-up pfet and VCN feed nfet, (w, l)
    sense: tuple = (1.0, 1.0)
    pullup: tuple = (0.42, 4.0)
    feed: tuple = (0.42, 1.0)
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


def bias(size: Sizing) -> Circuit:
    """Cascode gate diodes, start-up feed and the speed-up cascode gate switches."""
    circuit = Circuit(f"{NAME}_bias", ["VCN", "VCP", "VCNSU", "VCPSU", "FLS", "FLBS", "VDD", "VSS"])
    w, l, n = size.diode_n
    _mos(circuit, "diode_n", "nfet_01v8", "VCN", "VCN", "VSS", "VSS", w, l, n)
    w, l, n = size.diode_p
    _mos(circuit, "diode_p", "pfet_01v8", "VCP", "VCP", "VDD", "VDD", w, l, n)
    w, l = size.sense
    _mos(circuit, "start_sense", "nfet_01v8", "START", "VCN", "VSS", "VSS", w, l)
    w, l = size.pullup
    _mos(circuit, "start_pullup", "pfet_01v8", "START", "VSS", "VDD", "VDD", w, l)
    w, l = size.feed
    _mos(circuit, "start_feed", "nfet_01v8", "VDD", "START", "VCN", "VSS", w, l)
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
    n_spec = n_array or N_ARRAY
    p_spec = p_array or P_ARRAY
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
    place("n_array", "n", {"REF": "IREF", "CAS": "VCN", "CASSU": "VCNSU", "FEED": "PREF",
                           "DN": "SDN", "DNSU": "SDNSU", "BP": "VCP", "B": "VSS"})
    place("p_array", "p", {"REF": "PREF", "CAS": "VCP", "CASSU": "VCPSU", "UP": "SUP",
                           "UPSU": "SUPSU", "BN": "VCN", "IBF": "IBF", "B": "VDD"})
    place("bias", "bias", {"VCN": "VCN", "VCP": "VCP", "VCNSU": "VCNSU", "VCPSU": "VCPSU",
                           "FLS": "FLS", "FLBS": "FLBS", "VDD": "VDD", "VSS": "VSS"})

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
