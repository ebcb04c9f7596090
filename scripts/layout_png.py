import os

import pya

GDS = os.environ.get("GDS", "build/layout/core.gds")
PNG = os.environ.get("PNG", "doc/core_layout.png")
WINDOW = os.environ.get("WINDOW")  # x1,y1,x2,y2 in um, for a close-up
PIXELS = 1000

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hidden layers
# The dense via and contact arrays of the plates would grey out the picture
hidden = {(129, 0), (125, 0), (133, 0), (6, 0), (63, 0), (51, 0), (40, 0), (32, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

box = view.active_cellview().cell.dbbox()
if WINDOW:
    box = pya.DBox(*[float(value) for value in WINDOW.split(",")])
view.zoom_box(box)
height = round(PIXELS * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, PIXELS, height, 0, 0, 0, box, False)
cell = view.active_cellview().cell.dbbox()
print(f"{os.path.basename(GDS)}: {cell.width():.3f} x {cell.height():.3f} um, "
      f"{cell.width() * cell.height():.0f} um2, {os.path.getsize(PNG) // 1024} kB in {PNG}")
