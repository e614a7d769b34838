"""Draw build/gds/column.gds lying on its side into doc/column.png (klayout -zz -r)."""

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
}

layout = pya.Layout()
layout.read(str(ROOT / "build/gds/column.gds"))
top = layout.top_cell()
top.flatten(True)
top.transform(pya.Trans(pya.Trans.R90))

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
view.save_image(str(ROOT / "doc/column.png"), 1400, 110)
