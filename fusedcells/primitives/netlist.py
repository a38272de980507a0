# ----------------------------------------------------------------------------
# netlist.py : flat device schematic of a primitive, through Hdl21
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import hdl21 as h
import sky130_hdl21 as sky

from ..tech import device_kind, snap

PRIMITIVES = {
    "nfet_01v8": sky.primitives.NMOS_1p8V_STD,
    "pfet_01v8": sky.primitives.PMOS_1p8V_STD,
    "nfet_01v8_lvt": sky.primitives.NMOS_1p8V_LOW,
    "pfet_01v8_lvt": sky.primitives.PMOS_1p8V_LOW,
}

# sky130_fd_pr__cap_mim_m3_1, ports p (the capm plate) and n (met3)
MIM = sky.primitives.MIM_M3

# p+ poly resistors 0.35 um wide, about 2 kohm a square; ports p, n and b (the substrate)
XHIGH_PO = h.ExternalModule(
    name="sky130_fd_pr__res_xhigh_po_0p35", domain="sky130",
    port_list=[h.Port(name="p"), h.Port(name="n"), h.Port(name="b")],
    paramtype=sky.Sky130PrecResParams)


@dataclass
class Mos:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    source: tuple[float, float]      # area, perimeter
    drain: tuple[float, float]


@dataclass
class MimCapacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class PolyResistor:
    name: str
    a: str
    b: str
    body: str
    l: float


@dataclass
class Circuit:
    """Ports, nets, one MOS instance per drawn finger and one per MiM plate."""
    name: str
    ports: list[str]
    body: str = "B"
    devices: list[Mos] = field(default_factory=list)
    capacitors: list[MimCapacitor] = field(default_factory=list)
    resistors: list[PolyResistor] = field(default_factory=list)

    def mos(self, name, kind, d, g, s, w, l, source, drain, b=None):
        device_kind(kind)
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name}: instance {name} repeats")
        self.devices.append(Mos(name, kind, d, g, s, b or self.body, w, l, source, drain))

    def mim(self, name, top, bottom, w, l):
        if any(capacitor.name == name for capacitor in self.capacitors):
            raise ValueError(f"{self.name}: capacitor {name} repeats")
        self.capacitors.append(MimCapacitor(name, top, bottom, w, l))

    def resistor(self, name, a, b, body, l):
        if any(resistor.name == name for resistor in self.resistors):
            raise ValueError(f"{self.name}: resistor {name} repeats")
        self.resistors.append(PolyResistor(name, a, b, body, l))

    def nets(self) -> list[str]:
        seen = list(self.ports)
        for device in self.devices:
            for net in (device.d, device.g, device.s, device.b):
                if net not in seen:
                    seen.append(net)
        for capacitor in self.capacitors:
            for net in (capacitor.top, capacitor.bottom):
                if net not in seen:
                    seen.append(net)
        for resistor in self.resistors:
            for net in (resistor.a, resistor.b, resistor.body):
                if net not in seen:
                    seen.append(net)
        return seen

    def module(self) -> h.Module:
        module = h.Module(name=self.name)
        signals = {}
        for net in self.nets():
            if net in self.ports:
                signals[net] = module.add(h.Port(name=net))
            else:
                signals[net] = module.add(h.Signal(name=net))
        for device in self.devices:
            params = sky.Sky130MosParams(
                w=device.w, l=device.l, nf=1, mult=1, m=1,
                ad=h.Literal(f"{device.drain[0]:.6g}"), As=h.Literal(f"{device.source[0]:.6g}"),
                pd=h.Literal(f"{device.drain[1]:.6g}"), ps=h.Literal(f"{device.source[1]:.6g}"),
                nrd=h.Literal("0"), nrs=h.Literal("0"))
            primitive = PRIMITIVES[device.kind](params)
            instance = primitive(d=signals[device.d], g=signals[device.g],
                                 s=signals[device.s], b=signals[device.b])
            module.add(instance, name=f"m_{device.name}")
        for capacitor in self.capacitors:
            primitive = MIM(sky.Sky130MimParams(w=capacitor.w, l=capacitor.l))
            instance = primitive(p=signals[capacitor.top], n=signals[capacitor.bottom])
            module.add(instance, name=f"c_{capacitor.name}")
        for resistor in self.resistors:
            primitive = XHIGH_PO(sky.Sky130PrecResParams(l=resistor.l))
            instance = primitive(p=signals[resistor.a], n=signals[resistor.b], b=signals[resistor.body])
            module.add(instance, name=f"r_{resistor.name}")
        return module


def size_tag(value: float) -> str:
    """A size as it appears in a cell name, 0.5 as 0p5."""
    return f"{value:g}".replace(".", "p")


def junction(w: float, region, whole: bool) -> tuple[float, float]:
    """Area and perimeter of a finger's share of a source or drain region."""
    width = region.x1 - region.x0
    if whole:
        return (snap(w * width), snap(2 * width + w))
    return (round(w * width / 2, 6), round(width, 6))
