# ----------------------------------------------------------------------------
# cells.py : the signed-off cells and their sizes
# ----------------------------------------------------------------------------

from .primitives.device_row import RowSpec
from .primitives.mim import MimSpec
from .primitives.mirror_array import MirrorDevice, MirrorSpec
from .primitives.switch_pair import GateSpec, SwitchSpec

# pump mirror arrays; the N array's bias output sits beside its bottom row
N_ARRAY = MirrorSpec(
    kind="nfet_01v8", w=3.0, l=5.3, cascode_l=0.5, rows=3,
    devices=(MirrorDevice("REF", 1), MirrorDevice("FEED", 5), MirrorDevice("DN", 5),
             MirrorDevice("DNSU", 15, cascode_gate="CASSU")),
    bias=(MirrorDevice("BP", 1),),
)

P_ARRAY = MirrorSpec(
    kind="pfet_01v8", w=8.0, l=2.4, cascode_l=0.5, rows=2,
    devices=(MirrorDevice("REF", 4), MirrorDevice("UP", 4),
             MirrorDevice("UPSU", 12, cascode_gate="CASSU")),
    reference_drain="RD",
)

# a plain two-device mirror, to exercise the generator without cascodes
PLAIN = MirrorSpec(
    kind="nfet_01v8", w=2.0, l=1.0, cascode_l=None, rows=1,
    devices=(MirrorDevice("R", 2), MirrorDevice("O", 4)),
)

MIRRORS = [N_ARRAY, P_ARRAY, PLAIN]

# interdigitated rows
ROWS = [
    RowSpec(kind="nfet_01v8", w=2.0, l=0.5, pattern="ABBA", fingers=2, sources=(("A", "S"), ("B", "S"))),
    RowSpec(kind="pfet_01v8", w=2.0, l=0.5, pattern="ABAB", fingers=2),
    RowSpec(kind="nfet_01v8_lvt", w=1.0, l=0.15, pattern="AB", fingers=4),
    RowSpec(kind="pfet_01v8_lvt", w=1.0, l=0.35, pattern="ABCCBA", fingers=2, sources=(("A", "S"), ("B", "S"))),
]

# steering switch pairs, at the normal-leg and speed-up sizes
SWITCHES = [
    SwitchSpec(kind="pfet_01v8_lvt", w=4.0, l=0.35, fingers=4),
    SwitchSpec(kind="pfet_01v8_lvt", w=4.0, l=0.35, fingers=12),
    SwitchSpec(kind="nfet_01v8_lvt", w=2.0, l=0.15, fingers=4),
    SwitchSpec(kind="nfet_01v8_lvt", w=2.0, l=0.15, fingers=12),
]

# charge-compensated transmission gates
GATES = [
    GateSpec(w=2.0, fingers_n=4, fingers_p=8),
    GateSpec(w=2.0, fingers_n=8, fingers_p=16),
]

# rows in each kind of guard ring, with the ring's nets as their bodies
RINGED = [
    (RowSpec(kind="nfet_01v8", w=2.0, l=0.5, pattern="ABBA", fingers=2, sources=(("A", "S"), ("B", "S")),
             body="VSS"), "ptap"),
    (RowSpec(kind="pfet_01v8", w=2.0, l=0.5, pattern="ABAB", fingers=2, body="VDD"), "ntap"),
    (RowSpec(kind="nfet_01v8_lvt", w=1.0, l=0.15, pattern="AB", fingers=4, body="PW"), "dnw"),
]

# MiM capacitors alone, about 0.2 pF and 0.5 pF
MIMS = [
    MimSpec(w=10.0, l=10.0),
    MimSpec(w=16.0, l=16.0),
]
