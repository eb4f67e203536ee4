# Drawn core of tubhold on SKY130, written with klayout.db (units in um)
import math
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# gate length, thick oxide, implant
DEVICES = {
    "nfet_01v8": (0.15, False, "nsdm"),
    "pfet_01v8": (0.15, False, "psdm"),
    "nfet_g5v0d10v5": (0.5, True, "nsdm"),
    "pfet_g5v0d10v5": (0.5, True, "psdm"),
}

# metal stack: cut between a level and the next, its size and spacing, and the
# enclosure of the cut by either metal on the short and on the long side
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "li": ("mcon", 0.17, 0.19, (0.03, 0.06)),
    "met1": ("via", 0.15, 0.17, (0.055, 0.085)),
    "met2": ("via2", 0.2, 0.2, (0.065, 0.085)),
    "met3": ("via3", 0.2, 0.2, (0.065, 0.09)),
}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

CONTACT = 0.17
STRIP = 0.30
IMPLANT = 0.125
TAP = 0.34
MIM_UNIT = 10.0
MIM_SPACE = 0.84


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*value) for key, value in LABELS.items()}
        # each isolated p-well's hole, by the net of its tap (layout/wells.py checks cells/wells.sp)
        self.wells = {}

    def shapes(self, layer):
        return self.top.shapes(self.index[layer])

    def write(self, path):
        self.layout.write(path)


def box(drawing, layer, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    drawing.shapes(layer).insert(shape)
    return shape


def put(drawing, layer, shape):
    drawing.shapes(layer).insert(shape)
    return shape


def region(drawing, shapes):
    result = db.Region()
    for shape in shapes:
        result.insert(shape.to_itype(drawing.layout.dbu))
    return result


def put_region(drawing, layer, area):
    drawing.shapes(layer).insert(area.merged())


def grow(shape, dx, dy=None):
    return shape.enlarged(dx, dx if dy is None else dy)


def bound(shapes):
    result = db.DBox()
    for shape in shapes:
        result += shape
    return result


def cuts(drawing, layer, area, size, space, margin_x, margin_y):
    """Fill a box with a centred array of square cuts and return their boxes."""
    inner_w = area.width() - 2 * margin_x
    inner_h = area.height() - 2 * margin_y
    columns = int(math.floor((inner_w + space) / (size + space) + 1e-6))
    rows = int(math.floor((inner_h + space) / (size + space) + 1e-6))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in {area}")
    pitch = size + space
    x0 = snap(area.left + (area.width() - (columns * pitch - space)) / 2)
    y0 = snap(area.bottom + (area.height() - (rows * pitch - space)) / 2)
    placed = []
    for row in range(rows):
        for column in range(columns):
            x = x0 + column * pitch
            y = y0 + row * pitch
            placed.append(box(drawing, layer, x, y, x + size, y + size))
    return placed


def snap(value, grid=0.005):
    return round(math.floor(value / grid + 1e-6) * grid, 3)


def margins(area, short, long):
    """Enclosure on x and y: the long side of the box takes the larger value."""
    return (long, short) if area.width() >= area.height() else (short, long)


# contacts

def tap_contacts(drawing, area):
    """licon and mcon rows along a tap, with li and met1 over it."""
    cuts(drawing, "licon", area, CONTACT, 0.17, *margins(area, 0.085, 0.12))
    cuts(drawing, "mcon", area, CONTACT, 0.19, *margins(area, 0.085, 0.12))


def tap(drawing, area, kind, thick=False):
    """Substrate or well tap: kind "p" (psdm) or "n" (nsdm). Returns its met1."""
    put(drawing, "tap", area)
    put(drawing, "psdm" if kind == "p" else "nsdm", grow(area, IMPLANT))
    if thick:
        put(drawing, "hvi", grow(area, 0.3))
    tap_contacts(drawing, area)
    put(drawing, "li", area)
    return put(drawing, "met1", area)


def pad(shape, layer):
    """Grow a metal pad to its minimum area."""
    if shape.width() * shape.height() >= MIN_AREA[layer]:
        return shape
    side = snap(math.sqrt(MIN_AREA[layer]) + 0.01)
    dx = max(0.0, (side - shape.width()) / 2)
    dy = max(0.0, (side - shape.height()) / 2)
    return grow(shape, snap(dx + 0.004), snap(dy + 0.004))


def via_stack(drawing, area, bottom, top):
    """Cuts and metal from level bottom to level top (li, met1 .. met4) in one box."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        cut, size, space, (short, long) = CUTS[METALS[level]]
        cuts(drawing, cut, area, size, space, *margins(area, short, long))
    for level in range(first, last + 1):
        put(drawing, METALS[level], pad(area, METALS[level]))
    return area


def label(drawing, layer, text, area):
    """Port label in the top cell, on the metal's label datatype."""
    drawing.top.shapes(drawing.label_index[layer]).insert(db.DText(text, db.DTrans(area.center())))


# MOSFET finger row

def finger_row(drawing, x, y, device, width, nets, end_width=STRIP, gate_side="right", length=None):
    """Fingers of one device with shared strips; nets names every strip, left to right.

    (x, y) is the lower-left corner of the diffusion. The gates run up to one poly bar
    with a single contact beside the row. Returns the strips (net, diff, met1), the
    gate contact's met1, the diffusion and the bounding box of everything drawn.
    """
    shortest, thick, implant = DEVICES[device]
    length = shortest if length is None else length
    fingers = len(nets) - 1
    if fingers < 1:
        raise ValueError("a row needs two strips or more")
    if end_width < 0.28:
        raise ValueError("end strips narrower than 0.28 leave no room for licon")
    widths = [STRIP] * len(nets)
    widths[0] = widths[-1] = end_width

    strips, gates = [], []
    left = x
    for index, strip_width in enumerate(widths):
        strips.append(db.DBox(left, y, left + strip_width, y + width))
        left += strip_width
        if index < fingers:
            gates.append(left)
            left += length
    diff = box(drawing, "diff", x, y, left, y + width)
    put(drawing, implant, grow(diff, IMPLANT))

    # strip contacts
    result = []
    for net, strip in zip(nets, strips):
        centre = strip.center().x
        column = db.DBox(centre - CONTACT / 2, y, centre + CONTACT / 2, y + width)
        licons = cuts(drawing, "licon", column, CONTACT, 0.17, 0, 0.06)
        span = db.DBox(column.left, licons[0].bottom, column.right, licons[-1].top)
        put(drawing, "li", grow(span, 0, 0.08))
        cuts(drawing, "mcon", span, CONTACT, 0.19, 0, 0)
        met1 = put(drawing, "met1", db.DBox(centre - 0.13, span.bottom, centre + 0.13, span.top))
        result.append({"net": net, "diff": strip, "met1": met1})

    # gates and the poly bar with its contact
    gap = 0.35 if thick else 0.25
    bar_bottom = y + width + gap
    if gate_side == "right":
        contact_left = diff.right + 0.25
    else:
        contact_left = diff.left - 0.25 - CONTACT
    licon = db.DBox(contact_left, bar_bottom + 0.08, contact_left + CONTACT, bar_bottom + 0.08 + CONTACT)
    for gate in gates:
        box(drawing, "poly", gate, y - 0.13, gate + length, bar_bottom + 0.33)
    bar_left = min(gates[0], licon.left - 0.08)
    bar_right = max(gates[-1] + length, licon.right + 0.08)
    box(drawing, "poly", bar_left, bar_bottom, bar_right, bar_bottom + 0.33)
    put(drawing, "licon", licon)
    put(drawing, "npc", grow(licon, 0.1))
    put(drawing, "li", grow(licon, 0.08, 0))
    put(drawing, "mcon", licon)
    gate_met1 = put(drawing, "met1", grow(licon, 0.075))

    extent = bound([grow(diff, IMPLANT), grow(licon, 0.1), gate_met1,
                    db.DBox(bar_left, y - 0.13, bar_right, bar_bottom + 0.33)])
    if thick:
        put(drawing, "hvi", grow(extent, 0.2))
        extent = grow(extent, 0.2)
    return {"strips": result, "gate": gate_met1, "diff": diff, "box": extent,
            "device": device, "bar_top": bar_bottom + 0.33}


def join_strips(drawing, row, net, side, gap=0.3):
    """A met1 bar joining every strip of one net, gap below the row or gap above its poly bar."""
    chosen = [strip["met1"] for strip in row["strips"] if strip["net"] == net]
    if side == "below":
        top = row["diff"].bottom - gap
        bottom = top - 0.26
    else:
        bottom = max(row["gate"].top, row["bar_top"]) + gap
        top = bottom + 0.26
    bar = box(drawing, "met1", chosen[0].left, bottom, chosen[-1].right, top)
    for met1 in chosen:
        box(drawing, "met1", met1.left, min(met1.bottom, bottom), met1.right, max(met1.top, top))
    return bar


def alternate(outer, inner, fingers):
    """Strip nets of a row with fingers gates, outer nets at both ends when fingers is even."""
    return [outer if index % 2 == 0 else inner for index in range(fingers + 1)]


# wells

def isolated_wells(drawing, x, y, widths, height, nets, divider=1.43):
    """P-wells side by side in one deep n-well, each in its own hole of the n-well ring.

    (x, y) is the lower-left corner of the deep n-well. The ring carries an n-tap (for
    vdd) and every hole a p-tap along its bottom edge, for the net of the same place in
    nets. Returns the deep n-well, the holes, the ring's met1 and the hole taps' met1.
    """
    ring = 1.43
    inside = 1.03
    holes = []
    left = x + inside
    for width in widths:
        holes.append(db.DBox(left, y + inside, left + width, y + inside + height))
        left += width + divider
    dnwell = box(drawing, "dnwell", x, y, left - divider + inside, y + 2 * inside + height)
    nwell = region(drawing, [grow(dnwell, ring - inside)]) - region(drawing, holes)
    put_region(drawing, "nwell", nwell)

    # n-tap ring, centred in the n-well
    outer = grow(dnwell, ring - inside - (ring - TAP) / 2)
    segments = [
        db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + TAP),
        db.DBox(outer.left, outer.top - TAP, outer.right, outer.top),
        db.DBox(outer.left, outer.bottom + TAP, outer.left + TAP, outer.top - TAP),
        db.DBox(outer.right - TAP, outer.bottom + TAP, outer.right, outer.top - TAP),
    ]
    for first, second in zip(holes, holes[1:]):
        centre = (first.right + second.left) / 2
        segments.append(db.DBox(centre - TAP / 2, outer.bottom + TAP, centre + TAP / 2, outer.top - TAP))
    taps = region(drawing, segments)
    put_region(drawing, "tap", taps)
    put_region(drawing, "nsdm", taps.sized(int(IMPLANT / drawing.layout.dbu)))
    for segment in segments:
        tap_contacts(drawing, segment)
    put_region(drawing, "li", taps)
    put_region(drawing, "met1", taps)

    if len(nets) != len(holes):
        raise ValueError(f"{len(holes)} p-wells but {len(nets)} nets")
    for net, hole in zip(nets, holes):
        if net in drawing.wells:
            raise ValueError(f"p-well {net} drawn twice")
        drawing.wells[net] = hole
    hole_taps = [tap(drawing, db.DBox(hole.left + 0.4, hole.bottom + 0.4, hole.right - 0.4,
                                      hole.bottom + 0.4 + TAP), "p") for hole in holes]
    return {"dnwell": dnwell, "holes": holes, "ring": segments, "taps": hole_taps}


def pmos_well(drawing, x, y, width, nets, end_width=STRIP, gate_side="right"):
    """pfet_01v8 row in an n-well of its own, with the n-tap left of the row.

    The n-well must stay at least 4.5 from any deep n-well edge.
    """
    row = finger_row(drawing, x, y, "pfet_01v8", width, nets, end_width, gate_side)
    diff = row["diff"]
    area = db.DBox(diff.left - 0.7 - TAP, diff.bottom, diff.left - 0.7, diff.top)
    row["tap"] = tap(drawing, area, "n")
    well = grow(bound([diff, area]), 0.3)
    put(drawing, "nwell", well)
    row["box"] = bound([row["box"], well])
    return row


# MIM arrays

def mim_array(drawing, x, y, rows, columns, dummy=MIM_UNIT, door=None):
    """cap_mim_m3_1 units of 10 x 10 on one bottom plate, top plates on one met4 sheet.

    (x, y) is the lower-left corner of the first active unit. A ring of dummy units on
    its own plate (for vss) surrounds the array, with a door in its top side where the
    bottom plate (met3) and top plate (met4) leave. Returns both exits, the dummy
    ring's outline and the bounding box.
    """
    pitch = MIM_UNIT + MIM_SPACE
    door = columns // 2 if door is None else door
    units = []
    for row in range(rows):
        for column in range(columns):
            left, bottom = x + column * pitch, y + row * pitch
            units.append(box(drawing, "capm", left, bottom, left + MIM_UNIT, bottom + MIM_UNIT))
    array = bound(units)
    for unit in units:
        cuts(drawing, "via3", grow(unit, -0.14), 0.2, 0.6, 0, 0)
    plate = put(drawing, "met3", grow(array, 0.3))
    sheet = put(drawing, "met4", grow(array, -0.07))

    # dummy ring, 1.64 from the active units (capm.11, 1.34 to any other met3, and 0.3 plate)
    spacing = 1.64

    def span(index, count, origin):
        if index < 0:
            return origin - spacing - dummy, origin - spacing
        if index >= count:
            end = origin + (count - 1) * pitch + MIM_UNIT
            return end + spacing, end + spacing + dummy
        return origin + index * pitch, origin + index * pitch + MIM_UNIT

    door_box = None
    dummies = []
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            if 0 <= row < rows and 0 <= column < columns:
                continue
            x1, x2 = span(column, columns, x)
            y1, y2 = span(row, rows, y)
            if row == rows and column == door:
                door_box = db.DBox(x1 - (MIM_SPACE - 0.3), y1 - 2, x2 + (MIM_SPACE - 0.3), y2 + 2)
                continue
            dummies.append(box(drawing, "capm", x1, y1, x2, y2))
    for unit in dummies:
        cuts(drawing, "via3", grow(unit, -0.14), 0.2, 0.6, 0, 0)
    outline = grow(bound(dummies), 0.6)
    ring3 = (region(drawing, [outline]) - region(drawing, [grow(array, spacing - 0.3)])
             - region(drawing, [door_box]))
    ring4 = (region(drawing, [outline]) - region(drawing, [grow(array, spacing + 0.07)])
             - region(drawing, [door_box]))
    put_region(drawing, "met3", ring3)
    put_region(drawing, "met4", ring4)

    # dummy top plates to their bottom plate, in the ring's outer margin
    inner = grow(outline, -0.6)
    margin = [
        db.DBox(outline.left, outline.bottom, outline.right, inner.bottom),
        db.DBox(outline.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outline.right, inner.top),
        db.DBox(outline.left, inner.top, door_box.left, outline.top),
        db.DBox(door_box.right, inner.top, outline.right, outline.top),
    ]
    for strip in margin:
        cuts(drawing, "via3", grow(strip, -0.2), 0.2, 0.6, 0, 0)

    # exits through the door
    centre = door_box.center().x
    bottom_exit = box(drawing, "met3", centre - 3.5, plate.top - 0.01, centre - 1.5, outline.top + 1.0)
    top_exit = box(drawing, "met4", centre + 1.5, sheet.top - 0.01, centre + 3.5, outline.top + 1.0)
    return {
        "top": db.DBox(top_exit.left, outline.top, top_exit.right, top_exit.top),
        "bottom": db.DBox(bottom_exit.left, outline.top, bottom_exit.right, bottom_exit.top),
        "dummy": outline,
        "box": bound([outline, top_exit, bottom_exit]),
    }


def mim_single(drawing, x, y, side):
    """One cap_mim_m3_1 of side x side with no dummy ring, (x, y) the lower-left corner of its capm.

    Returns the capm, the met3 bottom plate and the met4 top plate.
    """
    unit = box(drawing, "capm", x, y, x + side, y + side)
    cuts(drawing, "via3", grow(unit, -0.14), 0.2, 0.6, 0, 0)
    plate = put(drawing, "met3", grow(unit, 0.5))
    sheet = put(drawing, "met4", grow(unit, -0.07))
    return {"capm": unit, "bottom": plate, "top": sheet}


def mim_array_below(drawing, x, y, rows, columns, dummy=MIM_UNIT, door=None):
    """mim_array turned upside down, so its door and exits face down.

    (x, y) is the lower-left corner of the dummy ring's outline, and the exits reach
    1.0 below y. Returns the same entries as mim_array.
    """
    scratch = Drawing("scratch")
    mim = mim_array(scratch, 0.0, 0.0, rows, columns, dummy, door)
    outline = mim["dummy"]
    turn = db.DTrans(db.DTrans.M0, db.DVector(x - outline.left, y + outline.top))
    for layer, index in scratch.index.items():
        for shape in scratch.top.shapes(index).each():
            drawing.shapes(layer).insert(shape.dpolygon.transformed(turn))
    return {name: shape.transformed(turn) for name, shape in mim.items()}


# blocks and the channel below them

# Each block is drawn above the channel by its own function, block(drawing, x, y), with
# (x, y) its lower-left corner. Nothing of a block lies below y + BLOCK_FLOOR except its
# pins, met2 boxes whose bottom edge is on y. The channel joins the pins of one net on a
# met1 track of its own below every block, from the net's leftmost pin to its rightmost.
# A net listed twice gets a second track: the vss track between g_main and g_dummy keeps
# the main gate's swing, which follows vin, off the dummy's gate and the copy net. vout's
# track is the first, so that its drop crosses no other track and vss lies between it and vin.
BLOCK_FLOOR = 1.0
BLOCK_GAP = 8.0
TRACK_SPACE = 0.4
TRACKS = [
    ("vout", 0.6), ("vss", 1.0), ("vdd", 1.0), ("vin", 0.6), ("g_main", 0.4), ("vss", 0.4),
    ("g_dummy", 0.4),
    ("vcopy", 0.4), ("trk", 0.4), ("trk_b", 0.4), ("smp", 0.4), ("smp_b", 0.4), ("hld", 0.4),
    ("hld_b", 0.4), ("rel_main", 0.4), ("rel_dummy", 0.4), ("pw_main", 0.4), ("pw_dummy", 0.4),
    ("pw_copy", 0.4), ("bot_main", 0.4), ("bot_dummy", 0.4),
]


def channel(drawing, blocks, y, ports):
    """met1 tracks below y for every net with a pin, and the met2 drops onto them.

    blocks are the results of the block functions ({"box", "pins"}). Nets in ports get a
    label on their track. Returns the channel's bounding box.
    """
    pins = {}
    for block in blocks:
        for net, boxes in block["pins"].items():
            pins.setdefault(net, []).extend(boxes)
    unknown = sorted(set(pins) - {net for net, _ in TRACKS})
    if unknown:
        raise ValueError(f"no channel track for {', '.join(unknown)}")

    top = y - TRACK_SPACE
    extent = []
    labelled = set()
    for net, width in TRACKS:
        if net not in pins:
            continue
        left = min(pin.left for pin in pins[net])
        track = box(drawing, "met1", left, top - width, max(pin.right for pin in pins[net]), top)
        for pin in pins[net]:
            box(drawing, "met2", pin.left, track.bottom, pin.right, pin.bottom)
            via_stack(drawing, db.DBox(pin.left, track.bottom, pin.right, track.top), "met1", "met2")
        if net in ports and net not in labelled:
            label(drawing, "met1", net, db.DBox(left, track.bottom, left + width, track.top))
            labelled.add(net)
        extent.append(track)
        top = track.bottom - TRACK_SPACE
    return bound(extent)


# main bootstrap generator

def hv_pmos_well(drawing, x, y, width, nets, length=None):
    """pfet_g5v0d10v5 row in an n-well of its own with its n-tap left, all under one hvi."""
    row = finger_row(drawing, x, y, "pfet_g5v0d10v5", width, nets, length=length)
    diff = row["diff"]
    area = db.DBox(diff.left - 0.7 - TAP, diff.bottom, diff.left - 0.7, diff.top)
    row["tap"] = tap(drawing, area, "n", thick=True)
    well = put(drawing, "nwell", grow(bound([diff, area]), 0.4))
    marker = put(drawing, "hvi", bound([row["box"], well]))
    row["well"] = well
    row["box"] = marker
    return row


def draw_main_generator(drawing, x, y):
    """bootstrap_main: its devices in one row above the floor, the boost cap above them."""
    finger = 1.0
    precharge_fingers = 2       # xmpc, 5 V
    drive_fingers = 6           # xmgd, 5 V
    control_p_fingers = 1       # xmgpp
    control_s_fingers = 2       # xmgps
    gp_stack_fingers = 1        # xmgpk, xmgpt
    input_fingers = 4           # xmbi
    kick_fingers = 2            # xmbk1, xmbk2
    bottom_pull_fingers = 2     # xmbn
    gbi_p_fingers = 1           # xmgb, 5 V
    gbi_pull_fingers = 1        # xmgbd, 5 V
    gate_pull_fingers = 10      # xmpd, 5 V
    cap_rows, cap_columns = 8, 3    # C_B1, 24 units

    wire = 0.32
    pin_width = 0.4
    pins = {}
    drawn = []

    def via(area):
        return via_stack(drawing, area, "met1", "met2")

    def column(centre, bottom, top, width=wire):
        return box(drawing, "met2", centre - width / 2, bottom, centre + width / 2, top)

    def pin(net, centre, top, width=pin_width):
        shape = column(centre, y, top, width)
        pins.setdefault(net, []).append(shape)
        return shape

    def on_strip(strip, middle=None):
        met1 = strip["met1"]
        middle = met1.center().y if middle is None else middle
        return via(db.DBox(met1.left, middle - wire / 2, met1.right, middle + wire / 2))

    def on_bar(bar, centre, width=wire):
        return via(db.DBox(centre - width / 2, bar.bottom, centre + width / 2, bar.top))

    def centre_x(shape):
        return shape.center().x

    def strip_x(row, index):
        return centre_x(row["strips"][index]["met1"])

    base = y + 4.2

    # xmgpp and xmgps, one n-well on vdd
    control_p = pmos_well(drawing, x + 2.34, base, finger, alternate("vdd", "gp", control_p_fingers))
    control_s = finger_row(drawing, control_p["gate"].right + 0.45, base, "pfet_01v8", finger,
                           alternate("gp", "vdd", control_s_fingers))
    p_well = put(drawing, "nwell", db.DBox(control_p["box"].left, control_p["box"].bottom,
                                           control_s["diff"].right + 0.3, control_p["box"].top))
    control_p["box"] = bound([control_p["box"], control_s["box"], p_well])
    drawn.append(control_p["box"])
    vdd_low = join_strips(drawing, control_p, "vdd", "below")
    box(drawing, "met1", control_p["tap"].left, vdd_low.bottom,
        join_strips(drawing, control_s, "vdd", "below").right, vdd_low.top)
    box(drawing, "met1", control_p["tap"].left, vdd_low.bottom, control_p["tap"].right, control_p["tap"].bottom)
    gp_high_e = join_strips(drawing, control_p, "gp", "above")
    box(drawing, "met1", gp_high_e.left, gp_high_e.bottom,
        join_strips(drawing, control_s, "gp", "above").right, gp_high_e.top)
    via(control_p["gate"])
    via(control_s["gate"])

    # xmbn and a substrate tap, in the gap to the deep n-well
    tap_left = control_s["diff"].right + 1.1
    b_tap = tap(drawing, db.DBox(tap_left, base - 0.6, tap_left + TAP, base + finger), "p")
    bottom_pull = finger_row(drawing, b_tap.right + 0.9, base, "nfet_01v8", finger,
                             alternate("vss", "bot", bottom_pull_fingers), gate_side="left")
    drawn += [grow(b_tap, IMPLANT), bottom_pull["box"]]
    vss_low_b = join_strips(drawing, bottom_pull, "vss", "below")
    box(drawing, "met1", b_tap.left, vss_low_b.bottom, vss_low_b.right, vss_low_b.top)
    via(bottom_pull["gate"])

    # thin NMOS on the bottom plate, one p-well in a deep n-well
    dnwell_left = control_p["box"].right + 4.95
    hole_left = dnwell_left + 1.03
    rows = []
    for nets in [alternate("vin", "bot", input_fingers), alternate("vin", "kick", kick_fingers),
                 alternate("kick", "bot", kick_fingers), alternate("bot", "gpk", gp_stack_fingers),
                 alternate("gpk", "gp", gp_stack_fingers)]:
        left = hole_left + 1.3 if not rows else rows[-1]["gate"].right + 0.45
        rows.append(finger_row(drawing, left, base, "nfet_01v8", finger, nets))
    source, kick_in, kick_out, gp_lower, gp_upper = rows
    wells = isolated_wells(drawing, dnwell_left, base - 1.6 - 1.03,
                           [gp_upper["gate"].right + 0.55 - hole_left], 3.8, ["bot_main"])
    drawn.append(grow(wells["dnwell"], 0.4))
    bot_tap = wells["taps"][0]
    ring_bottom, ring_top = wells["ring"][0], wells["ring"][1]

    for row in (source, gp_lower):
        low = join_strips(drawing, row, "bot", "below")
        for strip in row["strips"]:
            if strip["net"] == "bot":
                box(drawing, "met1", strip["met1"].left, bot_tap.top, strip["met1"].right, low.top)
    vin_high = join_strips(drawing, source, "vin", "above")
    box(drawing, "met1", vin_high.left, vin_high.bottom,
        join_strips(drawing, kick_in, "vin", "above").right, vin_high.top)
    kick_low = join_strips(drawing, kick_in, "kick", "below")
    box(drawing, "met1", kick_low.left, kick_low.bottom,
        join_strips(drawing, kick_out, "kick", "below").right, kick_low.top)
    gp_high_a = join_strips(drawing, gp_upper, "gp", "above")
    gpk_low = join_strips(drawing, gp_lower, "gpk", "below")
    box(drawing, "met1", gpk_low.left, gpk_low.bottom,
        join_strips(drawing, gp_upper, "gpk", "below").right, gpk_low.top)
    for row in rows:
        via(row["gate"])

    # xmbk2's source and xmbn's drain reach the well tap on met2
    middle = [strip for strip in kick_out["strips"] if strip["net"] == "bot"][0]
    on_strip(middle)
    on_bar(bot_tap, centre_x(middle["met1"]))
    jog = via(db.DBox(bot_tap.left, bot_tap.bottom, bot_tap.left + wire, bot_tap.top))
    drain = bottom_pull["strips"][1]
    on_strip(drain)
    column(centre_x(drain["met1"]), bot_tap.bottom, drain["met1"].center().y + wire / 2)
    box(drawing, "met2", centre_x(drain["met1"]) - wire / 2, bot_tap.bottom, jog.right, bot_tap.top)

    # xmgb, 5 V, n-well on top
    # 2.2 further right than the well spacing needs, so that its tap's riser clears the cap's
    # top-plate exit
    gbi_p = hv_pmos_well(drawing, wells["dnwell"].right + 4.5 + 0.4 + TAP + 0.7 + 2.2, base, finger,
                         alternate("top", "g_bi", gbi_p_fingers))
    drawn.append(gbi_p["box"])
    top_low_d = join_strips(drawing, gbi_p, "top", "below")
    box(drawing, "met1", gbi_p["tap"].left, top_low_d.bottom, top_low_d.right, top_low_d.top)
    box(drawing, "met1", gbi_p["tap"].left, top_low_d.bottom, gbi_p["tap"].right, gbi_p["tap"].bottom)
    gbi_high_d = join_strips(drawing, gbi_p, "g_bi", "above")
    gbi_high_d = box(drawing, "met1", gbi_high_d.left - 0.5, gbi_high_d.bottom, gbi_high_d.right, gbi_high_d.top)
    via(gbi_p["gate"])

    # xmpc and xmgd, 5 V, one n-well on top
    precharge = hv_pmos_well(drawing, gbi_p["well"].right + 2.0 + 0.4 + TAP + 0.7, base, finger,
                             alternate("top", "vdd", precharge_fingers))
    drive = finger_row(drawing, precharge["gate"].right + 0.6, base, "pfet_g5v0d10v5", finger,
                       alternate("top", "g_main", drive_fingers))
    c_well = put(drawing, "nwell", db.DBox(precharge["well"].left, precharge["well"].bottom,
                                           drive["diff"].right + 0.4, precharge["well"].top))
    c_marker = put(drawing, "hvi", bound([precharge["box"], drive["box"], c_well]))
    drawn += [precharge["box"], drive["box"], c_well, c_marker]
    top_low_c = join_strips(drawing, precharge, "top", "below")
    box(drawing, "met1", precharge["tap"].left, top_low_c.bottom,
        join_strips(drawing, drive, "top", "below").right, top_low_c.top)
    box(drawing, "met1", precharge["tap"].left, top_low_c.bottom, precharge["tap"].right, precharge["tap"].bottom)
    vdd_high_c = join_strips(drawing, precharge, "vdd", "above")
    gm_high_c = join_strips(drawing, drive, "g_main", "above")
    gate = precharge["gate"]
    box(drawing, "met1", gate.left, gate.bottom, gate.right, gm_high_c.top)
    box(drawing, "met1", gate.left, gm_high_c.bottom, gm_high_c.left, gm_high_c.top)
    via(drive["gate"])

    # 5 V pull-downs with their substrate tap between them, under one hvi
    gm_centre = drive["diff"].right + 1.0
    gate_pull = finger_row(drawing, drive["diff"].right + 1.5, base, "nfet_g5v0d10v5", finger,
                           alternate("vss", "g_main", gate_pull_fingers))
    tap_left = gate_pull["diff"].right + 1.27
    f_tap = tap(drawing, db.DBox(tap_left, base - 0.6, tap_left + TAP, base + finger), "p", thick=True)
    gbi_pull = finger_row(drawing, f_tap.right + 0.6, base, "nfet_g5v0d10v5", finger,
                          alternate("vss", "g_bi", gbi_pull_fingers))
    f_marker = put(drawing, "hvi", bound([gate_pull["box"], gbi_pull["box"], grow(f_tap, 0.3)]))
    drawn.append(f_marker)
    put(drawing, "hvi", db.DBox(c_marker.left, min(c_marker.bottom, f_marker.bottom), f_marker.right,
                                max(c_marker.top, f_marker.top)))
    vss_low_f = join_strips(drawing, gate_pull, "vss", "below")
    box(drawing, "met1", vss_low_f.left, vss_low_f.bottom,
        join_strips(drawing, gbi_pull, "vss", "below").right, vss_low_f.top)
    gm_high_f = join_strips(drawing, gate_pull, "g_main", "above")
    gbi_high_f = join_strips(drawing, gbi_pull, "g_bi", "above")
    via(gate_pull["gate"])
    via(gbi_pull["gate"])

    # g_main: xmgd and xmpd meet on the pin's column
    gm_link = db.DBox(gm_centre - pin_width / 2, gm_high_c.bottom, gm_centre + pin_width / 2, gm_high_f.top)
    box(drawing, "met1", gm_high_c.left, gm_high_c.bottom, gm_link.right, gm_high_c.top)
    box(drawing, "met1", gm_link.left, gm_high_f.bottom, gm_high_f.right, gm_high_f.top)
    via(gm_link)

    # buses, vdd on the ring's top side
    vdd_bus = box(drawing, "met1", control_p["tap"].left, ring_top.bottom, vdd_high_c.right, ring_top.top)
    box(drawing, "met1", control_p["tap"].left, control_p["tap"].top, control_p["tap"].right, vdd_bus.bottom)
    box(drawing, "met1", vdd_high_c.left, vdd_high_c.bottom, vdd_high_c.right, vdd_bus.bottom)
    level = {net: ring_top.top + 0.37 + 0.65 * index
             for index, net in enumerate(["smp", "gp", "g_bi", "g_main", "bot"])}
    level["top"] = level["bot"] + 0.95

    # (x, where the riser starts); y marks a pin, which is its own riser
    risers = {
        "smp": [(centre_x(kick_out["gate"]), y), (centre_x(gp_upper["gate"]), gp_upper["gate"].bottom)],
        "gp": [(strip_x(control_p, 1), gp_high_e.bottom), (strip_x(gp_upper, 1), gp_high_a.bottom),
               (centre_x(gbi_p["gate"]), gbi_p["gate"].bottom), (centre_x(drive["gate"]), drive["gate"].bottom)],
        "g_bi": [(centre_x(source["gate"]), source["gate"].bottom), (gbi_high_d.left + wire / 2, gbi_high_d.bottom),
                 (strip_x(gbi_pull, 1), gbi_high_f.bottom)],
        "g_main": [(gm_centre, y)],
        "bot": [(strip_x(gp_lower, 0), base + 0.3)],
        "top": [(centre_x(gbi_p["tap"]), gbi_p["tap"].bottom), (centre_x(precharge["tap"]), precharge["tap"].bottom)],
    }
    buses = {}
    for net, points in risers.items():
        bottom = level[net]
        xs = [point[0] for point in points]
        buses[net] = box(drawing, "met1", min(xs) - wire / 2, bottom, max(xs) + wire / 2, bottom + wire)
        for centre, start in points:
            if start != y:
                column(centre, start, bottom + wire)
            via(db.DBox(centre - wire / 2, bottom, centre + wire / 2, bottom + wire))
    for bar, (centre, _) in [(gp_high_e, risers["gp"][0]), (gp_high_a, risers["gp"][1]),
                             (gbi_high_d, risers["g_bi"][1]), (gbi_high_f, risers["g_bi"][2])]:
        on_bar(bar, centre)
    on_strip(gp_lower["strips"][0], base + 0.5)
    for well_tap in (gbi_p["tap"], precharge["tap"]):
        via(db.DBox(well_tap.left, well_tap.bottom, well_tap.right, well_tap.bottom + 0.5))

    # boost cap above the buses, door down
    mim = mim_array_below(drawing, x, level["top"] + 2.0, cap_rows, cap_columns, door=cap_columns // 2)
    drawn.append(mim["box"])
    top_exit, bottom_exit = mim["top"], mim["bottom"]
    top_stack = db.DBox(top_exit.left, level["top"], top_exit.right, level["top"] + 0.6)
    box(drawing, "met4", top_exit.left, top_stack.bottom, top_exit.right, top_exit.top)
    via_stack(drawing, top_stack, "met1", "met4")
    box(drawing, "met1", min(buses["top"].left, top_stack.left), level["top"],
        max(buses["top"].right, top_stack.right), level["top"] + wire)
    bottom_stack = db.DBox(bottom_exit.left, level["bot"], bottom_exit.right, level["bot"] + 0.6)
    box(drawing, "met3", bottom_exit.left, bottom_stack.bottom, bottom_exit.right, bottom_exit.top)
    via_stack(drawing, bottom_stack, "met1", "met3")
    box(drawing, "met1", buses["bot"].left, level["bot"], bottom_stack.right, level["bot"] + wire)

    # vss: both substrate taps up to the cap's dummy ring
    # The cuts land on a met3 tab below the ring, clear of the dummy capm. f_tap lies past the
    # ring's right edge, so its tab reaches back under the ring's corner.
    ring_low = mim["dummy"].bottom
    for vss_tap in (b_tap, f_tap):
        centre = centre_x(vss_tap)
        via(db.DBox(vss_tap.left, vss_tap.top - 0.5, vss_tap.right, vss_tap.top))
        column(centre, vss_tap.top - 0.5, ring_low - 0.2, 0.4)
        stack = db.DBox(centre - 0.2, ring_low - 0.8, centre + 0.2, ring_low - 0.2)
        via_stack(drawing, stack, "met2", "met3")
        box(drawing, "met3", min(stack.left, mim["dummy"].right - 1.0), stack.bottom, stack.right,
            ring_low + 0.3)

    # pins
    pin("smp", centre_x(kick_out["gate"]), buses["smp"].top)
    pin("trk", centre_x(control_p["gate"]), control_p["gate"].top)
    pin("smp", centre_x(control_s["gate"]), control_s["gate"].top)
    pin("smp_b", centre_x(bottom_pull["gate"]), bottom_pull["gate"].top)
    pin("vin", strip_x(source, 0), vin_high.top)
    on_bar(vin_high, strip_x(source, 0), pin_width)
    pin("trk", centre_x(kick_in["gate"]), kick_in["gate"].top)
    pin("trk", centre_x(gp_lower["gate"]), gp_lower["gate"].top)
    pin("bot_main", centre_x(middle["met1"]), middle["met1"].center().y + wire / 2)
    vdd_centre = gp_upper["diff"].left + 0.7
    pin("vdd", vdd_centre, ring_bottom.top, 1.0)
    via(db.DBox(vdd_centre - 0.5, ring_bottom.bottom, vdd_centre + 0.5, ring_bottom.top))
    pin("g_main", gm_centre, buses["g_main"].top)
    pin("smp_b", centre_x(gate_pull["gate"]), gate_pull["gate"].top)
    pin("trk_b", centre_x(gbi_pull["gate"]), gbi_pull["gate"].top)
    vss_centre = centre_x(f_tap)
    vss_pad = box(drawing, "met1", vss_centre - 0.5, base - 1.9, vss_centre + 0.5, base - 0.9)
    via(vss_pad)
    box(drawing, "met1", f_tap.left, vss_pad.top - 0.1, f_tap.right, f_tap.bottom)
    pin("vss", vss_centre, vss_pad.top, 1.0)

    extent = bound(drawn + [shape for shapes in pins.values() for shape in shapes])
    return {"box": db.DBox(extent.left, y, extent.right, extent.top), "pins": pins}


# switch block

def draw_switches(drawing, x, y):
    """Main pair, half-width dummy and copy switch, their well switches and C_H.

    The three switches are rows of one 1 um finger, each in its own hole of one deep
    n-well (main, dummy, copy from the left), and C_H sits above them with its exits
    facing down onto vout. The middle-node switch shares the dummy's well-switch row, and the
    middle-node cap sits beside C_H.
    """
    # sizes, from cells/switch_pair.sp and the copy switch of cells/bootstrap_dummy.sp
    FINGER = 1.0
    DUMMY_FINGERS = 4
    COPY_FINGERS = 16
    WELL_SWITCH = 1.0
    HOLD_UNITS = 5
    MID_UNITS = 2
    # The output bar sits 0.7 above the poly bar of its row rather than 0.3: the pair's row is
    # four times the dummy's length, and what its bar couples to g_main lands on vout unmatched.
    OUTPUT_GAP = 0.7

    # The pair's row runs vout, mid, vin, mid, vout ... vout, so every vin strip faces mid and
    # none faces vout. Its outer fingers (vin to mid) and inner fingers (mid to vout) are 8 each.
    # Junctions on vout: the pair's row and the all-vout dummy row each put 3 inner and 2 end
    # strips of 0.30 x 1.0 on vout, and 8 gate edges.
    pair = [("vout", "mid", "vin", "mid")[index % 4] for index in range(17)]

    plan = [
        (pair, "g_main", ["vin", "pw_main"], "rel_main"),
        (["vout"] * (DUMMY_FINGERS + 1), "g_dummy", ["vcopy", "mid", "vcopy", "pw_dummy"], "rel_dummy"),
        (alternate("vcopy", "vin", COPY_FINGERS), "g_copy", ["vin", "pw_copy"], "rel_main"),
    ]

    # wells, the n-well ring 4.5 inside the box on both sides
    pitch = STRIP + DEVICES["nfet_01v8"][0]
    inset = 0.6
    # The pair's well switch sits 2.4 from the row, with a shield between, because its vin
    # strip would face the row's last vout strip.
    def spacing(nets):
        return 2.4 if "mid" in nets else 1.0

    contact = 0.495
    floor = y + BLOCK_FLOOR
    widths = [2 * inset + (len(nets) - 1) * pitch + STRIP + spacing(nets) + (len(well_nets) - 1) * pitch
              + STRIP + contact for nets, _, well_nets, _ in plan]
    wells = isolated_wells(drawing, x + 4.5 + 0.4, floor + 4.5, widths, 4.65,
                           [well_nets[-1] for _, _, well_nets, _ in plan])
    right = wells["dnwell"].right + 0.4 + 4.5

    pins = {}

    def pin(net, left, top, width=0.4):
        shape = box(drawing, "met2", left, y, left + width, top)
        pins.setdefault(net, []).append(shape)
        return shape

    def drop(area):
        return via_stack(drawing, area, "met1", "met2")

    def vout_tips(row):
        """vout strips run up past the poly bar to a via each, joined on met2 alone.

        A met1 bar along the row would couple to the poly bar over the row's length, which is
        twice as long in the main row as in the dummy's.
        """
        bottom = row["bar_top"] + OUTPUT_GAP
        chosen = [strip["met1"] for strip in row["strips"] if strip["net"] == "vout"]
        for met1 in chosen:
            box(drawing, "met1", met1.left, met1.top, met1.right, bottom + 0.32)
            cuts(drawing, "via", db.DBox(met1.left, bottom, met1.right, bottom + 0.32), 0.15, 0.17, 0.055, 0.085)
        return box(drawing, "met2", chosen[0].left, bottom + 0.03, chosen[-1].right, bottom + 0.29)

    # substrate tap
    ground = tap(drawing, db.DBox(x + 0.2, floor + 0.2, right - 0.2, floor + 0.2 + TAP), "p")

    # switch rows with their well switches, and the well pull-downs on the substrate
    rows = []
    for (nets, gate, well_nets, release), hole, hole_tap in zip(plan, wells["holes"], wells["taps"]):
        row = finger_row(drawing, hole.left + inset, hole.bottom + 1.95, "nfet_01v8", FINGER, nets)
        diff = row["diff"]
        well = finger_row(drawing, diff.right + spacing(nets), diff.top - WELL_SWITCH, "nfet_01v8",
                          WELL_SWITCH, well_nets)
        if nets[0] == "vout":
            row["output"] = vout_tips(row)
        else:
            row["output"] = join_strips(drawing, row, nets[0], "above", OUTPUT_GAP)
            drop(row["output"])
        box(drawing, "met1", row["gate"].left, row["gate"].bottom, well["gate"].right, row["gate"].top)
        body = well["strips"][-1]["met1"]
        box(drawing, "met1", body.left, hole_tap.bottom, body.right, body.bottom)
        if well_nets.count("vcopy") > 1:
            join_strips(drawing, well, "vcopy", "below")

        if "mid" in nets:
            # The pair's mid strips run down to a met1 bar under the whole row, with a stub up
            # between its last vout strip and the well switch, so no vout metal faces vin. vin
            # crosses that bar on met2 to its own bar below, and enters at the well switch's end,
            # away from vout's pin on the left.
            feed = well["strips"][0]["met1"]
            first, last = row["strips"][0]["met1"], row["strips"][-1]["met1"]
            shield = join_strips(drawing, row, "mid", "below")
            box(drawing, "met1", first.left - 0.3, shield.bottom, (last.right + feed.left) / 2, shield.top)
            middle = (last.right + feed.left) / 2
            box(drawing, "met1", middle - 0.25, shield.bottom, middle + 0.25, row["diff"].top + 0.1)
            inputs = [strip["met1"] for strip in row["strips"] if strip["net"] == "vin"]
            bar = box(drawing, "met1", inputs[0].left, shield.bottom - 0.48, feed.right, shield.bottom - 0.16)
            for met1 in inputs:
                box(drawing, "met2", met1.left, bar.bottom, met1.right, met1.bottom + 0.32)
                drop(db.DBox(met1.left, met1.bottom, met1.right, met1.bottom + 0.32))
                drop(db.DBox(met1.left, bar.bottom, met1.right, bar.top))
            box(drawing, "met1", feed.left, bar.bottom, feed.right, feed.bottom)
            entry = pin("vin", feed.center().x - 0.4, bar.top)
            drop(db.DBox(entry.left, bar.bottom, entry.right, bar.top))
        elif "vin" in nets:
            bar = join_strips(drawing, row, "vin", "below")
            feed = well["strips"][0]["met1"]
            box(drawing, "met1", bar.left, bar.bottom, feed.right, bar.top)
            box(drawing, "met1", feed.left, bar.bottom, feed.right, feed.bottom)
            entry = pin("vin", bar.left, bar.top)
            drop(db.DBox(entry.left, bar.bottom, entry.right, bar.top))

        drop(row["gate"])
        pin(gate, row["gate"].center().x - 0.2, row["gate"].top)

        well_pin = pin(well_nets[-1], well["diff"].right, hole_tap.top)
        drop(db.DBox(well_pin.left, hole_tap.bottom, well_pin.right, hole_tap.top))
        # the copy well's pull-down is a 5 V device (cells/bootstrap_dummy.sp, xmcwh)
        pull_device = "nfet_g5v0d10v5" if well_nets[-1] == "pw_copy" else "nfet_01v8"
        pull_down = finger_row(drawing, well_pin.center().x - STRIP / 2, floor + 1.2, pull_device,
                               WELL_SWITCH, [well_nets[-1], "vss"])
        drop(pull_down["strips"][0]["met1"])
        source = pull_down["strips"][1]["met1"]
        box(drawing, "met1", source.left, ground.bottom, source.right, source.bottom)
        drop(pull_down["gate"])
        pin(release, pull_down["gate"].center().x - 0.2, pull_down["gate"].top)

        row["well"] = well
        rows.append(row)
    main, dummy, copy = rows

    # vout, from the left edge of the main row over the dummy and on over the dummy's gate
    # connector, as it passes over the main's: both gates then see the same vout metal
    tie = dummy["well"]["strips"][0]["met1"]
    rail = main["output"]
    # vout's pin drops 3 um left of the pair's row, clear of its vin crossings
    out = box(drawing, "met2", main["diff"].left - 3.0, rail.bottom - 0.04,
              tie.center().x - 0.5, rail.top + 0.04)
    pin("vout", out.left, out.top)

    # vcopy, from the copy row to the dummy's well switch; the pin is narrow to clear the
    # middle node's via beside the tie
    drop(tie)
    line = pin("vcopy", tie.center().x - 0.13, out.top, 0.26)
    box(drawing, "met2", line.left, out.bottom, copy["output"].right, out.top)

    # middle node, on met3 across the pair's row and the dummy's to its switch's strip, and on
    # to its cap below
    mids = [strip["met1"] for strip in main["strips"] + dummy["well"]["strips"] if strip["net"] == "mid"]
    for met1 in mids:
        centre = met1.center().x
        via_stack(drawing, db.DBox(centre - 0.165, met1.bottom, centre + 0.165, met1.top), "met1", "met3")
    middle = mids[0].center().y

    # hold cap above, its top plate dropped onto vout and its plates on vss
    hold_cap = mim_array_below(drawing, x, out.top + 0.5, HOLD_UNITS, 1)
    top_plate = hold_cap["top"]
    if top_plate.left < out.left or top_plate.right > out.right:
        raise ValueError(f"C_H top plate exit {top_plate} misses the vout bar {out}")
    box(drawing, "met4", top_plate.left, out.bottom, top_plate.right, top_plate.top)
    via_stack(drawing, db.DBox(top_plate.left, out.bottom, top_plate.right, out.bottom + 1.0),
              "met2", "met4")
    # The door leaves the bottom plate apart from the dummy ring. A met3 bar across the
    # door, 1.0 into the ring, puts both on vss.
    bottom_plate = hold_cap["bottom"]
    outline = hold_cap["dummy"]
    box(drawing, "met3", bottom_plate.left - 3.04, bottom_plate.bottom, bottom_plate.right,
        outline.bottom + 0.5)

    # middle-node cap beside C_H, its ring merged with C_H's on vss. Its bottom plate is mid,
    # on the middle node's met3 bar, and a met4 bar across its door puts the top plate on the ring.
    mid_cap = mim_array_below(drawing, outline.right, out.top + 0.5, MID_UNITS, 1, dummy=2.0)
    mid_plate, mid_sheet = mid_cap["bottom"], mid_cap["top"]
    box(drawing, "met3", mids[0].center().x - 0.165, middle - 0.25, mid_plate.right, middle + 0.25)
    box(drawing, "met3", mid_plate.left, middle - 0.25, mid_plate.right, mid_plate.top)
    box(drawing, "met4", mid_sheet.left, mid_sheet.bottom, mid_sheet.right + 3.04,
        mid_cap["dummy"].bottom + 0.5)

    # vss pin, to the substrate tap and down the left edge to the dummy ring
    pin("vss", x, floor + 1.4, 1.0)
    drop(db.DBox(x + 0.2, ground.bottom, x + 1.0, ground.top))
    box(drawing, "met3", x, floor + 0.7, x + 1.0, outline.bottom + 0.5)
    via_stack(drawing, db.DBox(x, floor + 0.7, x + 1.0, floor + 1.4), "met2", "met3")

    # vdd pin on the ring's lower left corner
    corner = wells["ring"][2]
    ring = db.DBox(corner.left, wells["ring"][0].bottom, corner.right, wells["ring"][0].bottom + 1.5)
    drop(ring)
    pin("vdd", ring.right - 1.0, ring.top, 1.0)
    # Magic couples met2 over several um: the vdd metal goes on up the ring between vout's drop
    # and the pair's vin crossings.
    box(drawing, "met2", ring.right - 1.0, ring.top, ring.right, out.bottom - 0.3)

    return {"box": db.DBox(x, y, max(right, mid_cap["box"].right), hold_cap["box"].top), "pins": pins}


# dummy bootstrap generator

def draw_dummy_generator(drawing, x, y):
    """Bootstrap generator of the dummy: copy cap, boost cap and their devices, and the copy
    switch's gate drive, but not the copy switch itself."""
    # MIM units and total widths (um) from the schematic
    COPY_UNITS = 30
    BOOST_UNITS = 20
    PRECHARGE = 2.0
    DRIVE = 4.0
    CONTROL_UP = 2.0
    CONTROL_DOWN = 1.0
    KICK = 1.0
    INPUT = 2.0
    RELEASE = 1.0
    PULL_DOWN = 2.0
    COPY_PULL_DOWN = 12.0
    COUPLING_SIDE = 8.0
    LIMITER_WIDTH = 0.42
    LIMITER_LENGTH = 2.0
    FINGER = 1.0

    def fingers(width):
        return max(1, round(width / FINGER))


    def arrangement(units):
        rows = max(count for count in range(1, 6) if units % count == 0)
        return rows, units // rows

    def via1(area):
        centre = area.center()
        return via_stack(drawing, db.DBox(centre.x - 0.13, centre.y - 0.16, centre.x + 0.13, centre.y + 0.16),
                         "met1", "met2")

    def metal2(centre, bottom, top, width=0.3):
        return box(drawing, "met2", centre - width / 2, bottom, centre + width / 2, top)

    def strips(row, net):
        return [strip["met1"] for strip in row["strips"] if strip["net"] == net]

    def strap(row, net, ground):
        """Join a row's strips of one net below the row and run the bar to its tap."""
        bar = join_strips(drawing, row, net, "below")
        box(drawing, "met1", min(ground.left, bar.left), bar.bottom, max(ground.right, bar.right), bar.top)
        box(drawing, "met1", ground.left, bar.bottom, ground.right, ground.bottom + 0.01)
        return bar

    pins = {}
    risers = {}

    def pin(net, centre, top, width=0.4):
        pins.setdefault(net, []).append(metal2(centre, y, top, width))

    def rise(net, centre, bottom):
        risers.setdefault(net, []).append((centre, bottom))

    # well and row heights
    deep_bottom = y + 1.6
    hole_height = 4.6
    hole_bottom = deep_bottom + 1.03
    row_y = hole_bottom + 1.6
    bus_y = {net: deep_bottom + 2.06 + hole_height + 1.2 + 1.0 * index
             for index, net in enumerate(["hld", "g_dummy", "gp"])}

    # bot_dummy's bus keeps 2 um from the clocked buses, whose coupling lands on the copy in hold
    bus_y["bot_dummy"] = bus_y["gp"] + 2.5
    array_bottom = bus_y["bot_dummy"] + 0.5 + 3.5

    # copy cap on the left, boost cap on the right, doors facing the devices
    copy_rows, copy_columns = arrangement(COPY_UNITS)
    boost_rows, boost_columns = arrangement(BOOST_UNITS)
    copy = mim_array_below(drawing, x, array_bottom, copy_rows, copy_columns,
                   door=copy_columns - 1)
    boost = mim_array_below(drawing, copy["dummy"].right, array_bottom,
                    boost_rows, boost_columns, door=0)

    # isolated p-well on bot_dummy, placed so that xmbi's vcopy strip sits under the copy cap's
    # exit: xmbi thin, then gp's two pull-downs as 5 V rows
    def row_width(nets, device):
        return len(nets) * STRIP + (len(nets) - 1) * DEVICES[device][0]

    input_row = alternate("bot_dummy", "vcopy", fingers(INPUT))
    control_down_row = alternate("gp", "bot_dummy", fingers(CONTROL_DOWN))
    control_kick_row = alternate("gp", "bot_dummy", fingers(KICK))
    first_copy = input_row.index("vcopy")
    copy_offset = STRIP / 2 + first_copy * (STRIP + DEVICES["nfet_01v8"][0])
    # bot_dummy's column, the rows with their gate contacts, and a margin; the 5 V diffusion
    # keeps 1.2 from the ring
    hole_width = (1.6 + row_width(input_row, "nfet_01v8") + 1.6
                  + row_width(control_down_row, "nfet_g5v0d10v5") + 1.3
                  + row_width(control_kick_row, "nfet_g5v0d10v5") + 0.52 + 1.2)
    input_left = snap(copy["top"].center().x - copy_offset)
    hole_left = input_left - 1.6
    wells = isolated_wells(drawing, hole_left - 1.03, deep_bottom, [hole_width], hole_height, ["bot_dummy"])
    hole, well_tap = wells["holes"][0], wells["taps"][0]
    deep = wells["dnwell"]

    gate_row = finger_row(drawing, input_left, row_y, "nfet_01v8", FINGER, input_row)
    control_down = finger_row(drawing, gate_row["diff"].right + 1.6, row_y, "nfet_g5v0d10v5", FINGER,
                              control_down_row)
    control_kick = finger_row(drawing, control_down["diff"].right + 1.3, row_y, "nfet_g5v0d10v5", FINGER,
                              control_kick_row)
    put(drawing, "hvi", bound([control_down["box"], control_kick["box"]]))
    for row in (gate_row, control_down, control_kick):
        for met1 in strips(row, "bot_dummy"):
            box(drawing, "met1", met1.left, well_tap.bottom, met1.right, met1.top)
        for met1 in strips(row, "gp"):
            via1(met1)
            rise("gp", met1.center().x, met1.center().y)
    rise("g_dummy", gate_row["gate"].center().x, via1(gate_row["gate"]).bottom)
    rise("g_dummy", control_down["gate"].center().x, via1(control_down["gate"]).bottom)
    rise("hld", control_kick["gate"].center().x, via1(control_kick["gate"]).bottom)

    # vcopy: one met2 line from the pin to the copy cap's exit
    copy_strips = strips(gate_row, "vcopy")
    exit_area = db.DBox(min(copy["top"].left, copy_strips[0].left - 0.2), array_bottom - 2.2,
                        max(copy["top"].right, copy_strips[-1].right + 0.2), array_bottom - 0.8)
    via_stack(drawing, exit_area, "met2", "met4")
    for index, met1 in enumerate(copy_strips):
        via1(met1)
        if index == 0:
            pin("vcopy", met1.center().x, exit_area.bottom + 0.01)
        else:
            metal2(met1.center().x, met1.center().y, exit_area.bottom + 0.01)

    # bot_dummy from the hole tap, and vdd on the ring
    bot_x = hole.left + 0.7
    via_stack(drawing, db.DBox(bot_x - 0.2, well_tap.bottom, bot_x + 0.2, well_tap.top), "met1", "met2")
    pin("bot_dummy", bot_x, well_tap.top)
    rise("bot_dummy", bot_x, well_tap.top - 0.01)
    ring_bottom = wells["ring"][0]
    vdd_x = pins["vcopy"][0].right + 0.4 + 0.5 + 0.1
    via_stack(drawing, db.DBox(vdd_x - 0.5, ring_bottom.bottom, vdd_x + 0.5, ring_bottom.top), "met1", "met2")
    pin("vdd", vdd_x, ring_bottom.top, 1.0)

    # g_dummy pull-down, 5 V, on the substrate left of the deep n-well
    # Its hvi edge is kept 1.0 from the ring's n-well, as Magic wants 0.825 from any 5 V
    # diffusion and the KLayout deck does not check it.
    pull_row = alternate("vss", "g_dummy", fingers(PULL_DOWN))
    pull_width = len(pull_row) * STRIP + (len(pull_row) - 1) * DEVICES["nfet_g5v0d10v5"][0]
    pull_left = deep.left - 0.4 - 1.0 - 0.72 - pull_width
    pull = finger_row(drawing, pull_left, row_y, "nfet_g5v0d10v5", FINGER, pull_row)
    diff = pull["diff"]
    pull_tap = tap(drawing, db.DBox(diff.left - 1.3, diff.bottom, diff.left - 0.7, diff.top + 0.4), "p")
    put(drawing, "hvi", bound([pull["box"], grow(pull_tap, 0.3)]))
    strap(pull, "vss", pull_tap)
    for index, met1 in enumerate(strips(pull, "g_dummy")):
        via1(met1)
        if index == 0:
            pin("g_dummy", met1.center().x, met1.top)
        rise("g_dummy", met1.center().x, met1.center().y)
    via1(pull["gate"])
    pin("hld_b", pull["gate"].center().x, pull["gate"].top)

    # copy switch gate drive, limiter and pull-down
    # It sits at the block's left edge, next to the copy switch, so that g_copy and g_main run
    # no further than they must. A small copy cap (the planted C_C fault) brings the g_dummy
    # pull-down's tap within reach, and the group then moves left into the gap between blocks.
    copy_pull_row = alternate("vss", "g_copy", fingers(COPY_PULL_DOWN))
    limiter_left = min(x + 2.5, pull_tap.left - 9.0 - row_width(copy_pull_row, "nfet_g5v0d10v5"))
    limiter = hv_pmos_well(drawing, limiter_left, row_y, LIMITER_WIDTH, ["g_main", "g_copy"],
                           length=LIMITER_LENGTH)
    # The narrow strips hold one contact each, so their li and met1 are drawn past the
    # diffusion to reach the minimum areas and enclosures.
    for strip in limiter["strips"]:
        area = strip["met1"]
        put(drawing, "li", db.DBox(area.left + 0.045, area.bottom - 0.13, area.right - 0.045, area.top + 0.13))
        strip["met1"] = box(drawing, "met1", area.left, area.bottom - 0.13, area.right, area.top + 0.13)
    strap(limiter, "g_main", limiter["tap"])
    main_strip, copy_strip = strips(limiter, "g_main")[0], strips(limiter, "g_copy")[0]
    via1(main_strip)
    pin("g_main_link", main_strip.center().x, main_strip.top)
    via1(copy_strip)
    pin("g_copy", copy_strip.center().x, copy_strip.top)

    copy_pull = finger_row(drawing, limiter["box"].right + 2.0, row_y, "nfet_g5v0d10v5", FINGER,
                           copy_pull_row, gate_side="left")
    copy_diff = copy_pull["diff"]
    copy_tap = tap(drawing, db.DBox(copy_diff.right + 0.7, copy_diff.bottom, copy_diff.right + 1.3,
                                    copy_diff.top + 0.4), "p")
    put(drawing, "hvi", bound([copy_pull["box"], grow(copy_tap, 0.3)]))
    strap(copy_pull, "vss", copy_tap)
    via_stack(drawing, db.DBox(copy_tap.left, copy_tap.top - 0.5, copy_tap.right, copy_tap.top), "met1", "met2")
    pin("vss", copy_tap.center().x, copy_tap.top, 0.6)
    for met1 in strips(copy_pull, "g_copy"):
        via1(met1)
        pin("g_copy", met1.center().x, met1.top)
    via1(copy_pull["gate"])
    pin("smp_b", copy_pull["gate"].center().x, copy_pull["gate"].top)

    limiter_gate = limiter["gate"]
    gate_tab = box(drawing, "met1", limiter_gate.left, limiter_gate.bottom, limiter_gate.right + 0.7,
                   limiter_gate.top)
    via1(db.DBox(gate_tab.right - 0.32, gate_tab.bottom, gate_tab.right, gate_tab.top))
    pin("vss", gate_tab.right - 0.16, gate_tab.top)

    # g_copy to g_main coupling cap, over the limiter and the copy pull-down
    # The limiter's g_copy pin runs on up into a met3 tab below the bottom plate, and its
    # g_main pin up to a stack left of the plate, with a met4 tab to the top plate. The
    # stack's met3 keeps 1.3 from the plate (1.2 in capm.2b, bottom plate to other met3).
    main_x, copy_x = main_strip.center().x, copy_strip.center().x
    plate_bottom = max(limiter["box"].top, copy_pull["box"].top, copy_tap.top) + 0.5
    coupling = mim_single(drawing, main_x + 0.2 + 1.3 + 0.5, plate_bottom + 0.5, COUPLING_SIDE)
    copy_tab = via_stack(drawing, db.DBox(copy_x - 0.2, plate_bottom - 0.7, copy_x + 0.2, plate_bottom + 0.01),
                         "met2", "met3")
    metal2(copy_x, copy_strip.top, copy_tab.top, 0.4)
    sheet = coupling["top"]
    main_stack = via_stack(drawing, db.DBox(main_x - 0.2, sheet.bottom, main_x + 0.2, sheet.bottom + 0.7),
                           "met2", "met4")
    box(drawing, "met4", main_stack.left, main_stack.bottom, sheet.left + 0.01, main_stack.top)
    metal2(main_x, main_strip.top, main_stack.top, 0.4)

    # vss from the tap up to the copy cap's plate and both dummy rings
    ground_x = pull_tap.center().x
    via_stack(drawing, db.DBox(ground_x - 0.5, pull_tap.top - 0.5, ground_x + 0.5, pull_tap.top), "met1", "met2")
    pin("vss", ground_x, pull_tap.top, 1.0)
    landing = db.DBox(ground_x - 0.5, array_bottom - 1.6, ground_x + 0.5, array_bottom - 0.6)
    metal2(ground_x, pull_tap.top - 0.01, landing.bottom + 0.01, 1.0)
    via_stack(drawing, landing, "met2", "met3")
    box(drawing, "met3", landing.left, landing.bottom - 0.2, copy["bottom"].right, array_bottom + 0.3)

    # bottom-plate pull-down on the substrate right of the deep n-well
    release_row = alternate("vss", "bot_dummy", fingers(RELEASE))
    release_left = deep.right + 0.4 + 1.2
    release_tap = tap(drawing, db.DBox(release_left, row_y, release_left + 0.6, row_y + FINGER + 0.4), "p")
    release = finger_row(drawing, release_tap.right + 0.7, row_y, "nfet_g5v0d10v5", FINGER, release_row)
    put(drawing, "hvi", bound([release["box"], grow(release_tap, 0.3)]))
    strap(release, "vss", release_tap)
    release_x = release_tap.center().x
    via_stack(drawing, db.DBox(release_x - 0.5, release_tap.top - 0.5, release_x + 0.5, release_tap.top),
              "met1", "met2")
    pin("vss", release_x, release_tap.top, 1.0)
    via1(release["gate"])
    pin("rel_dummy", release["gate"].center().x, release["gate"].top)
    bar = join_strips(drawing, release, "bot_dummy", "above")
    for met1 in strips(release, "bot_dummy"):
        landing = via1(db.DBox(met1.left, bar.bottom - 0.03, met1.right, bar.top + 0.03))
        rise("bot_dummy", met1.center().x, landing.bottom)

    # PMOS on the boosted top plate, one n-well on top
    precharge_row = alternate("top", "vdd", fingers(PRECHARGE))
    drive_row = alternate("top", "g_dummy", fingers(DRIVE))
    precharge_left = max(deep.right + 4.5 + 1.44, release["box"].right + 1.5 + 1.44)
    precharge = hv_pmos_well(drawing, precharge_left, row_y, FINGER, precharge_row)
    drive = finger_row(drawing, precharge["diff"].right + 1.3, row_y, "pfet_g5v0d10v5", FINGER, drive_row)
    top_well = put(drawing, "nwell", db.DBox(precharge["tap"].left - 0.4, row_y - 0.4,
                                             drive["diff"].right + 0.4, row_y + FINGER + 0.4))
    put(drawing, "hvi", bound([precharge["box"], drive["box"], top_well]))
    top_tap = precharge["tap"]
    strap(precharge, "top", top_tap)
    strap(drive, "top", top_tap)
    vdd_strips = strips(precharge, "vdd")
    if len(vdd_strips) > 1:
        join_strips(drawing, precharge, "vdd", "above")
    via1(vdd_strips[0])
    pin("vdd", vdd_strips[0].center().x, vdd_strips[0].center().y, 1.0)
    rise("g_dummy", precharge["gate"].center().x, via1(precharge["gate"]).bottom)
    for met1 in strips(drive, "g_dummy"):
        via1(met1)
        rise("g_dummy", met1.center().x, met1.center().y)
    rise("gp", drive["gate"].center().x, via1(drive["gate"]).bottom)

    # top: met4 from the boost cap's exit down onto the n-tap
    via_stack(drawing, top_tap, "met1", "met4")
    box(drawing, "met4", top_tap.left, top_tap.bottom, top_tap.right, array_bottom - 1.5)
    box(drawing, "met4", top_tap.left, array_bottom - 2.0, boost["top"].right, array_bottom - 1.0)

    # gp pull-up, n-well on vdd
    control_row = alternate("vdd", "gp", fingers(CONTROL_UP))
    control_left = drive["diff"].right + 0.52 + 2.4 + 1.34
    control = hv_pmos_well(drawing, control_left, row_y, FINGER, control_row)
    control_tap = control["tap"]
    strap(control, "vdd", control_tap)
    via_stack(drawing, db.DBox(control_tap.left, control_tap.bottom, control_tap.right, control_tap.bottom + 0.4),
              "met1", "met2")
    pin("vdd", control_tap.center().x, control_tap.bottom + 0.4, 1.0)
    for met1 in strips(control, "gp"):
        via1(met1)
        rise("gp", met1.center().x, met1.center().y)
    rise("hld", control["gate"].center().x, via1(control["gate"]).bottom)
    hld_x = control["gate"].right + 0.8
    pin("hld", hld_x, bus_y["hld"] + 0.5)
    rise("hld", hld_x, bus_y["hld"])

    # bot_dummy comes down from the boost cap's exit to its bus
    bottom_exit = boost["bottom"]
    box(drawing, "met3", bottom_exit.left, bus_y["bot_dummy"], bottom_exit.right, bottom_exit.bottom + 0.01)

    # buses, met3 above the wells, with met2 risers
    for net, level in bus_y.items():
        spots = [centre for centre, _ in risers[net]]
        right = max(spots) + 0.2
        if net == "bot_dummy":
            right = max(right, bottom_exit.right)
        box(drawing, "met3", min(spots) - 0.2, level, right, level + 0.5)
        for centre, bottom in risers[net]:
            metal2(centre, bottom, level + 0.5)
            via_stack(drawing, db.DBox(centre - 0.2, level, centre + 0.2, level + 0.5), "met2", "met3")

    pieces = [piece for boxes in pins.values() for piece in boxes]
    extent = bound([copy["box"], boost["box"], grow(deep, 0.4)] + pieces)
    return {"box": extent, "pins": pins}


# the core

PORTS = ["vin", "vout", "trk", "trk_b", "smp", "smp_b", "hld", "hld_b", "rel_main", "rel_dummy",
         "pw_main", "pw_dummy", "pw_copy", "bot_main", "bot_dummy", "vdd", "vss"]


def core():
    drawing = Drawing("core")
    blocks = []
    x = 0.0
    for draw in (draw_main_generator, draw_switches, draw_dummy_generator):
        block = draw(drawing, x, 0.0)
        blocks.append(block)
        x = block["box"].right + BLOCK_GAP

    # g_copy joins the copy switch to its limiter, and the limiter reaches the main pair's gate
    # pin, on met3 along the blocks' floor rather than on channel tracks. Every fF on them is
    # charged from C_B1 and lowers beta1.
    limiter_main = blocks[2]["pins"].pop("g_main_link")
    links = [([pin for block in blocks for pin in block["pins"].pop("g_copy", [])], 0.3),
             (limiter_main + [max(blocks[1]["pins"]["g_main"], key=lambda pin: pin.left)], 1.2)]
    for joined, bottom in links:
        link = box(drawing, "met3", min(pin.left for pin in joined), bottom,
                   max(pin.right for pin in joined), bottom + 0.5)
        for pin in joined:
            via_stack(drawing, db.DBox(pin.left, link.bottom, pin.right, link.top), "met2", "met3")

    channel(drawing, blocks, 0.0, PORTS)
    return drawing


DRAWERS = {"core": core}


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "core"
    if name not in DRAWERS or len(sys.argv) > 3:
        sys.exit(f"usage: layout/core.py [{'|'.join(DRAWERS)}] [OUT.gds]")
    path = sys.argv[2] if len(sys.argv) > 2 else f"build/gds/{name}.gds"
    DRAWERS[name]().write(path)
