"""Picture of a drawn cell: the main drawing layers in colour and a 20 um scale bar."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer/datatype, name, fill colour, stipple (0 solid, 1 hollow, 2 and up hatched)
LAYERS = [
    ((64, 20), "nwell", 0xB8D8B0, 1),
    ((65, 20), "diffusion", 0x2E9E3E, 0),
    ((66, 20), "poly", 0xD23A2A, 0),
    ((67, 20), "li", 0x8E5AC8, 2),
    ((68, 20), "met1", 0x3A6FD8, 2),
    ((69, 20), "met2", 0xD88A2A, 2),
    ((70, 20), "met3", 0x2AAFB8, 3),
    ((89, 44), "mim", 0xE0C020, 4),
    ((71, 20), "met4", 0xC04090, 3),
    ((72, 20), "met5", 0x606060, 5),
]


def draw(gds, png, width, scale_um):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"error: {gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"error: {gds} has an empty top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), name, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # scale bar under the lower left corner
    margin = 0.06 * box.height()
    left = box.left
    bottom = box.bottom - margin / 2
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(left, bottom)
    ruler.p2 = db.DPoint(left + scale_um, bottom)
    ruler.fmt = f"{scale_um:g} um"
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)

    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin,
                          box.right + margin, box.top + margin / 2))
    height = round(width * (box.height() + 1.5 * margin) / (box.width() + 2 * margin))
    view.save_image(png, width, height)
    print(f"{png}: {top.name}, {box.width():.1f} x {box.height():.1f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    parser.add_argument("--scale", type=float, default=20.0)
    args = parser.parse_args(argv)
    draw(args.gds, args.png, args.width, args.scale)


if __name__ == "__main__":
    sys.exit(main())
