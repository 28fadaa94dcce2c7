# ==========================================================================
# core.py  Itarix core drawn on the kit's PCells
# ==========================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
#        [-rd out=build/core.gds] [-rd png=doc/core_layout.png]
import os
import sys

import klayout.db as db

OUT = globals().get("out") or "build/core.gds"
PNG = globals().get("png") or ""

# --- layers -----------------------------------------------------------------
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m4_text": (50, 25), "m4_pin": (50, 2),
}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
index = {name: layout.layer(*pair) for name, pair in L.items()}


def fail(message):
    sys.stderr.write("core.py: %s\n" % message)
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
# Resistor lengths, capacitor sides and clamp counts are read from spice/, so the drawing
# follows a changed value; placements stay as written below.
SCHEMATIC = {}
for source in ("tia", "dummy", "sym"):
    block = None
    for raw in open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", source + ".sp")):
        words = raw.split(";")[0].split()
        if words and words[0].lower() == ".subckt":
            block = SCHEMATIC.setdefault(words[1].lower(), {})
        elif words and block is not None and words[0][0] in "Xx":
            block[words[0].lower()] = dict(word.lower().split("=", 1) for word in words if "=" in word)


def size(subckt, device, key):
    """A device's value in um (w, l) or as a count (m, nx); a missing one stops the script."""
    text = SCHEMATIC.get(subckt, {}).get(device, {}).get(key)
    if text is None:
        fail("no %s for %s in subckt %s" % (key, device, subckt))
    return float(text[:-1]) if text.endswith("u") else float(text)


def wl(subckt, device):
    """A MOS's total width (m copies side by side) and its length."""
    copies = float(SCHEMATIC.get(subckt, {}).get(device, {}).get("m", "1"))
    return size(subckt, device, "w") * copies, size(subckt, device, "l")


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
    # gate bar on the channel side, contacted past the last strip
    bar = (y - 0.50, y - 0.16) if side < 0 else (y + finger + 0.16, y + finger + 0.50)
    right = strips[-1][2] + 0.65
    rect("poly", gates[0][0], bar[0], right + 0.18, bar[1])
    gy = (bar[0] + bar[1]) / 2
    poly_contact(right, gy)
    terminal(g, right, gy, 1)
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
    if kind == "pmosHV" and strips[-1][2] - x > 15:
        # a wide well needs a second tie within 20 um of every source (LU.a)
        rx = right + 1.2
        top.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(db.Point(dbu(rx), dbu(ty)))))
        rect("nwell", well[2] - 0.1, min(well[1], ty - 0.5), rx + 1.5, max(well[3], ty + 1.5))
        terminal(body, rx + 0.5, ty + 0.5, 1)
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


# --- channel ------------------------------------------------------------------
# One horizontal Metal4 track a net, bottom to top. in and in_d lie side by side with
# like neighbours; the supplies are wide.
PITCH = 0.8
WIDE = {"gnd": 2.0, "vdd": 2.0, "vcc_ef": 1.2, "vs": 0.8, "xdum_od": 0.8, "xsym_t": 1.0, "xsym_m": 1.0}


def layout_tracks(names):
    """Track centres, bottom up; an empty name leaves one pitch free."""
    ys, y = {}, 0.0
    for name in names:
        if not name:
            y += PITCH
            continue
        width = WIDE.get(name, 0.4)
        y += width / 2
        ys[name] = y
        y += width / 2 + PITCH - 0.4
    return ys, y


# --- nets -------------------------------------------------------------------
# Inner nets carry the schematic's flattened names (x1/n is x1_n), so the extraction
# and the benches find them.
SIG = {"in": "in", "out": "vs", "ibn": "ibn_tia", "prefix": "xtia_"}
DUM = {"in": "in_d", "out": "xdum_od", "ibn": "ibn_dum", "prefix": "xdum_xt_"}


def net(stage, name):
    if name in stage:
        return stage[name]
    if name in ("vcas", "vcc_ef", "rate", "rate_b", "vdd", "gnd"):
        return name
    return stage["prefix"] + name


def chain(kind, w, l, parts, ends, x, y, rows, stagger, tag, pitch=1.6, side=1):
    """A resistor cut into equal series bars, bar n on row rows[n], folded so that each joint
    lies at one end of the block. The chain starts on the right end (side 1) or the left (-1)."""
    nodes = [ends[0]] + ["%s_%d" % (tag, n + 1) for n in range(parts - 1)] + [ends[1]]
    bar = round(l / parts * 200) / 200
    for n in range(parts):
        first, second = nodes[n], nodes[n + 1]
        left, right = (second, first) if (n % 2 == 0) == (side > 0) else (first, second)
        resistor("%s.%d" % (tag, n), kind, w, bar, x + rows[n] * stagger, y + rows[n] * pitch, left, right)


# --- floorplan ----------------------------------------------------------------
# The channel runs along y = 0 .. H. Row T lies above it (stubs run down), row B
# below (stubs run up); the MIM capacitors sit in a row beyond each. A net's track
# lies near the row that holds most of its pins. in and in_d, and the two X nodes,
# are kept apart by a quiet track.
TRACKS = [
    "xtia_x", "", "vcas", "", "xdum_xt_x", "", "vs", "", "rate", "", "xdum_od",
    "gnd",
    "xtia_rda_1", "xtia_rda_2", "xtia_rda_3", "xtia_rda_4", "xtia_rda_5", "xtia_rda_6",
    "xdum_xt_rda_1", "xdum_xt_rda_2", "xdum_xt_rda_3", "xdum_xt_rda_4", "xdum_xt_rda_5", "xdum_xt_rda_6",
    "xtia_rdb_1", "xtia_rdb_2", "xdum_xt_rdb_1", "xdum_xt_rdb_2", "xtia_rs_1", "xdum_xt_rs_1",
    "xtia_r2", "xdum_xt_r2", "xtia_g2", "xdum_xt_g2",
    "ibn_tia", "ibn_dum", "ibn_sym", "xtia_xs", "xdum_xt_xs", "xtia_pg", "xdum_xt_pg",
    "xtia_vb2", "xdum_xt_vb2", "xdum_xt_xa", "xtia_xa", "xdum_xt_xb", "xtia_xb",
    "vcc_ef", "xsym_t", "vd",
    "vdd",
    "xsym_pd", "xsym_ca", "xsym_cb", "xsym_cz", "xsym_cmg", "xsym_ls", "xsym_ld",
    "xsym_ma", "xsym_mb", "xsym_ct", "xsym_kx", "xsym_kms",
    "xsym_ex", "xsym_ey", "xsym_rks_1", "xsym_rkg_1", "xsym_rex_1", "xsym_rey_1", "xsym_kc",
    "xtia_sw", "", "xdum_xt_sw",
    "xtia_rf1_1", "xtia_rf1_2", "xtia_rf1_3", "xdum_xt_rf1_1", "xdum_xt_rf1_2", "xdum_xt_rf1_3",
    "xtia_rf2_1", "xtia_rf2_2", "xtia_rf2_3", "xdum_xt_rf2_1", "xdum_xt_rf2_2", "xdum_xt_rf2_3",
    "xsym_esa", "xsym_esb", "xsym_eda", "xsym_edb", "xsym_m", "xsym_sa", "xsym_sb", "sp", "sn",
    "xtia_cb", "xdum_xt_cb", "xtia_es", "xdum_xt_es", "xtia_c1", "", "in", "", "rate_b", "", "in_d", "", "xdum_xt_c1",
]
TRACK_Y, H = layout_tracks(TRACKS)
TOP = H + 5.0        # lowest edge of row T
BOTTOM = -5.0        # highest edge of row B

# input pair Q1: A = signal, B = dummy, A B B A with a grounded end dummy each side
for n, (stage, half) in enumerate([(None, ""), (SIG, "a"), (DUM, "a"), (DUM, "b"), (SIG, "b"), (None, "")]):
    x = -43.5 + 3.35 + n * 14.5
    if stage is None:
        npn("Q1 end dummy", 5, x, TOP + 3.33, "gnd", "gnd", "gnd", at=(-0.2, 0.2, 0.45))
    else:
        npn(stage["prefix"] + "q1" + half, 5, x, TOP + 3.33, net(stage, "c1"), net(stage, "in"), "gnd", at=(-0.2, 0.2, 0.45))

# feedback resistors, A B A B on alternate rows left of the input pair, folded so that
# in, out and sw all leave from the end next to it
for stage, first in ((SIG, 0), (DUM, 1)):
    rows_1 = [first, first + 4, first + 8, first + 12]
    rows_2 = [first + 2, first + 6, first + 10, first + 14]
    chain("rsil", size("tia", "xrf1", "w"), size("tia", "xrf1", "l"), 4, (net(stage, "in"), net(stage, "out")),
          -72.0, TOP + 0.5, rows_1, 1.6, stage["prefix"] + "rf1")
    chain("rsil", size("tia", "xrf2", "w"), size("tia", "xrf2", "l"), 4, (net(stage, "in"), net(stage, "sw")),
          -72.0, TOP + 0.5, rows_2, 1.6, stage["prefix"] + "rf2")

# range switches above the feedback block, next to the bars' sw ends: sw must stay
# short, since with the switch open (1.9 Gb/s) any capacitance from sw to out puts
# Rf2 back across Rf1 at high frequency
for stage, x in ((SIG, -88.0), (DUM, -80.0)):
    mos(stage["prefix"] + "msw", "nmosHV", *wl("tia", "xmsw"), 4, x, TOP + 27.0, net(stage, "sw"), "rate", net(stage, "out"), "gnd", -1)

# in-to-sw finger capacitors right of the switches; their stubs drop between the feedback
# bars' end stubs. The width sets the coupling that Magic extracts (Cm_sw in tia.sp).
FINGER_WIDTH = 5.0
FINGER_HEIGHT = 3.6
for stage, x in ((SIG, -71.0), (DUM, -56.6)):
    fingers(stage["prefix"] + "cfsw", x, TOP + 26.5, FINGER_WIDTH, FINGER_HEIGHT, net(stage, "in"), net(stage, "sw"))

# clamps right above the input pair, D1 of both stages, then D2 of both above them, so
# in and out stay short; their stubs drop between those of the input pair
for stage, part, x, y, at in ((SIG, "d1", -21.4, 10.6, (-18.5, -14.0)), (DUM, "d1", 2.64, 10.6, (3.5, 12.0)),
                              (SIG, "d2", -30.0, 19.6, (-29.5, -27.0)), (DUM, "d2", 25.5, 19.6, (26.0, 28.5))):
    anode, cathode = ("in", "out") if part == "d1" else ("out", "in")
    units = int(size("tia", "x" + part, "m") * size("tia", "x" + part, "nx"))
    schottky(stage["prefix"] + part, units, x, TOP + y, net(stage, anode), net(stage, cathode), at)

# dark-side catchers above the clamps: the npn's stubs drop between those of D1 and the
# input pair, the base resistor spans from a free place over D2 to one beside the input
# pair, and the base's sink sits beyond the input pair's end dummy with its emitter
# resistor along D2's lower edge. Both resistor lengths are set by these places.
for stage, sign in ((SIG, -1), (DUM, 1)):
    npn(stage["prefix"] + "qc", 1, 16.25 * sign, TOP + 19.0, "vcc_ef", net(stage, "cb"), net(stage, "in"), at=(0.0, -0.8 * sign, 0.8 * sign),
        lift=0.1)
    ends = (net(stage, "x"), net(stage, "cb")) if sign < 0 else (net(stage, "cb"), net(stage, "x"))
    resistor(stage["prefix"] + "rc", "rppd", size("tia", "xrc", "w"), size("tia", "xrc", "l"), -10.2 if sign < 0 else 24.6,
             TOP + 24.8, *ends)
    npn(stage["prefix"] + "qs", 1, 42.7 * sign, TOP + 18.3, net(stage, "cb"), "vcc_ef", net(stage, "es"), at=(-0.8, 0.0, 0.8),
        lift=0.1)
    ends = ("gnd", net(stage, "es")) if sign < 0 else (net(stage, "es"), "gnd")
    resistor(stage["prefix"] + "re", "rppd", size("tia", "xre", "w"), size("tia", "xre", "l"), -30.38 if sign < 0 else 45.16,
             TOP + 13.5, *ends)
    # X to base finger capacitor above the base resistor, its buses on the resistor's ends (Cm_cc)
    ends = (net(stage, "x"), net(stage, "cb")) if sign < 0 else (net(stage, "cb"), net(stage, "x"))
    fingers(stage["prefix"] + "cfcc", -25.08 if sign < 0 else 9.72, TOP + 26.8, 15.36, 8.0, *ends)

# cascodes and followers below the channel: Q3 Q2 | Q2 Q3, mirrored about the middle
Y = BOTTOM - 3.78
npn(SIG["prefix"] + "q3", 6, -26.15, Y, "vcc_ef", net(SIG, "x"), net(SIG, "out"), at=(-0.3, 0.3, 0.0))
npn(SIG["prefix"] + "q2", 4, -9.65, Y, net(SIG, "x"), net(SIG, "vb2"), net(SIG, "c1"), at=(-0.3, 0.3, 0.0))
npn(DUM["prefix"] + "q2", 4, 3.85, Y, net(DUM, "x"), net(DUM, "vb2"), net(DUM, "c1"), at=(-0.3, 0.3, 0.0))
npn(DUM["prefix"] + "q3", 6, 16.6, Y, "vcc_ef", net(DUM, "x"), net(DUM, "out"), at=(-0.3, 0.3, 0.0))

# each stage outward from its cascode: the X floor, the load and damping on X first,
# then the follower's pull-down, the switches, the bias and the cascode-base buffer;
# the signal stage leftward
for stage, sign in ((SIG, -1), (DUM, 1)):
    def at(offset, width):
        return offset if sign > 0 else -offset - width
    p = stage["prefix"]
    npn(p + "qfl", 2, at(33.35, 1.85), BOTTOM - 3.78, "vcc_ef", "vcas", net(stage, "x"), at=(-0.6, 0.6, 0.0))
    length = size("tia", "xrl", "l")
    resistor(p + "rl", "rppd", size("tia", "xrl", "w"), length, at(40.0, length) + length, BOTTOM - 1.5, "vdd", net(stage, "x"))
    mos(p + "mp1", "pmosHV", *wl("tia", "xmp1"), 4, at(48.7, 3.42), BOTTOM - 6.6, net(stage, "x"), net(stage, "pg"), "vdd", "vdd", 1)
    mos(p + "mp0", "pmosHV", *wl("tia", "xmp0"), 1, at(56.7, 1.1), BOTTOM - 3.1, net(stage, "pg"), net(stage, "pg"), "vdd", "vdd", 1)
    # damping chains start with X at their inner end, 62 um out, and step outward
    for part, count, rows in (("rda", 7, [0, 1, 2, 3, 4, 5, 6]), ("rdb", 3, [7, 8, 9])):
        total = size("tia", "x" + part, "l")
        length = round(total / count * 200) / 200
        chain("rsil", size("tia", "x" + part, "w"), total, count, (net(stage, "x"), net(stage, "x" + part[-1])), 62.0 + length if sign > 0 else -62.0,
              BOTTOM - 2.0, rows, 0.8 * sign, p + part, pitch=-2.0, side=-sign)
    mos(p + "mpd", "nmosHV", *wl("tia", "xmpd"), 45, at(119.0, 37.65), BOTTOM - 5.6, net(stage, "out"), net(stage, "ibn"), "gnd", "gnd", 1)
    mos(p + "md", "nmosHV", *wl("tia", "xmd"), 2, at(168.0, 1.7), BOTTOM - 10.6, net(stage, "xs"), "rate", "gnd", "gnd", 1)
    mos(p + "mn0", "nmosHV", *wl("tia", "xmn0"), 1, at(173.0, 1.13), BOTTOM - 5.6, net(stage, "ibn"), net(stage, "ibn"), "gnd", "gnd", 1)
    mos(p + "mn1", "nmosHV", *wl("tia", "xmn1"), 1, at(177.5, 1.13), BOTTOM - 5.6, net(stage, "pg"), net(stage, "ibn"), "gnd", "gnd", 1)
    mos(p + "ms", "nmosHV", *wl("tia", "xms"), 1, at(182.0, 1.1), BOTTOM - 1.35, net(stage, "g2"), net(stage, "ibn"), "gnd", "gnd", 1)
    mos(p + "mr2", "pmosHV", *wl("tia", "xmr2"), 1, at(188.2, 1.1), BOTTOM - 10.6, net(stage, "g2"), net(stage, "g2"), net(stage, "r2"), net(stage, "r2"), 1)
    mos(p + "mf2", "pmosHV", *wl("tia", "xmf2"), 16, at(195.2, 13.6), BOTTOM - 10.6, "gnd", net(stage, "g2"), net(stage, "vb2"), net(stage, "vb2"), 1)
    mos(p + "mb2", "pmosHV", *wl("tia", "xmb2"), 1, at(214.2, 1.1), BOTTOM - 6.6, net(stage, "vb2"), net(stage, "pg"), "vdd", "vdd", 1)
    total = size("tia", "xrs", "l")
    chain("rppd", size("tia", "xrs", "w"), total, 2, ("vcas", net(stage, "r2")), 221.0 + total / 2 if sign > 0 else -221.0, BOTTOM - 2.0, [0, 1],
          0.8 * sign, p + "rs", pitch=-2.0, side=-sign)

# the dummy's low pass resistor, between the input pair and the symmetry stage
resistor("xdum_rlp", "rppd", size("dummy", "xrlp", "w"), size("dummy", "xrlp", "l"), 57.0, TOP + 0.5, "xdum_od", "vd")

# --- symmetry stage -------------------------------------------------------------
# followers first, next to the tia outputs; the pair as a cross-quad, Qs halves at
# lower left and upper right, Qd halves across; then loads, shunt, thermal RC and the
# common-mode loop
SYM = "xsym_"
mos(SYM + "mfs", "pmosHV", *wl("sym", "xmfs"), 8, 62.00, TOP + 0.8, "gnd", "vs", SYM + "ls", SYM + "ls", -1)
mos(SYM + "mfd", "pmosHV", *wl("sym", "xmfd"), 8, 74.00, TOP + 0.8, "gnd", "vd", SYM + "ld", SYM + "ld", -1)
mos(SYM + "mis", "pmosHV", *wl("sym", "xmis"), 8, 86.00, TOP + 0.8, SYM + "ls", SYM + "pd", "vdd", "vdd", -1)
mos(SYM + "mid", "pmosHV", *wl("sym", "xmid"), 8, 98.00, TOP + 0.8, SYM + "ld", SYM + "pd", "vdd", "vdd", -1)
for name, column, row, nets, at in (
        ("qsa", 0, 0, ("sp", SYM + "ls", SYM + "esa"), (-0.2, 0.2, 0.0)),
        ("qdb", 1, 0, ("sn", SYM + "ld", SYM + "edb"), (-0.2, 0.2, 0.0)),
        ("qda", 0, 1, ("sn", SYM + "ld", SYM + "eda"), (-0.6, 0.6, 0.4)),
        ("qsb", 1, 1, ("sp", SYM + "ls", SYM + "esb"), (-0.6, 0.6, 0.4))):
    npn(SYM + name, 5, 113.35 + column * 14.5, TOP + 3.33 + row * 7.6, *nets, at=at)
for n, half in enumerate(("esa", "eda", "edb", "esb")):
    device = "xr" + half
    resistor(SYM + "r" + half, "rsil", size("sym", device, "w"), size("sym", device, "l"), 143.50 + n * 2.0, TOP + 0.5,
             SYM + half, SYM + "t")
for device, x, a, b in (("xrcm", 159.0, "vdd", SYM + "m"), ("xrlp", 163.6, SYM + "m", "sp"), ("xrln", 168.6, SYM + "m", "sn"),
                        ("xrsa", 172.9, "sp", SYM + "sa"), ("xrsb", 176.9, SYM + "sb", "sn"),
                        ("xrca", 181.6, "sp", SYM + "ca"), ("xrcb", 186.6, SYM + "cb", "sn")):
    resistor(SYM + device[1:], "rppd", size("sym", device, "w"), size("sym", device, "l"), x, TOP + 0.5, a, b)
mos(SYM + "msh", "pmosHV", *wl("sym", "xmsh"), 8, 191.00, TOP + 0.8, SYM + "sa", "rate_b", SYM + "sb", "vdd", -1)
mos(SYM + "mpd", "pmosHV", *wl("sym", "xmpd"), 4, 204.00, TOP + 0.8, SYM + "pd", SYM + "pd", "vdd", "vdd", -1)
mos(SYM + "mcm", "pmosHV", *wl("sym", "xmcm"), 24, 213.00, TOP + 0.8, SYM + "m", SYM + "cmg", "vdd", "vdd", -1)

# common-mode amplifier
mos(SYM + "pca", "pmosHV", *wl("sym", "xpca"), 1, 241.00, TOP + 0.8, SYM + "ma", SYM + "ma", "vdd", "vdd", -1)
mos(SYM + "pcb", "pmosHV", *wl("sym", "xpcb"), 1, 247.00, TOP + 0.8, SYM + "mb", SYM + "ma", "vdd", "vdd", -1)
mos(SYM + "pcs", "pmosHV", *wl("sym", "xpcs"), 5, 253.00, TOP + 0.8, SYM + "cmg", SYM + "mb", "vdd", "vdd", -1)
mos(SYM + "mct", "nmosHV", *wl("sym", "xmct"), 1, 275.00, TOP + 0.8, SYM + "ct", "ibn_sym", "gnd", "gnd", -1)
mos(SYM + "mca", "nmosHV", *wl("sym", "xmca"), 1, 281.00, TOP + 0.8, SYM + "ma", SYM + "ld", SYM + "ct", "gnd", -1)
mos(SYM + "mcb", "nmosHV", *wl("sym", "xmcb"), 1, 288.00, TOP + 0.8, SYM + "mb", SYM + "kms", SYM + "ct", "gnd", -1)
mos(SYM + "mcl", "nmosHV", *wl("sym", "xmcl"), 1, 295.00, TOP + 0.8, SYM + "cmg", "ibn_sym", "gnd", "gnd", -1)

# common-mode sense, its shift current and the loop's zero, one block of rppd bars; the
# shift current's npn mirror beyond it
for device, ends, parts, rows in (("xrks", (SYM + "m", SYM + "kms"), 2, [0, 1]), ("xrkt", ("vcc_ef", SYM + "kx"), 1, [2]),
                                  ("xrey", (SYM + "ey", "gnd"), 2, [3, 4]), ("xrex", (SYM + "ex", "gnd"), 2, [5, 6]),
                                  ("xrkg", (SYM + "kx", "gnd"), 2, [7, 8]), ("xrkc", (SYM + "kms", SYM + "kc"), 1, [9])):
    total = size("sym", device, "l")
    chain("rppd", size("sym", device, "w"), total, parts, ends, 302.0 + round(total / parts * 200) / 200, TOP + 0.5, rows,
          0.8, SYM + device[1:], pitch=2.0)
npn(SYM + "qkx", int(size("sym", "xqkx", "nx")), 394.0, TOP + 3.33, SYM + "kx", SYM + "kx", SYM + "ex", at=(-0.6, 0.6, 0.0))
npn(SYM + "qky", int(size("sym", "xqky", "nx")), 404.0, TOP + 3.33, SYM + "kc", SYM + "kx", SYM + "ey", at=(-0.6, 0.6, 0.0))
length = size("sym", "xrz", "l")
resistor(SYM + "rz", "rppd", size("sym", "xrz", "w"), length, 302.0 + length + 8.8, TOP + 0.5 + 20.0, SYM + "mb", SYM + "cz")

# tail and bias, below the channel
mos(SYM + "mt", "nmosHV", *wl("sym", "xmt"), 44, 252.0, BOTTOM - 5.6, SYM + "t", "ibn_sym", "gnd", "gnd", 1)
mos(SYM + "mr", "nmosHV", *wl("sym", "xmr"), 1, 317.0, BOTTOM - 5.6, "ibn_sym", "ibn_sym", "gnd", "gnd", 1)
mos(SYM + "mb", "nmosHV", *wl("sym", "xmb"), 1, 323.0, BOTTOM - 5.6, SYM + "pd", "ibn_sym", "gnd", "gnd", 1)

# --- capacitors ---------------------------------------------------------------
CT = TOP + 32.0
for stage, sign in ((SIG, -1), (DUM, 1)):
    for n, (part, a, b) in enumerate((("cb2", "vb2", "gnd"), ("cdb", "xb", "xs"), ("cda", "xa", "gnd"), ("cpg", "pg", "vdd"))):
        side_um = size("tia", "x" + part, "w")
        x = 14.0 + n * 29.0 if sign > 0 else -14.0 - side_um - n * 29.0
        cmim(stage["prefix"] + part, side_um, x, CT + 4.5, net(stage, a), net(stage, b), -1)
cmim("xdum_cpd", size("dummy", "xcpd", "w"), -6.45, TOP + 28.0, "in_d", "gnd", -1)
cmim(SYM + "cpd", size("sym", "xcpd", "w"), 130.0, CT + 4.5, SYM + "pd", "vdd", -1)
cmim(SYM + "cc", size("sym", "xcc", "w"), 160.0, CT + 4.5, SYM + "ca", SYM + "cb", -1)
cmim(SYM + "ccm", size("sym", "xccm", "w"), 235.0, CT + 4.5, SYM + "cz", SYM + "cmg", -1)
CB = BOTTOM - 30.0
for device, x, a, b in (("xcbs", -40.0, SYM + "ls", "vs"), ("xclp", 40.0, "vd", "gnd"), ("xcbd", 90.0, SYM + "ld", "gnd")):
    side_um = size("dummy" if device == "xclp" else "sym", device, "w")
    cmim(("xdum_" if device == "xclp" else SYM) + device[1:], side_um, x, CB - 4.5 - side_um, a, b, 1)

# --- wiring -----------------------------------------------------------------
missing = sorted({stub[0] for stub in stubs + taps} - set(TRACK_Y))
if missing:
    fail("nets with no track: " + " ".join(missing))
unused = [name for name in TRACKS if name and name not in {stub[0] for stub in stubs + taps}]
if unused:
    fail("tracks with no stub: " + " ".join(unused))

segments = [(layer, name, x - half, min(y, TRACK_Y[name]) - 0.2, x + half, max(y, TRACK_Y[name]) + 0.2)
            for name, layer, x, y, half in stubs]


def free(layer, box, space):
    return not any(s[0] == layer and max(s[2] - box[2], box[0] - s[4], s[3] - box[3], box[1] - s[5]) < space
                   for s in segments)


# A plate's TopMetal1 stub lands on its track through Metal5. It takes the place of a
# row B stub of its own net where one passes within its range, or else the first place
# from the plate's middle that keeps clear of every other stub.
for name, middle, y, (low, high), bottom in taps:
    ty = TRACK_Y[name]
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
    ty = TRACK_Y[name]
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
PORTS = ["in", "in_d", "sp", "sn", "vcas", "vcc_ef", "ibn_tia", "ibn_dum", "ibn_sym", "rate", "rate_b", "vdd", "gnd"]
frame = top.bbox()
RING_X = (frame.left / 1000 - 4.0, frame.right / 1000 + 4.0)
RING_Y = (frame.bottom / 1000 - 4.0, frame.top / 1000 + 4.0)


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
(x1, x2), (y1, y2) = RING_X, RING_Y
ring_side(x1 + 1.6, y1, x2 - 1.6, y1 + 1.0)
ring_side(x1 + 1.6, y2 - 1.0, x2 - 1.6, y2)
ring_side(x1, y1 + 1.6, x1 + 1.0, y2 - 1.6)
ring_side(x2 - 1.0, y1 + 1.6, x2, y2 - 1.6)
for a, b, c, d in ((x1, y1, x2, y1 + 1.0), (x1, y2 - 1.0, x2, y2), (x1, y1, x1 + 1.0, y2), (x2 - 1.0, y1, x2, y2)):
    rect("m1", a + 0.1, b + 0.1, c - 0.1, d - 0.1)
stack(x1 + 0.5, TRACK_Y["gnd"], 1, 4)

# in and in_d tracks, and their neighbours, run over one span, so both inputs carry the
# same length of wire beside the same nets
for pair in (("in", "in_d"), ("xtia_c1", "xdum_xt_c1")):
    both = (min(spans[pair[0]][0], spans[pair[1]][0]), max(spans[pair[0]][1], spans[pair[1]][1]))
    spans[pair[0]] = spans[pair[1]] = both

# tracks, each labelled at its left end
for name, (low, high) in spans.items():
    half = WIDE.get(name, 0.4) / 2
    ty = TRACK_Y[name]
    if name == "gnd":
        low = min(low, RING_X[0])
    rect("m4", low - 0.3, ty - half, high + 0.3, ty + half)
    text = db.Text(name, db.Trans(db.Point(dbu(low), dbu(ty))))
    top.shapes(index["m4_text"]).insert(text)
    if name in PORTS:
        rect("m4_pin", low - 0.3, ty - half, high + 0.3, ty + half)

layout.write(OUT)
print("core.py: %d devices, %d tracks, %.1f x %.1f um, in %.1f um and in_d %.1f um of track, %s" % (
    len(devices), len(TRACKS), x2 - x1, y2 - y1, spans["in"][1] - spans["in"][0],
    spans["in_d"][1] - spans["in_d"][0], OUT))

# --- picture --------------------------------------------------------------------
if PNG:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 600)
