import sys
from pathlib import Path

import klayout.lay as lay

# drawing layers only, the kit's colours are not needed for a review picture
SHOWN = {
    (31, 0): 0x80a0ff, (1, 0): 0x00c000, (5, 0): 0xe00000, (8, 0): 0x4040ff, (10, 0): 0xc0c0c0,
    (30, 0): 0xff8000, (128, 0): 0xffd000, (36, 0): 0xa000a0, (126, 0): 0x808080, (67, 0): 0x60d0d0,
}


def main(gds, png, width=1800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if layer in (31, 36, 126, 67) else 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(10, 10)
    height = round(width * box.height() / box.width())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    print(f"picture.py: made {png} from {gds}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
