"""Generates doc/rq_bq2_layout.png from build/layout/rq_bq2.gds."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/rq_bq2.gds"
PNG = "doc/rq_bq2_layout.png"

# LAYERS, bottom to top: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x9bc4a8),   # nwell
    (65, 20, 0x3fae49),   # diff and tap
    (66, 20, 0xd62728),   # poly
    (67, 20, 0x8c6bb1),   # li
    (68, 20, 0x1f77b4),   # met1
    (69, 20, 0xe377c2),   # met2
    (70, 20, 0x17becf),   # met3
    (89, 44, 0xbcbd22),   # capm
    (71, 20, 0xff7f0e),   # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, False)
view.max_hier()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.width = 0
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(sys.argv[2] if len(sys.argv) > 2 else PNG, 1000, 1000, 0, 0, 0, db.DBox(), False)
