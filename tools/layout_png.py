"""Layout picture of a GDS cell."""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, name
LAYERS = [
    ((31, 0), "#cfcfcf", "NWell"),
    ((32, 0), "#e8c0ff", "nBuLay"),
    ((1, 0), "#30b030", "Activ"),
    ((5, 0), "#d03030", "GatPoly"),
    ((8, 0), "#3060ff", "Metal1"),
    ((10, 0), "#b08020", "Metal2"),
    ((30, 0), "#20a0a0", "Metal3"),
    ((50, 0), "#c04080", "Metal4"),
    ((67, 0), "#808000", "Metal5"),
    ((36, 0), "#ff8000", "MIM"),
    ((126, 0), "#404040", "TopMetal1"),
]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py CELL.gds OUT.png [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    print(f"layout_png: {gds} to {png}, {width} x {height} pixels")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
