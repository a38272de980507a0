# ----------------------------------------------------------------------------
# cells.py : the signed-off cells and their sizes
# ----------------------------------------------------------------------------

from .primitives.mirror_array import MirrorDevice, MirrorSpec

# pump mirror arrays
N_ARRAY = MirrorSpec(
    kind="nfet_01v8", w=3.0, l=4.0, cascode_l=0.5, rows=3,
    devices=(MirrorDevice("REF", 1), MirrorDevice("FEED", 5), MirrorDevice("DN", 5),
             MirrorDevice("DNSU", 15, cascode_gate="CASSU")),
)

P_ARRAY = MirrorSpec(
    kind="pfet_01v8", w=8.0, l=1.6, cascode_l=0.5, rows=2,
    devices=(MirrorDevice("REF", 4), MirrorDevice("UP", 4),
             MirrorDevice("UPSU", 12, cascode_gate="CASSU")),
)

MIRRORS = [N_ARRAY, P_ARRAY]
