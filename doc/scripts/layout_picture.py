# Layout picture

import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, by GDS number of the IHP SG13G2 kit
LAYERS = [
    (1, 0, "#40a040", "Activ"), (5, 0, "#d04040", "GatPoly"), (31, 0, "#a0a0ff", "NWell"),
    (8, 0, "#4060ff", "Metal1"), (10, 0, "#c040c0", "Metal2"), (30, 0, "#20c0c0", "Metal3"),
    (50, 0, "#e0a000", "Metal4"), (67, 0, "#808080", "Metal5"), (36, 0, "#ff8080", "MIM"),
    (129, 0, "#400000", "Vmim"), (126, 0, "#60c0ff", "TopMetal1"), (134, 0, "#ffe060", "TopMetal2"),
]


def main():
    # Arguments: GDS, PNG, width in pixels
    if len(sys.argv) != 4:
        raise SystemExit("usage: layout_picture.py CELL.gds PICTURE.png WIDTH")
    gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])

    # Load the layout
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 1
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.remove_unused_layers()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Draw the picture at the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"layout picture: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
