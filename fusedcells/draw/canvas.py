# ----------------------------------------------------------------------------
# canvas.py : boxes, pins and labels on a klayout.db cell
# ----------------------------------------------------------------------------

import klayout.db as kdb

from .. import tech
from ..tech import Layer, dbu, snap


class Canvas:
    """A klayout.db cell drawn in micrometres on the 5 nm grid."""

    def __init__(self, name: str, layout: kdb.Layout | None = None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = tech.DBU
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]] = {}

    # layers
    def index(self, layer: Layer) -> int:
        return self.layout.layer(layer.layer, layer.datatype, layer.name)

    def shapes(self, layer: Layer) -> kdb.Shapes:
        return self.cell.shapes(self.index(layer))

    # shapes
    def rect(self, layer: Layer, x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
        box = kdb.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer.name} box in {self.name}: {x0} {y0} {x1} {y1}")
        self.shapes(layer).insert(box)
        return box

    def text(self, layer: Layer, text: str, x: float, y: float) -> None:
        self.shapes(layer).insert(kdb.Text(text, kdb.Trans(dbu(x), dbu(y))))

    def pin(self, metal: str, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """Metal shape with the pin purpose and a label at its centre."""
        self.rect(tech.METALS[metal], x0, y0, x1, y1)
        self.rect(tech.PIN[metal], x0, y0, x1, y1)
        self.text(tech.LABEL[metal], net, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.pins.setdefault(net, []).append((metal, (x0, y0, x1, y1)))

    def adopt(self, child: "Canvas", x: float = 0.0, y: float = 0.0) -> None:
        """Copy a cell drawn in another layout into this one, place it, and pin its pins again here."""
        copy = self.layout.create_cell(child.name)
        copy.copy_tree(child.cell)
        self.cell.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(dbu(x), dbu(y))))
        for net, shapes in child.pins.items():
            for metal, (x0, y0, x1, y1) in shapes:
                self.pin(metal, net, snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y))

    def place(self, child: "Canvas", x: float = 0.0, y: float = 0.0, mirror_x: bool = False) -> None:
        trans = kdb.Trans(0, mirror_x, dbu(x), dbu(y))
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), trans))

    def normalize(self) -> None:
        """Move the drawing so that its bounding box starts at the origin."""
        box = self.cell.bbox()
        dx, dy = -box.left, -box.bottom
        if dx == 0 and dy == 0:
            return
        self.cell.transform(kdb.Trans(dx, dy))
        shift_x, shift_y = dx * tech.DBU, dy * tech.DBU
        for net, shapes in self.pins.items():
            self.pins[net] = [(metal, (snap(x0 + shift_x), snap(y0 + shift_y), snap(x1 + shift_x), snap(y1 + shift_y)))
                              for metal, (x0, y0, x1, y1) in shapes]

    # queries
    def bbox(self) -> tuple[float, float, float, float]:
        box = self.cell.bbox()
        return (box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)

    def layer_bbox(self, layer: Layer) -> tuple[float, float, float, float] | None:
        region = kdb.Region(self.cell.begin_shapes_rec(self.index(layer)))
        if region.is_empty():
            return None
        box = region.bbox()
        return (box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)

    def gate_area(self) -> float:
        """Area of poly over diffusion, in um2."""
        poly = kdb.Region(self.cell.begin_shapes_rec(self.index(tech.POLY)))
        diff = kdb.Region(self.cell.begin_shapes_rec(self.index(tech.DIFF)))
        return (poly & diff).area() * tech.DBU * tech.DBU
