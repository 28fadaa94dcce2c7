# ==========================================================================
# bias.py  Itarix bias block drawn on the kit's PCells
# ==========================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py
#        [-rd out=build/bias.gds] [-rd png=doc/bias_layout.png]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import begin, channel, cmim, cmim_array, devices, finish, layout_tracks, mos, npn, power_mos, rect, resistor, size, wide_stub, wl  # noqa: E402

OUT = globals().get("out") or "build/bias.gds"
PNG = globals().get("png") or ""

begin("bias", ("bias",), "bias.py")

# vcc_ef and vdd carry the followers' 12 mA: 8 um of Metal4 keeps them under 1 mA/um.
RAIL = 8.0
WIDE = {"gnd": 2.0, "vdd": RAIL, "vcc_ef": RAIL}

# --- floorplan ----------------------------------------------------------------
# Row T holds the pmos, the pass device at the left end where vcc_ef leaves; row B the
# nmos, the bandgap's npn cluster and the resistors; the MIMs lie in a row beyond row T.
TRACKS = [
    "gnd", "", "rate_b", "rate", "su", "qt", "qc", "gr1", "gr2", "ga", "gb", "gd", "gt", "ta", "fb",
    "ld", "ibias", "vbg", "gg", "pg", "ibn_tia", "ibn_dum", "ibn_sym", "ibn_cml", "ibn_loop", "vcas",
    "pb0", "", "vdd", "vcc_ef",
]
TRACK_Y, H = layout_tracks(TRACKS, WIDE)
TOP = H + 5.0
BOTTOM = -5.0
channel(TOP, BOTTOM)
PITCH = 6.0          # one MOS unit with its own tie and gate contact


def centroid_order(counts):
    """Units of several devices in one row: pairs placed mirror-wise about the middle, spread
    evenly along each half, and each odd count's last unit next to the middle, the first
    device's nearest."""
    pairs, singles = [], []
    for name, count in counts:
        half = count // 2
        pairs += [((k + 0.5) / half, name) for k in range(half)]
        if count % 2:
            singles.append(name)
    half_row = [name for _, name in sorted(pairs, key=lambda p: p[0])]
    middle = []
    for n, name in enumerate(singles):
        middle = middle + [name] if n % 2 else [name] + middle
    return half_row + middle + half_row[::-1]


# --- pass device ------------------------------------------------------------------
# XPps at the left end, next to vcc_ef's exit and below XCef.
w, l = wl("bias", "xpps")
VIAS = power_mos("xpps", "pmosHV", w, l, int(size("bias", "xpps", "m")), 2.0, TOP + 3.4, "vcc_ef", "pg", "vdd", TRACK_Y, RAIL)

# --- row T: regulator loads, bandgap sources and amplifier, start-up, inverter ----------
x = 72.0
for device, ng, d, g, s in (("xpla", 1, "ld", "ld", "vdd"), ("xplb", 1, "pg", "ld", "vdd"),
                            ("xpg1", 2, "ga", "gg", "vdd"), ("xpg2", 2, "gb", "gg", "vdd"), ("xpg3", 2, "vbg", "gg", "vdd"),
                            ("xpga", 1, "gd", "gd", "vdd"), ("xpgb", 1, "gg", "gd", "vdd"),
                            ("xpo7", 1, "su", "pb0", "vdd"), ("xpi", 1, "rate_b", "rate", "vdd")):
    w, l = wl("bias", device)
    mos(device, "pmosHV", w, l, ng, x, TOP + 0.6, d, g, s, "vdd", -1)
    x += ng * (l + 0.38) + 6.0

# mirror rows
def mirror_row(kind, tag, drains, gate, rail, x, y_of, side):
    """Unit devices of every mirror output in common-centroid order, a dummy at each end; returns
    the row's first unit position and its length in units."""
    order = ["dummy"] + centroid_order([(device, int(size("bias", device, "m"))) for device, _ in drains]) + ["dummy"]
    drain = dict(drains)
    first = x + 2.7
    unit_w, unit_l = size("bias", drains[0][0], "w"), size("bias", drains[0][0], "l")
    for n, device in enumerate(order):
        ux = first + n * PITCH
        if device == "dummy":
            mos("%s.dummy%d" % (tag, n), kind, unit_w, unit_l, 1, ux, y_of(unit_w), rail, rail, rail, rail, side)
        else:
            mos("%s.%d" % (device, n), kind, unit_w, unit_l, 1, ux, y_of(unit_w), drain[device], gate, rail, rail, side)
    return first, len(order)


# pmos mirror: one row of units with a dummy at each end
MIRROR = [("xpb0", "pb0"), ("xpo1", "ibn_tia"), ("xpo2", "ibn_dum"), ("xpo3", "ibn_sym"), ("xpo4", "ibn_cml"),
          ("xpo5", "ibn_loop"), ("xpo6", "vcas")]
first, count = mirror_row("pmosHV", "xpb", MIRROR, "pb0", "vdd", x, lambda w: TOP + 0.6, -1)
unit_w = size("bias", "xpb0", "w")
rect("nwell", first - 2.7, TOP, first + (count - 1) * PITCH + 3.3, TOP + 0.6 + unit_w + 0.62)
row_t_end = first + count * PITCH

# --- row B: resistors ----------------------------------------------------------------
# Long bars one a row, the nearest the channel shortest; left ends stepped by 2 um so that
# every stub passes the rows nearer the channel clear of their pads.
RB = BOTTOM - 2.6
for device, row, left, a, b in (("xr1", 0, 6.0, "gb", "gr1"), ("xrcas", 0, 30.0, "vcas", "qt"),
                                ("xra", 1, 4.0, "vcc_ef", "fb"), ("xrb", 2, 2.0, "fb", "gnd"), ("xr2", 3, 0.0, "vbg", "gr2")):
    width, length = size("bias", device, "w"), size("bias", device, "l")
    resistor(device, "rppd", width, length, left + 0.28 + length, RB - 3.0 * row, a, b)

# XRbl carries 1.5 mA: each end widened on Metal1 into a via array and a wide stub.
width, length = size("bias", "xrbl", "w"), size("bias", "xrbl", "l")
right = 50.0 + 0.28 + length
resistor("xrbl", "rppd", width, length, right, RB, "vcc_ef", "gnd")
rect("m1", right - length - 2.2, RB + 0.02, right - length - 0.13, RB + width - 0.02)
rect("m1", right + 0.13, RB + 0.02, right + 2.5, RB + width - 0.02)
wide_stub("vcc_ef", (right - length - 2.2, RB + 0.02, right - length - 0.75, RB + width - 0.02), 1, 1.2, TRACK_Y["vcc_ef"], RAIL)
wide_stub("gnd", (right + 0.8, RB + 0.02, right + 2.5, RB + width - 0.02), 1, 1.2, TRACK_Y["gnd"], WIDE["gnd"])

# --- row B: bandgap npn cluster ------------------------------------------------------
# XQg1 in the middle of a 3 x 3 cluster, the eight XQg2 units round it. Every unit's
# collector and base leave by one stub 0.7 um left of its centre (right for XQg1) and the
# emitter by one in the middle, so a column's stubs pass the units nearer the channel.
QX, QY, Q = 125.0, BOTTOM - 3.78, 7.6
LEFT, RIGHT = (-0.7 / 0.925, -0.7 / 0.925, 0.0), (0.7 / 0.925, 0.7 / 0.925, 0.0)
units = iter("abcdefgh")
for row in range(3):
    for column in range(3):
        if (row, column) == (1, 1):
            npn("xqg1", 1, QX + column * Q, QY - row * Q, "ga", "ga", "gnd", at=RIGHT, lift=0.1)
        else:
            npn("xqg2" + next(units), 1, QX + column * Q, QY - row * Q, "gr1", "gr1", "gnd", at=LEFT, lift=0.1)
for n, (device, c, e) in enumerate((("xqg3", "gr2", "gnd"), ("xqc1", "qt", "qc"), ("xqc2", "qc", "gnd"))):
    npn(device, 1, QX + (3 + n) * Q, QY, c, c, e, at=LEFT, lift=0.1)

# --- row B: amplifiers, start-up, inverter ----------------------------------------------
x = QX + 6 * Q
for device, ng, d, g, s in (("xmga", 2, "gd", "gb", "gt"), ("xmgb", 2, "gg", "ga", "gt"),
                            ("xmfa", 2, "ld", "fb", "ta"), ("xmfb", 2, "pg", "vbg", "ta"),
                            ("xmsi", 1, "su", "ga", "gnd"), ("xmsu", 1, "gg", "su", "gnd"), ("xmpu", 1, "pg", "su", "gnd"),
                            ("xni", 1, "rate_b", "rate", "gnd")):
    w, l = wl("bias", device)
    mos(device, "nmosHV", w, l, ng, x, BOTTOM - 0.6 - w / ng, d, g, s, "gnd", 1)
    x += ng * (l + 0.38) + 6.0

# nmos mirror: one row of units with a dummy at each end
SINK = [("xnb0", "ibias"), ("xnb1", "pb0"), ("xnb2", "ta"), ("xnb3", "gt")]
mirror_row("nmosHV", "xnb", SINK, "ibias", "gnd", x, lambda w: BOTTOM - 0.6 - w, 1)

# --- capacitors ---------------------------------------------------------------
# XCef as a 3 x 3 grid over the pass device; the rest follow along the row.
CY = TOP + 22.0
side_um, count = size("bias", "xcef", "w"), int(size("bias", "xcef", "m"))
cmim_array("xcef", side_um, 3, count // 3, 0.0, CY, "vcc_ef", "gnd", -1)
x = 3 * (side_um + 3.2) + 6.0
for device, a, b in (("xcc", "pg", "vcc_ef"), ("xccas", "vcas", "gnd"), ("xcbg", "vbg", "gnd"),
                     ("xcgg", "gg", "vdd"), ("xcsu", "su", "vdd")):
    side_um = size("bias", device, "w")
    cmim(device, side_um, x, CY, a, b, -1)
    x += side_um + 8.0

# --- wiring ------------------------------------------------------------------
PORTS = ["ibias", "rate", "vcas", "vcc_ef", "rate_b", "ibn_tia", "ibn_dum", "ibn_sym", "ibn_cml", "ibn_loop", "vdd", "gnd"]
spans, (width, height) = finish(TRACKS, TRACK_Y, WIDE, PORTS, OUT, PNG)
print("bias.py: %d devices, %d tracks, %.1f x %.1f um, %d vias on the pass device's stubs, %s" % (
    len(devices), len(TRACKS), width, height, VIAS, OUT))
