"""Picture of the drawn ring for the ring document, from the GDS that "make layout" writes."""

import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pll_ring.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ring_layout.png"

# layers shown, bottom up: name, layer, datatype, colour
LAYERS = [
    ("NWell", 31, 0, 0x9a9a9a),
    ("Activ", 1, 0, 0x2e8b57),
    ("GatPoly", 5, 0, 0xd62728),
    ("Metal1", 8, 0, 0x1f77b4),
    ("Metal2", 10, 0, 0x9467bd),
    ("Metal3", 30, 0, 0x17becf),
    ("Metal4", 50, 0, 0xff7f0e),
    ("Metal5", 67, 0, 0x8c564b),
    ("TopMetal1", 126, 0, 0xbcbd22),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, False)
layout = view.cellview(index).layout()
if layout.top_cell() is None:
    raise SystemExit(f"{source}: no top cell")
for name, layer, datatype, colour in LAYERS:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1400, 780)
print(f"wrote {target}")
