"""Picture of the drawn CSA core for the documents, from the GDS that Magic wrote."""
import sys

import klayout.lay as lay

# (layer, datatype, colour): nwell, diffusion, poly, li, metal1 to metal4, MIM top plate
LAYERS = [(64, 20, 0x9a9a4a), (65, 20, 0x2f9e44), (66, 20, 0xd6336c), (67, 20, 0x7048e8),
          (68, 20, 0x1c7ed6), (69, 20, 0xf08c00), (70, 20, 0x0ca678), (71, 20, 0xe03131),
          (89, 44, 0x495057)]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 720)
