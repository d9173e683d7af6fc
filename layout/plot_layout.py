"""Layout picture of bq_core."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, as GDS layer/datatype, with fill and frame colours
LAYERS = [
    ("65/20", 0x2e7d32, "diffusion"),
    ("66/20", 0xc62828, "poly"),
    ("67/20", 0x6d4c41, "li1"),
    ("68/20", 0x1565c0, "met1"),
    ("69/20", 0x8e24aa, "met2"),
    ("70/20", 0x00838f, "met3"),
    ("71/20", 0xef6c00, "met4"),
    ("75/20", 0x9e9d24, "capm"),
]


def main(gds, png, width=1600):
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise SystemExit(f"plot_layout: {gds} holds no cell")

    # Show the chosen layers only
    view.clear_layers()
    for spec, colour, name in LAYERS:
        layer, datatype = (int(part) for part in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)

    # Draw the whole cell at the given width
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png} ({width} x {height}, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
