# ----------------------------------------------------------------------------
# render.py : layout pictures of built cells for the datasheets
# ----------------------------------------------------------------------------
"""Render built GDS cells to small PNG files.

    python doc/render.py CELL [CELL ...]

reads build/gds/CELL.gds and writes doc/img/CELL.png.  Run `make views`
first.  The pictures are committed with this script.
"""

import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "img"

# layer, datatype, fill colour, dither pattern, name
STYLE = [
    (64, 18, 0x9090ff, 1, "dnwell"),
    (64, 20, 0xc0c0ff, 2, "nwell"),
    (65, 20, 0x00cc66, 0, "diff"),
    (65, 44, 0x66a366, 0, "tap"),
    (66, 20, 0xff3333, 0, "poly"),
    (67, 20, 0xd9a3ff, 3, "li1"),
    (68, 20, 0x3399ff, 4, "met1"),
    (69, 20, 0xff99cc, 5, "met2"),
    (89, 44, 0x606060, 1, "capm"),
    (66, 44, 0x000000, 0, "licon1"),
    (67, 44, 0x404040, 0, "mcon"),
    (68, 44, 0x202080, 0, "via"),
]
PIXELS_PER_UM = 24
MAX_PIXELS = 1600


def render(cell: str) -> Path:
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"render: {gds} is missing; run make views first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, dither, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox()
    scale = min(PIXELS_PER_UM, MAX_PIXELS / max(box.width(), box.height()))
    width, height = int(box.width() * scale) + 20, int(box.height() * scale) + 20
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{cell}.png"
    view.save_image_with_options(str(path), width, height, 0, 0, 0, box.enlarged(kdb.DVector(0.5, 0.5)), False)
    return path


def main(argv: list[str]) -> int:
    if not argv:
        raise SystemExit("usage: python doc/render.py CELL [CELL ...]")
    for cell in argv:
        print(f"wrote {render(cell).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
