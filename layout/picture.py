"""Layout picture of vibtrim_core."""

# Run in KLayout's batch mode, which defines pya, gds and png:
# klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
import pya as db

lay = db

LAYERS = [
    ("diff", 65, 20, "#2e8b57"),
    ("tap", 65, 44, "#556b2f"),
    ("poly", 66, 20, "#d03030"),
    ("li", 67, 20, "#8a6bbf"),
    ("met1", 68, 20, "#3070d0"),
    ("met2", 69, 20, "#c040c0"),
    ("met3", 70, 20, "#30a0a0"),
    ("capm", 89, 44, "#e0a020"),
    ("met4", 71, 20, "#708090"),
    ("met5", 72, 20, "#b0b040"),
]


def main(gds, png, width=900):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    print(f"picture: {top.name} is {box.width():.1f} um by {box.height():.1f} um")

    # Show the chosen layers only, the upper metals lightly
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5 if layer >= 70 else 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    view.save_image(png, width, height)
    print(f"picture: wrote {png} ({width} x {height})")


main(gds, png)  # noqa: F821
