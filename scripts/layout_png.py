"""Draw a block's GDS into doc/CELL.png (klayout -zz -rd cell=CELL -r scripts/layout_png.py)."""

import pya

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
LAYERS = {  # GDS layer/datatype: colour, shown from the bottom up
    (64, 18): 0xC8B4F0,  # deep n-well
    (64, 20): 0xE6DCA0,  # n-well
    (65, 20): 0x50B450,  # diffusion
    (66, 20): 0xD23C3C,  # poly
    (67, 20): 0x9090E0,  # li1
    (68, 20): 0x3C78DC,  # met1
    (69, 20): 0xDC8CDC,  # met2
    (70, 20): 0x40C8C8,  # met3
    (89, 44): 0xF0A040,  # MIM top plate
    (71, 20): 0xA0A0A0,  # met4
}

# The column lies on its side; each view is width x height in pixels
VIEWS = {"column": (True, 1400, 110), "replica": (True, 1210, 110), "wellbias": (False, 700, 0)}

layout = pya.Layout()
layout.read(str(ROOT / f"build/gds/{cell}.gds"))
top = layout.top_cell()
top.flatten(True)
turned, width, height = VIEWS[cell]
if turned:
    top.transform(pya.Trans(pya.Trans.R90))
if not height:
    box = top.bbox()
    height = round(width * box.height() / box.width())

view = pya.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().top_cell()
for (number, datatype), colour in LAYERS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / f"doc/{cell}.png"), width, height)
