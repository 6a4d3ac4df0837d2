# sha_core layout picture
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sha_core.gds")
PNG = os.path.join(ROOT, "doc", "sha_core_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Show the devices and wiring, not the markers
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}

print(f"plotting {GDS}")
view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 700, 1150)
print(f"wrote {PNG}: {os.path.getsize(PNG)} bytes")
