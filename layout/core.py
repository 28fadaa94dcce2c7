# ==========================================================================
# core.py  Itarix core drawn on the kit's PCells
# ==========================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
#        [-rd out=build/core.gds] [-rd png=doc/core_layout.png]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import begin, chain, channel, cmim, copies, devices, fingers, finish, layout_tracks, mos, npn, resistor, schottky, size, wl  # noqa: E402

OUT = globals().get("out") or "build/core.gds"
PNG = globals().get("png") or ""

begin("core", ("tia", "dummy", "sym"), "core.py")

# Wide tracks: the supplies, and the nets that carry a stage's current.
WIDE = {"gnd": 2.0, "vdd": 2.0, "vcc_ef": 1.2, "vs": 0.8, "xdum_od": 0.8, "xsym_t": 1.0, "xsym_m": 1.0}

# --- nets -------------------------------------------------------------------
# Inner nets carry the schematic's flattened names (x1/n is x1_n), so the extraction
# and the benches find them.
SIG = {"in": "in", "out": "vs", "clamp": "in", "ibn": "ibn_tia", "prefix": "xtia_"}
DUM = {"in": "in_d", "out": "xdum_od", "clamp": "xdum_od", "ibn": "ibn_dum", "prefix": "xdum_xt_"}


def net(stage, name):
    if name in stage:
        return stage[name]
    if name in ("vcas", "vcc_ef", "rate", "rate_b", "vdd", "gnd"):
        return name
    return stage["prefix"] + name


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
    "xsym_ma", "xsym_mb", "xsym_ct", "xsym_kx", "xsym_kms", "xsym_gl", "xsym_rd", "xsym_rd_1", "xsym_ms",
    "xsym_ex", "xsym_ey", "xsym_rks_1", "xsym_rkg_1", "xsym_rex_1", "xsym_rey_1", "xsym_kc",
    "xtia_sw", "", "xdum_xt_sw",
    "xtia_rf1_1", "xtia_rf1_2", "xtia_rf1_3", "xdum_xt_rf1_1", "xdum_xt_rf1_2", "xdum_xt_rf1_3",
    "xtia_rf2_1", "xtia_rf2_2", "xtia_rf2_3", "xdum_xt_rf2_1", "xdum_xt_rf2_2", "xdum_xt_rf2_3",
    "xsym_esa", "xsym_esb", "xsym_eda", "xsym_edb", "xsym_m", "xsym_sa", "xsym_sb", "sp", "sn",
    "xtia_cb", "xdum_xt_cb", "xtia_es", "xdum_xt_es", "xtia_c1", "", "in", "", "rate_b", "", "in_d", "", "xdum_xt_c1",
]
TRACK_Y, H = layout_tracks(TRACKS, WIDE)
TOP = H + 5.0        # lowest edge of row T
BOTTOM = -5.0        # highest edge of row B
channel(TOP, BOTTOM)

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
# in and out stay short; their stubs drop between those of the input pair. The dummy's D2
# has both ends on its output, drawn only for the match.
for stage, part, x, y, at in ((SIG, "d1", -21.4, 10.6, (-18.5, -14.0)), (DUM, "d1", 2.64, 10.6, (3.5, 12.0)),
                              (SIG, "d2", -28.2, 19.6, (-28.3, -27.0)), (DUM, "d2", 27.0, 19.6, (28.3, 27.0))):
    anode, cathode = ("in", "out") if part == "d1" else ("out", "clamp")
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

# common-mode amplifier, one finger a unit
x = 241.0
for device, kind, d, g, s, body in (("pca", "pmosHV", "ma", "ma", "vdd", "vdd"), ("pcb", "pmosHV", "mb", "ma", "vdd", "vdd"),
                                    ("pcs", "pmosHV", "cmg", "mb", "vdd", "vdd"), ("mct", "nmosHV", "ct", "ibn_sym", "gnd", "gnd"),
                                    ("mca", "nmosHV", "ma", "ld", "ct", "gnd"), ("mcb", "nmosHV", "mb", "kms", "ct", "gnd"),
                                    ("mcl", "nmosHV", "cmg", "ibn_sym", "gnd", "gnd")):
    w, l = wl("sym", "x" + device)
    ng = copies("sym", "x" + device)
    nets = [n if n in ("vdd", "gnd", "ibn_sym") else SYM + n for n in (d, g, s, body)]
    mos(SYM + device, kind, w, l, ng, x, TOP + 0.8, *nets, -1)
    x += ng * (l + 0.38) + 6.0
SHIFT = x - 302.0   # the sense block and its npn mirror follow the amplifier

# common-mode sense, its shift current and the loop's zero, one block of rppd bars; the
# shift current's npn mirror beyond it
for device, ends, parts, rows in (("xrks", (SYM + "m", SYM + "kms"), 2, [0, 1]), ("xrkt", ("vcc_ef", SYM + "kx"), 1, [2]),
                                  ("xrey", (SYM + "ey", "gnd"), 2, [3, 4]), ("xrex", (SYM + "ex", "gnd"), 2, [5, 6]),
                                  ("xrkg", (SYM + "kx", "gnd"), 2, [7, 8]), ("xrkc", (SYM + "kms", SYM + "kc"), 1, [9])):
    total = size("sym", device, "l")
    chain("rppd", size("sym", device, "w"), total, parts, ends, 302.0 + SHIFT + round(total / parts * 200) / 200, TOP + 0.5, rows,
          0.8, SYM + device[1:], pitch=2.0)
npn(SYM + "qkx", int(size("sym", "xqkx", "nx")), 394.0 + SHIFT, TOP + 3.33, SYM + "kx", SYM + "kx", SYM + "ex", at=(-0.6, 0.6, 0.0))
npn(SYM + "qky", int(size("sym", "xqky", "nx")), 404.0 + SHIFT, TOP + 3.33, SYM + "kc", SYM + "kx", SYM + "ey", at=(-0.6, 0.6, 0.0))
length = size("sym", "xrz", "l")
resistor(SYM + "rz", "rppd", size("sym", "xrz", "w"), length, 302.0 + SHIFT + length + 8.8, TOP + 0.5 + 20.0, SYM + "mb", SYM + "cz")

# tail and bias, below the channel
mos(SYM + "mt", "nmosHV", *wl("sym", "xmt"), 44, 252.0, BOTTOM - 5.6, SYM + "t", "ibn_sym", "gnd", "gnd", 1)
mos(SYM + "mr", "nmosHV", *wl("sym", "xmr"), 1, 317.0, BOTTOM - 5.6, "ibn_sym", "ibn_sym", "gnd", "gnd", 1)
mos(SYM + "mb", "nmosHV", *wl("sym", "xmb"), 1, 323.0, BOTTOM - 5.6, SYM + "pd", "ibn_sym", "gnd", "gnd", 1)

# target limit beyond the bias: replica, its sink and resistor, then the limiting pmos
mos(SYM + "pld", "pmosHV", *wl("sym", "xpld"), 1, 331.0, BOTTOM - 5.6, SYM + "gl", SYM + "gl", SYM + "rd", "vdd", 1)
mos(SYM + "plim", "pmosHV", *wl("sym", "xplim"), copies("sym", "xplim"), 338.0, BOTTOM - 5.6, SYM + "kms", SYM + "gl", SYM + "ms",
    "vdd", 1)
mos(SYM + "nld", "nmosHV", *wl("sym", "xnld"), 1, 356.0, BOTTOM - 5.6, SYM + "gl", "ibn_sym", "gnd", "gnd", 1)
total = size("sym", "xrd", "l")
chain("rppd", size("sym", "xrd", "w"), total, 2, ("vdd", SYM + "rd"), 372.0 + total / 2, BOTTOM - 1.5, [0, 1], 0.8, SYM + "rd",
      pitch=-2.0, side=-1)
length = size("sym", "xrs", "l")
resistor(SYM + "rs", "rppd", size("sym", "xrs", "w"), length, 416.0 + length, BOTTOM - 1.5, SYM + "m", SYM + "ms")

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

# --- wiring ------------------------------------------------------------------
# in and in_d tracks, and their neighbours, run over one span, so both inputs carry the
# same length of wire beside the same nets.
PORTS = ["in", "in_d", "sp", "sn", "vcas", "vcc_ef", "ibn_tia", "ibn_dum", "ibn_sym", "rate", "rate_b", "vdd", "gnd"]
spans, (width, height) = finish(TRACKS, TRACK_Y, WIDE, PORTS, OUT, PNG, same_span=(("in", "in_d"), ("xtia_c1", "xdum_xt_c1")))
print("core.py: %d devices, %d tracks, %.1f x %.1f um, in %.1f um and in_d %.1f um of track, %s" % (
    len(devices), len(TRACKS), width, height, spans["in"][1] - spans["in"][0], spans["in_d"][1] - spans["in_d"][0], OUT))
