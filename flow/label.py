"""Port labels for the routed clock_phases GDS, on each metal's label datatype."""
import argparse
import pathlib
import sys

import klayout.db as db

LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
DRAWN_LAYERS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
# vdd and vss are labelled on their met4 stripes, or else on a met1 rail
SUPPLY_ORDER = ("met4", "met1")


def subckt_ports(schematic, cell):
    for line in pathlib.Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{schematic}: no .subckt {cell}")


def read_shapes(path):
    shapes = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 6:
            raise ValueError(f"{path}:{number}: expected net, layer and four coordinates: {line!r}")
        net, layer = words[0].lower(), words[1]
        box = tuple(float(word) for word in words[2:])
        shapes.setdefault(net, []).append((layer, box))
    return shapes


def pick_shape(net, candidates):
    order = SUPPLY_ORDER if net in ("vdd", "vss") else tuple(LABEL_LAYERS)
    for layer in order:
        boxes = [box for shape_layer, box in candidates if shape_layer == layer]
        if boxes:
            # widest first, so the label sits well inside the metal
            box = max(boxes, key=lambda b: min(b[2] - b[0], b[3] - b[1]))
            return layer, box
    raise ValueError(f"port {net}: no shape on {', '.join(order)}")


def point_on_metal(layout, top, layer, box, port):
    """Centre of the largest piece of drawn metal inside a pin box.

    The flow draws a pin only on the pin datatype, and its wire may stop short of the pin's
    centre, so the label goes where the drawn metal is."""
    drawn = layout.find_layer(*DRAWN_LAYERS[layer])
    if drawn is None:
        raise ValueError(f"port {port}: the GDS has no {layer} drawing layer")
    window = db.Region(db.DBox(*box).to_itype(layout.dbu))
    metal = (db.Region(top.begin_shapes_rec(drawn)) & window).merged()
    pieces = list(metal.decompose_trapezoids_to_region().each())
    if not pieces:
        raise ValueError(f"port {port}: no drawn {layer} inside its pin box {box}")
    largest = max(pieces, key=lambda polygon: polygon.area())
    return largest.bbox().center().to_dtype(layout.dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("pins")
    parser.add_argument("schematic")
    parser.add_argument("out")
    parser.add_argument("--cell", default="clock_phases")
    args = parser.parse_args(argv)

    ports = subckt_ports(args.schematic, args.cell)
    shapes = read_shapes(args.pins)
    missing = [port for port in ports if port not in shapes]
    if missing:
        raise SystemExit(f"error: no pin shape for port(s) {' '.join(missing)} in {args.pins}")

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell)
    if top is None:
        raise SystemExit(f"error: {args.gds} has no cell {args.cell}")

    # the flow's own texts (VDD and VSS on met5 among them) go, so each port has one label
    for layer_index in layout.layer_indexes():
        if layout.get_info(layer_index).datatype == 5:
            texts = [shape for shape in top.shapes(layer_index).each() if shape.is_text()]
            for shape in texts:
                top.shapes(layer_index).erase(shape)

    for port in ports:
        layer, box = pick_shape(port, shapes[port])
        centre = point_on_metal(layout, top, layer, box, port)
        index = layout.layer(*LABEL_LAYERS[layer])
        top.shapes(index).insert(db.DText(port, db.DTrans(centre)))
        print(f"{port} on {layer} at {centre.x:.3f} {centre.y:.3f}")

    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
