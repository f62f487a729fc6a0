"""Draw a built GDS as a small PNG: python3 layout/render.py build/gds/CELL.gds doc/CELL.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, frame colour, stipple index
LAYERS = [
    (64, 18, 0xd0d0ff, 0x8080c0, 1),   # deep n-well
    (64, 20, 0xc8f0c8, 0x60a060, 1),   # n-well
    (65, 20, 0x40c040, 0x208020, 0),   # diffusion
    (65, 44, 0xa06020, 0x805010, 0),   # tap
    (66, 20, 0xe03030, 0xa01010, 0),   # poly
    (66, 44, 0x202020, 0x202020, 0),   # licon
    (67, 20, 0x9050d0, 0x603090, 2),   # li
    (68, 20, 0x3070f0, 0x2050b0, 2),   # metal1
    (69, 20, 0xe0a020, 0xb07010, 3),   # metal2
    (70, 20, 0x20c0c0, 0x108080, 3),   # metal3
    (89, 44, 0xf06090, 0xc03060, 5),   # MIM
    (71, 20, 0xa0a0a0, 0x606060, 4),   # metal4
]


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, fill, frame, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
