"""PNG picture of a drawn cell: python layout/picture.py GDS PNG [WIDTH_PX]. Needs klayout.lay.

Writes doc/core.png for the README (make picture). Wells, diffusion, poly, the metals and
the MIM layer are shown; implants, cuts and markers are left out.
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer: colour, filled (solid) or hatched
STYLE = {
    (64, 18): (0xb0b0b0, True), (64, 20): (0xd8d860, True), (65, 20): (0x30a030, True),
    (65, 44): (0x206020, True), (66, 20): (0xe03030, True), (67, 20): (0x9050e0, False),
    (68, 20): (0x3050ff, False), (69, 20): (0xe040e0, False), (70, 20): (0x20b0b0, False),
    (71, 20): (0xff8000, False), (89, 44): (0x805020, True),
}


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__.splitlines()[0])
    source, target = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 1600
    if not source.is_file():
        sys.exit(f"picture.py: no layout at {source}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(source), True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        style = STYLE.get((props.source_layer, props.source_datatype))
        props.visible = style is not None
        if style:
            props.fill_color = props.frame_color = style[0]
            props.dither_pattern = 0 if style[1] else 5
        view.set_layer_properties(layers, props)
        layers.next()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(target), width, height)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
