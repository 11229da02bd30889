"""Picture of the drawn amplifier for the documentation: klayout -zz -r layout/png.py"""

import pya

CELLS = ["gs_ota_core", "gs_ota_cmfb"]
OUT = "doc/gs_ota_layout.png"

# Layers shown, GDS number: colour
LAYERS = {
    (31, 0): 0xBFE6BF,   # NWell
    (1, 0): 0x3CB371,    # Activ
    (5, 0): 0xD2352A,    # GatPoly
    (8, 0): 0x3A6FD8,    # Metal1
    (10, 0): 0xC9A227,   # Metal2
    (30, 0): 0x8E44AD,   # Metal3
    (50, 0): 0x16A085,   # Metal4
    (67, 0): 0x7F8C8D,   # Metal5
    (36, 0): 0xE67E22,   # MIM
    (126, 0): 0x5D6D7E,  # TopMetal1
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Both cells side by side in one layout
layout = pya.Layout()
top = layout.create_cell("gs_ota")
x = 0
for name in CELLS:
    part = pya.Layout()
    part.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(20 / layout.dbu)

view.show_layout(layout, False)
view.max_hier()
for (number, datatype), colour in LAYERS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if number in (31, 67, 126) else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(OUT, 1000, 700, 0, 0, 0, pya.DBox(), False)
print(f"{OUT} written")
