# ==========================================================================
# draw.py  drawing helpers shared by the block scripts in layout/
# ==========================================================================
# A block is drawn about a horizontal channel of Metal4 tracks, one a net, along y = 0 .. H.
# Row T lies above it and row B below; every device terminal reaches its net's track by a
# vertical stub (Metal3 from row T, Metal5 from row B, TopMetal1 from a MIM plate). A script
# calls begin(), places kit PCells by coordinates with the functions below, and ends with
# finish(), which draws the stubs, the tracks, the substrate ring and the picture. There is
# no router: every place is written in the block's script.
import os
import sys

import klayout.db as db

# --- layers -----------------------------------------------------------------
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m4_text": (50, 25), "m4_pin": (50, 2),
}

HERE = os.path.dirname(os.path.abspath(__file__))
layout = top = index = None
SCRIPT = "draw.py"
SCHEMATIC = {}
stubs = []      # (net, layer, x, y_from, half width)
taps = []       # MIM plates: (net, x, y_from, allowed x range, bottom plate edge and side)
devices = []
TOP = BOTTOM = None


def begin(cell, sources, script):
    """A new layout holding one top cell; the sizes of the subckts in spice/SOURCE.sp are read."""
    global layout, top, index, SCRIPT
    SCRIPT = script
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell)
    index = {name: layout.layer(*pair) for name, pair in L.items()}
    for source in sources:
        block = None
        for raw in open(os.path.join(HERE, "..", "spice", source + ".sp")):
            words = raw.split(";")[0].split()
            if words and words[0].lower() == ".subckt":
                block = SCHEMATIC.setdefault(words[1].lower(), {})
            elif words and block is not None and words[0][0] in "Xx":
                block[words[0].lower()] = dict(word.lower().split("=", 1) for word in words if "=" in word)


def channel(top_edge, bottom_edge):
    """Row T's lowest edge and row B's highest: no device may reach between them."""
    global TOP, BOTTOM
    TOP, BOTTOM = top_edge, bottom_edge


def fail(message):
    sys.stderr.write("%s: %s\n" % (SCRIPT, message))
    sys.exit(1)


def dbu(value):
    """Database units on the kit's 5 nm grid."""
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(index[layer]).insert(db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def square(layer, x, y, half):
    """Centred on the grid, so that a via keeps its exact size."""
    x, y = round(x * 200) / 200, round(y * 200) / 200
    rect(layer, x - half, y - half, x + half, y + half)


# --- via stacks ---------------------------------------------------------------
# Pads are 0.4 um squares on every metal (via 0.19 um, enclosure 0.105 um).
PAD = 0.2


def stack(x, y, low, high, drop=0.0):
    """Vias from metal `low` up to metal `high` (1..5) at one point. With `drop`, the pads
    above the first via sit that much lower, and the first metal gets no pad of its own."""
    for level in range(low, high + 1):
        if not (drop and level == low):
            square("m%d" % level, x, y - (drop if level > low else 0.0), PAD)
        if level < high:
            square("v%d" % level, x, y - (drop if level > low else 0.0), 0.095)


def poly_contact(x, y):
    square("poly", x, y, 0.18)
    square("cont", x, y, 0.08)



# --- sizes from the schematic ---------------------------------------------------
# Resistor lengths, capacitor sides and counts are read from spice/, so the drawing follows a
# changed value; placements stay as written in the block's script.
def size(subckt, device, key):
    """A device's value in um (w, l) or as a count (m, nx); a missing one stops the script."""
    text = SCHEMATIC.get(subckt, {}).get(device, {}).get(key)
    if text is None:
        fail("no %s for %s in subckt %s" % (key, device, subckt))
    return float(text[:-1]) if text.endswith("u") else float(text)


def copies(subckt, device):
    """A device's copy count m, 1 where the schematic gives none."""
    return int(float(SCHEMATIC.get(subckt, {}).get(device, {}).get("m", "1")))


def wl(subckt, device):
    """A MOS's total width (m copies side by side) and its length."""
    return size(subckt, device, "w") * copies(subckt, device), size(subckt, device, "l")


# --- PCells -----------------------------------------------------------------
variants = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            fail("the kit's PCell %s is not found (KLAYOUT_PATH, technology sg13g2)" % kind)
        variants[key] = cell
    return variants[key]


def boxes(cell, layer, trans):
    found = []
    shapes = cell.begin_shapes_rec(layout.layer(*layer))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            box = shape.bbox().transformed(shapes.trans()).transformed(trans)
            found.append(tuple(v / 1000 for v in (box.left, box.bottom, box.right, box.top)))
        shapes.next()
    return found


# --- devices ----------------------------------------------------------------
# Each device is placed by its origin; every terminal is taken to the channel by a
# vertical stub ending on its net's track: Metal3 from row T, Metal5 from row B and
# TopMetal1 from a MIM plate.
stubs = []      # (net, layer, x, y_from, half width)
taps = []       # MIM plates: (net, x, y_from, allowed x range, bottom plate edge and side)
devices = []


def terminal(net, x, y, level, drop=0.0):
    """Row T terminals rise to Metal3, row B ones to Metal5, so their stubs never meet."""
    high = 3 if y > 0 else 5
    stack(x, y, level, high, drop)
    stubs.append((net, "m%d" % high, x, y - drop, 0.15))


def npn(name, nx, x, y, c, b, e, at=(0.0, 0.5, 0.0), lift=0.0):
    """npn13G2; `at` shifts the collector, base and emitter stubs along their bars, and `lift`
    raises the collector's pads above its first via, away from the emitter's Metal2."""
    cell = pcell("npn13G2", {"Nx": nx})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    pins = sorted(boxes(cell, (8, 2), trans), key=lambda b: b[1])
    emitter = boxes(cell, (10, 2), trans)[0]
    span = pins[1][2] - pins[1][0]
    # The base bar lies 0.24 um from the emitter's Metal1 and Metal2: its via sits on the
    # bar alone and the pads above it drop 0.1 um away from the emitter.
    for net, bar, shift, level, drop in ((c, pins[1], at[0], 1, -lift), (b, pins[0], at[1], 1, 0.1), (e, emitter, at[2], 2, 0.0)):
        cx = (bar[0] + bar[2]) / 2 + shift * span / 2
        terminal(net, cx, (bar[1] + bar[3]) / 2, level, drop)
    devices.append(name)


def schottky(name, nx, x, y, anode, cathode, at):
    """schottky_nbl1 units; `at` gives the anode and cathode stubs' x, along their bars."""
    cell = pcell("schottky", {"Nx": nx})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    plus = boxes(cell, (10, 2), trans)[0]
    minus = [b for b in boxes(cell, (8, 2), trans) if b[2] - b[0] > b[3] - b[1]][0]
    ties = sorted((b for b in boxes(cell, (8, 2), trans) if b[2] - b[0] < b[3] - b[1]), key=lambda b: b[0])
    if not (plus[0] + 0.4 <= at[0] <= plus[2] - 0.4 and minus[0] + 0.4 <= at[1] <= minus[2] - 0.4):
        fail("%s: stubs off the anode or cathode bar" % name)
    terminal(anode, at[0], (plus[1] + plus[3]) / 2, 2)
    terminal(cathode, at[1], (minus[1] + minus[3]) / 2, 1)
    # The PCell contacts its tap ring on the two sides only; at Nx 4 and 8 the top and
    # bottom bars reach past 6 um from a contact (LU.d1), so they get contacts too. The
    # ring reaches gnd through the substrate, like every npn13G2's, so it has no stub.
    left, right = ties[0][0], ties[1][2]
    for bar in (b for b in boxes(cell, L["activ"], trans) if b[3] - b[1] < 0.4 and b[2] - b[0] > 4.0):
        cy = (bar[1] + bar[3]) / 2
        rect("m1", left, cy - 0.16, right, cy + 0.16)
        for n in range(int((right - left - 1.0) / 0.36)):
            square("cont", left + 0.6 + n * 0.36, cy, 0.08)
    devices.append(name)


def resistor(name, kind, w, l, x, y, a, b):
    """rsil or rppd turned on its side: terminal a on the left, b on the right."""
    cell = pcell(kind, {"w": "%gu" % w, "l": "%gu" % l})
    trans = db.Trans(db.Trans.R90, db.Point(dbu(x), dbu(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    pads = sorted(boxes(cell, (8, 2), trans), key=lambda b: b[0])
    for net, pad in ((a, pads[0]), (b, pads[1])):
        terminal(net, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, 1)
    devices.append(name)


def gate_bar(g, strips, gates, y, finger, side):
    """A MOS's gate bar on the channel side, contacted past its last strip; returns the contact's x."""
    bar = (y - 0.50, y - 0.16) if side < 0 else (y + finger + 0.16, y + finger + 0.50)
    right = strips[-1][2] + 0.65
    rect("poly", gates[0][0], bar[0], right + 0.18, bar[1])
    gy = (bar[0] + bar[1]) / 2
    poly_contact(right, gy)
    terminal(g, right, gy, 1)
    return right


def mos(name, kind, w, l, ng, x, y, d, g, s, body, side):
    """sg13_hv MOS; even strips are the source. `side` is where the channel lies (-1 below, +1 above)."""
    cell = pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    finger = w / ng
    if (side > 0 and y + finger + 0.5 > BOTTOM + 1e-6) or (side < 0 and y - 0.5 < TOP - 1e-6):
        fail("%s reaches into the channel (finger %.2f um)" % (name, finger))
    strips = sorted((b for b in boxes(cell, L["m1"], trans) if abs((b[3] - b[1]) - finger) < 1e-3), key=lambda b: b[0])
    gates = sorted((b for b in boxes(cell, L["poly"], trans)), key=lambda b: b[0])
    end = y + (0.25 if side < 0 else finger - 0.25)
    if ng == 1 or finger < 1.5:
        for n, strip in enumerate(strips):
            cx = (strip[0] + strip[2]) / 2
            rect("m1", cx - 0.15, end - 0.25, cx + 0.15, end + 0.25)
            terminal(s if n % 2 == 0 else d, cx, end, 1)
    else:
        # Sources and drains each join on a Metal2 strap across the fingers, and leave by
        # a stub at every fourth finger: a stub per finger would run source and drain
        # side by side down to the channel (18 fF across an open range switch).
        inner = end - 0.7 * side
        for net_name, parity, level in ((s, 0, end), (d, 1, inner)):
            xs = [(strip[0] + strip[2]) / 2 for n, strip in enumerate(strips) if n % 2 == parity]
            for cx in xs:
                rect("m1", cx - 0.15, level - 0.25, cx + 0.15, level + 0.25)
                square("v1", cx, level, 0.095)
            rect("m2", xs[0] - 0.2, level - 0.2, xs[-1] + 0.2, level + 0.2)
            for cx in xs[::4]:
                terminal(net_name, cx, level, 2)
    right = gate_bar(g, strips, gates, y, finger, side)
    # own body tap on the left; a pmos well is widened over it
    tap_cell = pcell("ntap1" if kind == "pmosHV" else "ptap1", {"w": "1u", "l": "1u"})
    tx, ty = x - 2.2, (y if side > 0 else y + finger - 1.0)
    if finger > 12:
        ty = y + finger / 2 - 0.5
    top.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(db.Point(dbu(tx), dbu(ty)))))
    if kind == "pmosHV":
        well = boxes(cell, L["nwell"], trans)[0]
        rect("nwell", min(well[0], tx - 0.5), min(well[1], ty - 0.5), well[2], max(well[3], ty + 1.5))
    terminal(body, tx + 0.5, ty + 0.5, 1)
    if strips[-1][2] - x > 15 and kind == "pmosHV":
        # a wide well needs a second tie within 20 um of every source (LU.a)
        rx = right + 1.2
        top.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(db.Point(dbu(rx), dbu(ty)))))
        rect("nwell", well[2] - 0.1, min(well[1], ty - 0.5), rx + 1.5, max(well[3], ty + 1.5))
        terminal(body, rx + 0.5, ty + 0.5, 1)
    elif strips[-1][2] - x > 15:
        # a long nmos gets a row of substrate ties along its far side, 1.5 um off the fingers
        # and joined to the tap on Metal1, so that every part of its N+Activ lies within
        # 20 um of a tie (LU.b)
        row_y = y - 2.5 if side > 0 else y + finger + 1.5
        row = pcell("ptap1", {"w": "%gu" % (strips[-1][2] - tx), "l": "1u"})
        top.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Point(dbu(tx), dbu(row_y)))))
        rect("m1", tx + 0.2, min(ty, row_y) + 0.5, tx + 0.8, max(ty, row_y) + 0.5)
    devices.append(name)


def fingers(name, x, y, width, height, a, b):
    """Metal finger capacitor on Metal1 to Metal3: horizontal fingers between a left bus (net a)
    and a right bus (net b), each layer's fingers alternating and opposite to the layer below.
    Both stubs leave from the buses' lower ends."""
    pitch, finger, gap, bus = 0.42, 0.2, 0.25, 0.4
    count = int((height - 0.6) / pitch)
    for level in (1, 2, 3):
        layer = "m%d" % level
        rect(layer, x, y, x + bus, y + height)
        rect(layer, x + width - bus, y, x + width, y + height)
        for k in range(count):
            fy = y + 0.6 + k * pitch
            if (k + level) % 2:
                rect(layer, x + bus, fy, x + width - bus - gap, fy + finger)
            else:
                rect(layer, x + bus + gap, fy, x + width - bus, fy + finger)
        if level < 3:
            for edge in (x + bus / 2, x + width - bus / 2):
                for n in range(int((height - 0.4) / 1.0) + 1):
                    square("v%d" % level, edge, y + 0.2 + n * 1.0, 0.095)
    terminal(a, x + bus / 2, y + 0.2, 1)
    terminal(b, x + width - bus / 2, y + 0.2, 1)
    devices.append(name)


def cmim(name, side_um, x, y, top_net, bottom_net, side, at=(0.25, 0.75)):
    """cap_cmim; both plates reach the channel on TopMetal1. The bottom plate (Metal5)
    rises to it through a TopVia1 on a tab beyond the MIM, so TopMetal1 meets no MIM."""
    cell = pcell("cmim", {"w": "%gu" % side_um, "l": "%gu" % side_um})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    plate = boxes(cell, L["m5"], trans)[0]
    edge = plate[1] if side < 0 else plate[3]
    middle = (plate[0] + plate[2]) / 2
    taps.append((top_net, middle, (plate[1] + plate[3]) / 2, (plate[0] + 2.0, middle - 2.0), None))
    taps.append((bottom_net, middle, edge + side * 2.6, (middle + 2.0, plate[2] - 2.0), (edge, side)))
    devices.append(name)




def chain(kind, w, l, parts, ends, x, y, rows, stagger, tag, pitch=1.6, side=1):
    """A resistor cut into equal series bars, bar n on row rows[n], folded so that each joint
    lies at one end of the block. The chain starts on the right end (side 1) or the left (-1)."""
    nodes = [ends[0]] + ["%s_%d" % (tag, n + 1) for n in range(parts - 1)] + [ends[1]]
    bar = round(l / parts * 200) / 200
    for n in range(parts):
        first, second = nodes[n], nodes[n + 1]
        left, right = (second, first) if (n % 2 == 0) == (side > 0) else (first, second)
        resistor("%s.%d" % (tag, n), kind, w, bar, x + rows[n] * stagger, y + rows[n] * pitch, left, right)


# --- channel ------------------------------------------------------------------
# One horizontal Metal4 track a net, bottom to top; a net in `wide` gets its own width.
PITCH = 0.8


def layout_tracks(names, wide):
    """Track centres, bottom up, and the channel's height; an empty name leaves one pitch free."""
    ys, y = {}, 0.0
    for name in names:
        if not name:
            y += PITCH
            continue
        width = wide.get(name, 0.4)
        y += width / 2
        ys[name] = y
        y += width / 2 + PITCH - 0.4
    return ys, y


# --- wiring, ring, tracks and picture ----------------------------------------------
def finish(tracks, track_y, wide, ports, out, png="", same_span=()):
    """Stubs down to their tracks (a plate's TopMetal1 stub where it keeps clear), the clash
    check, the substrate ring, the tracks labelled at their left ends (ports also as pins),
    the GDS and its picture. Each pair in `same_span` gets one span for both tracks.
    Returns the tracks' spans and the ring's width and height."""
    missing = sorted({stub[0] for stub in stubs + taps} - set(track_y))
    if missing:
        fail("nets with no track: " + " ".join(missing))
    unused = [name for name in tracks if name and name not in {stub[0] for stub in stubs + taps}]
    if unused:
        fail("tracks with no stub: " + " ".join(unused))

    segments = [(layer, name, x - half, min(y, track_y[name]) - 0.2, x + half, max(y, track_y[name]) + 0.2)
                for name, layer, x, y, half in stubs]

    def free(layer, box, space):
        return not any(s[0] == layer and max(s[2] - box[2], box[0] - s[4], s[3] - box[3], box[1] - s[5]) < space
                       for s in segments)


    # A plate's TopMetal1 stub lands on its track through Metal5. It takes the place of a
    # row B stub of its own net where one passes within its range, or else the first place
    # from the plate's middle that keeps clear of every other stub.
    for name, middle, y, (low, high), bottom in taps:
        ty = track_y[name]
        own = [(s[2] + s[4]) / 2 for s in segments if s[0] == "m5" and s[1] == name and s[3] <= ty <= s[5]]

        def fits(x):
            """TopMetal1 clear; the 0.62 um Metal5 landing clear but for a stub of its own net under it."""
            landing = (x - 0.31, ty - 0.31, x + 0.31, ty + 0.31)
            return free("tm1", (x - 1.0, min(y, ty) - 0.8, x + 1.0, max(y, ty) + 0.8), 1.7) and not any(
                s[0] == "m5" and max(s[2] - landing[2], landing[0] - s[4], s[3] - landing[3], landing[1] - s[5]) < 0.3
                and not (s[1] == name and abs((s[2] + s[4]) / 2 - x) < 1e-6) for s in segments)

        places = [x for x in own if low <= x <= high and fits(x)]
        if not places:
            start = min(max(middle, low), high)
            for step in range(2 * int((high - low) / 0.1) + 2):
                x = round((start + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)) * 200) / 200
                if low <= x <= high and fits(x):
                    places = [x]
                    break
        if not places:
            fail("no free place for the stub of a %s plate" % name)
        x = min(places, key=lambda place: abs(place - middle))
        if bottom:
            edge, side = bottom
            rect("m5", x - 0.6, edge - side * 0.2, x + 0.6, y + side * 0.6)
            square("tv1", x, y, 0.21)
        stubs.append((name, "tm1", x, y, 1.0))
        segments.append(("tm1", name, x - 1.0, min(y, ty) - 0.8, x + 1.0, max(y, ty) + 0.8))
        segments.append(("m5", name, x - 0.31, ty - 0.31, x + 0.31, ty + 0.31))

    spans = {}
    for name, layer, x, y, half in stubs:
        ty = track_y[name]
        end = 0.2 if layer != "tm1" else 0.8
        rect(layer, x - half, min(y, ty) - end, x + half, max(y, ty) + end)
        if layer == "m3":
            square("v3", x, ty, 0.095)
        elif layer == "m5":
            square("v4", x, ty, 0.095)
        else:
            square("tv1", x, ty, 0.21)
            square("m5", x, ty, 0.31)
            if not any(other[0] == name and other[1] == "m5" and abs(other[2] - x) < 1e-6 for other in stubs):
                square("v4", x, ty, 0.095)
        square("m4", x, ty, PAD)
        low, high = spans.get(name, (x, x))
        spans[name] = (min(low, x), max(high, x))

    # clash check: stubs of two nets on one layer keep their spacing
    clashes = []
    for layer, space in (("m3", 0.3), ("m5", 0.3), ("tm1", 1.7)):
        mine = sorted((s for s in segments if s[0] == layer), key=lambda s: s[2])
        for i, a in enumerate(mine):
            for b in mine[i + 1:]:
                if b[2] > a[4] + 3.0:
                    break
                if a[1] != b[1] and b[2] < a[4] + space and b[3] < a[5] + space and a[3] < b[5] + space:
                    clashes.append("%s %s x %.2f / %s x %.2f" % (layer, a[1], a[2], b[1], b[2]))
    if clashes:
        fail("%d stub clashes: %s" % (len(clashes), "; ".join(clashes)))

    # --- substrate ring ---------------------------------------------------------------
    frame = top.bbox()
    ring_x = (frame.left / 1000 - 4.0, frame.right / 1000 + 4.0)
    ring_y = (frame.bottom / 1000 - 4.0, frame.top / 1000 + 4.0)

    def ring_side(x1, y1, x2, y2):
        rect("activ", x1, y1, x2, y2)
        rect("psd", x1 - 0.15, y1 - 0.15, x2 + 0.15, y2 + 0.15)
        along = x2 - x1 > y2 - y1
        length = (x2 - x1) if along else (y2 - y1)
        for n in range(int((length - 0.6) / 0.36)):
            cx = x1 + 0.38 + n * 0.36 if along else (x1 + x2) / 2
            cy = (y1 + y2) / 2 if along else y1 + 0.38 + n * 0.36
            square("cont", cx, cy, 0.08)

    # The four sides' diffusions stay apart at the corners: the kit's LVS deck takes the
    # Schottky's substrate terminal from the extent of the tap around it, and a closed
    # ring around the whole core would join every contact under it into one net.
    (x1, x2), (y1, y2) = ring_x, ring_y
    ring_side(x1 + 1.6, y1, x2 - 1.6, y1 + 1.0)
    ring_side(x1 + 1.6, y2 - 1.0, x2 - 1.6, y2)
    ring_side(x1, y1 + 1.6, x1 + 1.0, y2 - 1.6)
    ring_side(x2 - 1.0, y1 + 1.6, x2, y2 - 1.6)
    for a, b, c, d in ((x1, y1, x2, y1 + 1.0), (x1, y2 - 1.0, x2, y2), (x1, y1, x1 + 1.0, y2), (x2 - 1.0, y1, x2, y2)):
        rect("m1", a + 0.1, b + 0.1, c - 0.1, d - 0.1)
    stack(x1 + 0.5, track_y["gnd"], 1, 4)

    for pair in same_span:
        both = (min(spans[pair[0]][0], spans[pair[1]][0]), max(spans[pair[0]][1], spans[pair[1]][1]))
        spans[pair[0]] = spans[pair[1]] = both

    # tracks, each labelled at its left end
    for name, (low, high) in spans.items():
        half = wide.get(name, 0.4) / 2
        ty = track_y[name]
        if name == "gnd":
            low = min(low, ring_x[0])
        rect("m4", low - 0.3, ty - half, high + 0.3, ty + half)
        text = db.Text(name, db.Trans(db.Point(dbu(low), dbu(ty))))
        top.shapes(index["m4_text"]).insert(text)
        if name in ports:
            rect("m4_pin", low - 0.3, ty - half, high + 0.3, ty + half)

    layout.write(out)

    # --- picture --------------------------------------------------------------------
    if png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(out)
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
        view.set_config("text-visible", "false")
        view.set_config("background-color", "#ffffff")
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 900, 600)
    return spans, (x2 - x1, y2 - y1)


# --- wide paths for supply currents ------------------------------------------------
# The kit's technology LEF gives 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a
# via cut; its DRC deck checks no current. A path that carries milliamperes is drawn with
# via arrays and wide stubs so that it stays within half those figures.
def via_array(layer, x1, y1, x2, y2, pitch=0.5):
    """0.19 um cuts at `pitch`, 0.1 um inside the box; odd counts, so that one cut lies on the
    box's middle, where finish() puts a stub's own via."""
    columns = max(1, int((x2 - x1 - 0.39) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 0.39) / pitch) + 1)
    columns, rows = columns - 1 + columns % 2, rows - 1 + rows % 2
    left = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    bottom = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            square(layer, left + i * pitch, bottom + j * pitch, 0.095)
    return columns * rows


def wide_stub(net, box, low, width, track_y, track_width):
    """A stub `width` wide from a box on metal `low` to its net's track, with via arrays at
    both ends (Metal3 from row T, Metal5 from row B, as terminal() does)."""
    x1, y1, x2, y2 = box
    high = 3 if y1 > 0 else 5
    for level in range(low, high):
        via_array("v%d" % level, x1, y1, x2, y2)
        rect("m%d" % (level + 1), x1, y1, x2, y2)
    x = (x1 + x2) / 2
    stubs.append((net, "m%d" % high, x, (y1 + y2) / 2, width / 2))
    for layer in ("m%d" % high, "m4"):
        rect(layer, x - width / 2, track_y - track_width / 2, x + width / 2, track_y + track_width / 2)
    return via_array("v3" if high == 3 else "v4", x - width / 2, track_y - track_width / 2 + 0.1, x + width / 2, track_y + track_width / 2 - 0.1)


def power_mos(name, kind, w, l, ng, x, y, d, g, s, tracks, track_width, count=8, width=1.4):
    """A wide multi-finger MOS in row T carrying milliamperes: each source and drain strip doubled
    on Metal1 and Metal2 along its whole length, the drains joined on a Metal2 strap below the
    fingers and the sources on one above them, `count` wide stubs from each strap, and a row of
    well ties above the source strap, tied to it (the body is the source)."""
    finger = w / ng
    if y - 3.2 < TOP - 1e-6:
        fail("%s reaches into the channel" % name)
    cell = pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    strips = sorted((b for b in boxes(cell, L["m1"], trans) if abs((b[3] - b[1]) - finger) < 1e-3), key=lambda b: b[0])
    gates = sorted((b for b in boxes(cell, L["poly"], trans)), key=lambda b: b[0])
    low, high = (y - 3.0, y - 1.0), (y + finger + 1.0, y + finger + 3.0)
    for n, strip in enumerate(strips):
        cx = (strip[0] + strip[2]) / 2
        rect("m1", cx - 0.15, y, cx + 0.15, y + finger)
        for k in range(int((finger - 0.6) / 0.5) + 1):
            square("v1", cx, y + 0.3 + 0.095 + k * 0.5, 0.095)
        if n % 2:
            rect("m2", cx - 0.15, low[0], cx + 0.15, y + finger)
        else:
            rect("m2", cx - 0.15, y, cx + 0.15, high[1])
    left, right = strips[0][0] - 0.2, strips[-1][2] + 0.2
    rect("m2", left, low[0], right, low[1])
    rect("m2", left, high[0], right, high[1])

    # well ties along the top, under the source strap
    tap = pcell("ntap1" if kind == "pmosHV" else "ptap1", {"w": "%gu" % (right - left - 1.0), "l": "1u"})
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(db.Point(dbu(left + 0.5), dbu(high[0] + 0.5)))))
    via_array("v1", left + 0.7, high[0] + 0.6, right - 0.7, high[0] + 1.4)
    if kind == "pmosHV":
        well = boxes(cell, L["nwell"], trans)[0]
        rect("nwell", well[0], well[1], well[2], high[1] + 0.5)

    # gate bar below the fingers, contacted past the last strip
    bar = (y - 0.50, y - 0.16)
    gx = strips[-1][2] + 0.65
    rect("poly", gates[0][0], bar[0], gx + 0.18, bar[1])
    poly_contact(gx, (bar[0] + bar[1]) / 2)
    terminal(g, gx, (bar[0] + bar[1]) / 2, 1)

    # wide stubs, drains and sources alternating
    span = right - left
    vias = 0
    for k in range(count):
        for net, edge, offset in ((d, low, 0.5), (s, high, 1.5)):
            cx = left + span * (2 * k + offset) / (2 * count)
            vias += wide_stub(net, (cx - width / 2, edge[0], cx + width / 2, edge[1]), 2, width, tracks[net], track_width)
    devices.append(name)
    return vias


def cmim_array(name, side_um, columns, rows, x, y, top_net, bottom_net, side, gap=2.0):
    """One capacitor as a grid of equal cap_cmim units (the kit allows 5625 um2 a MIM): the top
    plates joined on TopMetal1 and the bottom plates on Metal5 over the whole grid, which then
    reaches the channel as cmim() does. Row 0 lies nearest the channel."""
    cell = pcell("cmim", {"w": "%gu" % side_um, "l": "%gu" % side_um})
    pitch = side_um + 1.2 + gap
    for i in range(columns):
        for j in range(rows):
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(dbu(x + i * pitch), dbu(y - side * j * pitch)))))
    far = (x + (columns - 1) * pitch + side_um, y - side * (rows - 1) * pitch)
    low, high = min(y, far[1]), max(y, far[1]) + side_um
    rect("tm1", x - 0.04, low - 0.04, far[0] + 0.04, high + 0.04)
    plate = (x - 0.6, low - 0.6, far[0] + 0.6, high + 0.6)
    rect("m5", *plate)
    edge = plate[1] if side < 0 else plate[3]
    middle = (plate[0] + plate[2]) / 2
    taps.append((top_net, middle, (plate[1] + plate[3]) / 2, (plate[0] + 2.0, middle - 2.0), None))
    taps.append((bottom_net, middle, edge + side * 2.6, (middle + 2.0, plate[2] - 2.0), (edge, side)))

# --- heavy terminals ------------------------------------------------------------
# A via carries about 0.4 mA and a Metal2 to Metal5 stub 2 mA/um (the kit's tech LEF, average
# current), so terminals that carry milliamperes leave by many stubs.
def npn_fanned(name, nx, x, y, c, b, e, c_at, b_at, e_at, lift=0.0):
    """npn() with a stub at each offset (um from the bar's middle) of c_at, b_at and e_at."""
    cell = pcell("npn13G2", {"Nx": nx})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    pins = sorted(boxes(cell, (8, 2), trans), key=lambda b: b[1])
    emitter = boxes(cell, (10, 2), trans)[0]
    half = (pins[1][2] - pins[1][0]) / 2
    npn(name, nx, x, y, c, b, e, at=(c_at[0] / half, b_at[0] / half, e_at[0] / half), lift=lift)
    for net, bar, offsets, level, drop in ((c, pins[1], c_at, 1, -lift), (b, pins[0], b_at, 1, 0.1), (e, emitter, e_at, 2, 0.0)):
        for offset in offsets[1:]:
            terminal(net, (bar[0] + bar[2]) / 2 + offset, (bar[1] + bar[3]) / 2, level, drop)


def mos_every_strip(name, kind, w, l, ng, x, y, d, g, s, body, side):
    """mos() with a stub on every source and drain strip in place of every fourth."""
    mos(name, kind, w, l, ng, x, y, d, g, s, body, side)
    finger = w / ng
    if ng == 1 or finger < 1.5:
        return
    cell = pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    strips = sorted((b for b in boxes(cell, L["m1"], trans) if abs((b[3] - b[1]) - finger) < 1e-3), key=lambda b: b[0])
    end = y + (0.25 if side < 0 else finger - 0.25)
    for net_name, parity, level in ((s, 0, end), (d, 1, end - 0.7 * side)):
        xs = [(strip[0] + strip[2]) / 2 for n, strip in enumerate(strips) if n % 2 == parity]
        for n, cx in enumerate(xs):
            if n % 4:
                terminal(net_name, cx, level, 2)


def resistor_flat(name, kind, w, l, x, y, near, far, pitch=1.3):
    """rsil or rppd upright, its bars across: `near` on the end next to the channel, `far` on
    the other, each with a stub every `pitch` um, the far end's stubs between the near end's."""
    cell = pcell(kind, {"w": "%gu" % w, "l": "%gu" % l})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    pads = sorted(boxes(cell, (8, 2), trans), key=lambda b: b[1])
    if y < 0:
        pads.reverse()
    for net, pad, start in ((near, pads[0], 0.4), (far, pads[1], 0.4 + pitch / 2)):
        cx = pad[0] + start
        while cx <= pad[2] - 0.4 + 1e-6:
            terminal(net, cx, (pad[1] + pad[3]) / 2, 1)
            cx += pitch

def mos_tied(name, kind, w, l, x, y, d, g, body, side):
    """One-finger MOS whose source is its body: the source strip joins the tap on Metal1 and
    has no stub, so a short channel's drain stub keeps its spacing from the source side."""
    cell = pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"})
    trans = db.Trans(db.Point(dbu(x), dbu(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    if (side > 0 and y + w + 0.5 > BOTTOM + 1e-6) or (side < 0 and y - 0.5 < TOP - 1e-6):
        fail("%s reaches into the channel (finger %.2f um)" % (name, w))
    strips = sorted((b for b in boxes(cell, L["m1"], trans) if abs((b[3] - b[1]) - w) < 1e-3), key=lambda b: b[0])
    gates = sorted((b for b in boxes(cell, L["poly"], trans)), key=lambda b: b[0])
    end = y + (0.25 if side < 0 else w - 0.25)
    cx = (strips[1][0] + strips[1][2]) / 2
    rect("m1", cx - 0.15, end - 0.25, cx + 0.15, end + 0.25)
    terminal(d, cx, end, 1)
    gate_bar(g, strips, gates, y, w, side)
    tap_cell = pcell("ntap1" if kind.startswith("pmos") else "ptap1", {"w": "1u", "l": "1u"})
    tx, ty = x - 2.2, (y if side > 0 else y + w - 1.0)
    top.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(db.Point(dbu(tx), dbu(ty)))))
    low, high = max(y, ty), min(y + w, ty + 1.0)
    half = min(0.15, (high - low) / 2)
    rect("m1", tx + 0.5, (low + high) / 2 - half, strips[0][2], (low + high) / 2 + half)
    terminal(body, tx + 0.5, ty + 0.5, 1)
    devices.append(name)
