import os

import pya

# Run as: klayout -zz -r layout/plot.py [-rd gds=FILE] [-rd png=FILE] [-rd width=PIXELS]
gds = globals().get("gds", "build/gds/lna_core.gds")
png = globals().get("png", "doc/lna_core.png")
width = int(globals().get("width", 800))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "2")
view.set_config("default-text-size", "4")

# the kit's marker and text layers cover the drawing, so only mask layers are shown
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (26, 0), (111, 0), (28, 0), (7, 21), (1, 20)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        node.visible = False
    layers.next()

box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
print(f"wrote {png} ({width} x {height})")
