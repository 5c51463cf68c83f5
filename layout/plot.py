"""Layout plot of flash_comparator."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/flash_comparator.gds"
PNG = "doc/flash_comparator.png"

# layer, datatype, fill colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    (64, 20, 0xb0d0ff, 2),   # n-well
    (65, 20, 0x40a040, 0),   # diffusion
    (65, 44, 0x90d090, 0),   # tap
    (66, 20, 0xd03030, 0),   # poly
    (67, 20, 0x9070c0, 3),   # local interconnect
    (68, 20, 0x3050e0, 3),   # metal1
    (69, 20, 0xe08020, 3),   # metal2
    (70, 20, 0x20a0a0, 4),   # metal3
    (89, 44, 0xc040c0, 1),   # MIM
    (71, 20, 0x909000, 4),   # metal4
    (72, 20, 0x602080, 5),   # metal5
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    print(f"plotting {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image_with_options(png, 900, 900, 0, 1, 0, db.DBox(), False)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
