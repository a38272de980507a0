# ----------------------------------------------------------------------------
# tech.py : sky130A layers, design rules and grid
# ----------------------------------------------------------------------------
"""Layers and rule values of sky130A used by the fusedcells generators.

Lengths are in micrometres.  Rule names follow the sky130 periphery rule
table, so that a DRC message can be traced back to the value used here.
"""

from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

DBU = 0.001          # um per database unit
GRID = 0.005         # manufacturing grid, um


def snap(value: float) -> float:
    """Round a length to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value: float) -> float:
    """Round a length up to the 5 nm grid."""
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 3)
    return round((int(steps) + 1) * GRID, 3)


def dbu(value: float) -> int:
    """Length in um to database units, on the grid."""
    return int(round(snap(value) / DBU))


# ----------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


NWELL = Layer("nwell", 64, 20)
DNWELL = Layer("dnwell", 64, 18)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
POLY = Layer("poly", 66, 20)
LICON = Layer("licon1", 66, 44)
NPC = Layer("npc", 95, 20)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
LVTN = Layer("lvtn", 125, 44)
HVTP = Layer("hvtp", 78, 44)
LI = Layer("li1", 67, 20)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
VIA1 = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20)
VIA3 = Layer("via3", 70, 44)
MET4 = Layer("met4", 71, 20)
CAPM = Layer("capm", 89, 44)
BOUNDARY = Layer("prBoundary", 235, 4)

# pin and label purposes of the routing layers
PIN = {
    "li1": Layer("li1.pin", 67, 16),
    "met1": Layer("met1.pin", 68, 16),
    "met2": Layer("met2.pin", 69, 16),
    "met3": Layer("met3.pin", 70, 16),
    "met4": Layer("met4.pin", 71, 16),
}
LABEL = {
    "li1": Layer("li1.label", 67, 5),
    "met1": Layer("met1.label", 68, 5),
    "met2": Layer("met2.label", 69, 5),
    "met3": Layer("met3.label", 70, 5),
    "met4": Layer("met4.label", 71, 5),
}
DIFF_LABEL = Layer("diff.label", 65, 6)
METALS = {"li1": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# well
NWELL_WIDTH = 0.84              # nwell.1
NWELL_SPACE = 1.27              # nwell.2a
NWELL_ENCL_PDIFF = 0.18         # difftap.8
NWELL_SPACE_NDIFF = 0.34        # difftap.9
NWELL_ENCL_NTAP = 0.18          # difftap.10
NWELL_SPACE_PTAP = 0.13         # difftap.11
TAP_REACH = 15.0                # LU.2 / LU.3, diffusion to the nearest tap

# diffusion and tap
DIFF_WIDTH = 0.15               # difftap.1
DIFF_SPACE = 0.27               # difftap.3
TAP_WIDTH_CONTACTED = 0.41      # licon.7 on both sides of one licon

# implants
SDM_WIDTH = 0.38                # nsd.1 / psd.1
SDM_SPACE = 0.38                # nsd.2 / psd.2
SDM_ENCL = 0.125                # nsd.5a / psd.5a, diffusion and tap
SDM_AREA = 0.265                # nsd.10a

# threshold implants
VT_WIDTH = 0.38                 # lvtn.1a / hvtp.1
VT_SPACE = 0.38                 # lvtn.2 / hvtp.2
VT_ENCL_GATE = 0.18             # lvtn.4b / hvtp.4

# poly
POLY_WIDTH = 0.15               # poly.1a
POLY_SPACE = 0.21               # poly.2
POLY_DIFF_SPACE = 0.075         # poly.4
POLY_TAP_SPACE = 0.055          # poly.5
DIFF_EXT_GATE = 0.25            # poly.7
POLY_ENDCAP = 0.13              # poly.8

# local interconnect contact
LICON_SIZE = 0.17               # licon.1
LICON_SPACE = 0.17              # licon.2
LICON_DIFF_ENCL = 0.04          # licon.5a
LICON_DIFF_ENCL_END = 0.06      # licon.5c
LICON_TAP_ENCL_END = 0.12       # licon.7
LICON_POLY_ENCL = 0.05          # licon.8
LICON_POLY_ENCL_END = 0.08      # licon.8a
LICON_GATE_SPACE = 0.055        # licon.11
LICON_POLY_DIFF_SPACE = 0.19    # licon.14
NPC_ENCL_LICON = 0.1            # licon.15
NPC_WIDTH = 0.27                # npc.1
NPC_SPACE = 0.27                # npc.2
NPC_GATE_SPACE = 0.09           # npc.4

# li1
LI_WIDTH = 0.17                 # li.1
LI_SPACE = 0.17                 # li.3
LI_ENCL_LICON_END = 0.08        # li.5
LI_AREA = 0.0561                # li.6

# mcon and met1
MCON_SIZE = 0.17                # ct.1
MCON_SPACE = 0.19               # ct.2
M1_WIDTH = 0.14                 # m1.1
M1_SPACE = 0.14                 # m1.2
M1_WIDE_SPACE = 0.28            # m1.3ab, wider than 3 um
M1_ENCL_MCON = 0.03             # m1.4
M1_ENCL_MCON_END = 0.06         # m1.5
M1_AREA = 0.083                 # m1.6

# via and met2
VIA1_SIZE = 0.15                # via.1a
VIA1_SPACE = 0.17               # via.2
M1_ENCL_VIA1 = 0.055            # via.4a
M1_ENCL_VIA1_END = 0.085        # via.5a
M2_WIDTH = 0.14                 # m2.1
M2_SPACE = 0.14                 # m2.2
M2_WIDE_SPACE = 0.28            # m2.3ab, wider than 3 um
M2_ENCL_VIA1 = 0.055            # m2.4
M2_ENCL_VIA1_END = 0.085        # m2.5
M2_AREA = 0.0676                # m2.6

# via2 and met3
VIA2_SIZE = 0.2                 # via2.1a
VIA2_SPACE = 0.2                # via2.2
M2_ENCL_VIA2 = 0.04             # via2.4
M2_ENCL_VIA2_END = 0.085        # via2.5
M3_ENCL_VIA2 = 0.065            # m3.4
M3_WIDTH = 0.3                  # m3.1
M3_SPACE = 0.3                  # m3.2
M3_WIDE_SPACE = 0.4             # m3.3cd, wider than 3 um

# via3 and met4
VIA3_SIZE = 0.2                 # via3.1a
VIA3_SPACE = 0.2                # via3.2
M3_ENCL_VIA3 = 0.06             # via3.4
M3_ENCL_VIA3_END = 0.09         # via3.5
M4_ENCL_VIA3 = 0.065            # m4.3
M4_WIDTH = 0.3                  # m4.1
M4_SPACE = 0.3                  # m4.2

# MiM capacitor, capm over a met3 bottom plate
CAPM_WIDTH = 1.0                # capm.1
CAPM_SIDE_MAX = 30.0            # wmax and lmax of the kit's cap_mim_m3_1 device generator
CAPM_SPACE = 0.84               # capm.2a
CAPM_PLATE_SPACE = 1.2          # capm.2b, between bottom plates
M3_ENCL_CAPM = 0.14             # capm.3
CAPM_ENCL_VIA3 = 0.14           # capm.4
CAPM_VIA3_SPACE = 0.14          # capm.5
CAPM_VIA2_SPACE = 0.14          # capm.8 in Magic, via2 outside the capm
CAPM_M3_SPACE = 1.34            # capm.11 in Magic, to met3 of another net

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceKind:
    name: str           # short name used in cell names and the API
    model: str          # SPICE subcircuit of the kit
    polarity: str       # "n" or "p"
    vt_layer: Layer | None
    min_l: float
    min_w: float


DEVICES = {
    "nfet_01v8": DeviceKind("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", None, 0.15, 0.42),
    "pfet_01v8": DeviceKind("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", None, 0.15, 0.42),
    "nfet_01v8_lvt": DeviceKind("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", LVTN, 0.15, 0.42),
    "pfet_01v8_lvt": DeviceKind("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", LVTN, 0.35, 0.42),
}


def device_kind(name: str) -> DeviceKind:
    """Look up a device kind by its short name, or raise a clear error."""
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"unknown device kind {name!r}; known kinds are {known}") from None
