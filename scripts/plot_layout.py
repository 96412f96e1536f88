# PNG plot of the drawn bank's layout

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top, with their colours
LAYERS = [
    ((64, 20), "nwell", 0xc0c0c0),
    ((65, 20), "diff", 0x00a000),
    ((65, 44), "tap", 0x008000),
    ((66, 20), "poly", 0xd00000),
    ((67, 20), "li", 0x9000c0),
    ((68, 20), "met1", 0x2060ff),
    ((69, 20), "met2", 0xe08000),
    ((70, 20), "met3", 0x00b0b0),
    ((89, 44), "capm", 0x606000),
    ((71, 20), "met4", 0xa06040),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 640

    # Load the layout with one view per layer
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    # Caption under the layout, naming the file and this generator
    top = layout.top_cell()
    box = top.dbbox()
    caption = lay.Annotation()
    caption.p1 = db.DPoint(box.left, box.bottom - 5.0)
    caption.p2 = db.DPoint(box.left, box.bottom - 5.0)
    caption.fmt = f"{top.name}: {gds}, plotted by scripts/plot_layout.py"
    caption.style = lay.Annotation.StyleLine
    caption.outline = lay.Annotation.OutlineDiag
    caption.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(caption)

    # Write the picture at the aspect ratio of the layout and its caption
    frame = db.DBox(box.left - 1.0, box.bottom - 9.0, box.right + 1.0, box.top + 1.0)
    height = max(1, int(width * frame.height() / frame.width()))
    view.max_hier()
    view.zoom_box(frame)
    print(f"progress: {top.name} is {box.width():.1f} x {box.height():.1f} um")
    view.save_image(png, width, height)
    print(f"progress: wrote {png} ({width} x {height} pixels)")


if __name__ == "__main__":
    main()
