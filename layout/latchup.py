# ==========================================================================
# latchup.py  latch-up rule LU.b on each part of N+Activ
# ==========================================================================
# Run: klayout -zz -r layout/latchup.py [-rd blocks="core cml dcloop bias"] [-rd dir=build]
#
# The kit's rule LU.b: the space from any portion of N+Activ in PWell to a pSD-PWell tie is at
# most 20 um. The kit's KLayout DRC deck (its latch-up table, 7.2) keeps an N+Activ shape that
# touches the tie grown by 20 um anywhere, so a long shape with one end near a tie passes it
# whole. This check takes each part: N+Activ in PWell less the tie grown by 20 um must be empty.
# The layers are derived as the deck's common derivations derive them, and the tie is grown in
# 0.5 um octagon steps as the deck grows it. It prints, for each block, the largest space found
# to 0.5 um and every part beyond 20 um, and exits 1 if there is one. Each block is DIR/NAME.gds,
# its top cell NAME.
import sys

import klayout.db as db

BLOCKS = (globals().get("blocks") or "core cml dcloop bias").split()
DIR = globals().get("dir") or "build"
LIMIT_UM = 20.0
STEP_UM = 0.5
OCTAGON = 1             # Region.sized mode: octagon corners, the kit deck's octagon_limit


def layers(path, name):
    """N+Activ in PWell and the pSD-PWell ties of the block, flat, in database units."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        print("latchup.py: %s has no cell %s" % (path, name))
        sys.exit(1)

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ, psd, nsd_block = region(1, 0), region(14, 0), region(7, 21)
    nwell, pwell_block, digisub = region(31, 0), region(46, 21), region(60, 0)
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - pwell_block - nwell - digisub_gap
    nact = (activ - (psd + nsd_block)) & pwell
    ptap = (activ & psd) & pwell
    return layout.dbu, nact, ptap


failed = 0
for name in BLOCKS:
    dbu, nact, ptap = layers("%s/%s.gds" % (DIR, name), name)
    if nact.is_empty():
        print("latchup.py: %s: no N+Activ in PWell" % name)
        continue
    if ptap.is_empty():
        print("latchup.py: %s: N+Activ in PWell and no substrate tie: LU.b fails" % name)
        failed += 1
        continue
    # grow the ties step by step until no N+Activ is left over: the largest space, to the step;
    # what is left over at the limit is the rule's misses
    grown, grown_um, rest, misses = ptap, 0.0, nact, db.Region()
    while not rest.is_empty():
        grown = grown.sized(round(STEP_UM / dbu), OCTAGON)
        grown_um += STEP_UM
        rest = nact - grown
        if abs(grown_um - LIMIT_UM) < 1e-9:
            misses = rest
    if misses.is_empty():
        print("latchup.py: %s: LU.b met, every part of N+Activ in PWell within %.1f um of a substrate "
              "tie (at most %.1f)" % (name, grown_um, LIMIT_UM))
        continue
    failed += 1
    print("latchup.py: %s: LU.b fails, %d part%s of N+Activ in PWell beyond %.1f um of a substrate tie "
          "(the farthest within %.1f um):" % (name, misses.count(), "" if misses.count() == 1 else "s",
                                             LIMIT_UM, grown_um))
    for polygon in misses.each():
        box = polygon.bbox()
        print("  at (%.3f, %.3f), %.2f x %.2f um" % (box.left * dbu, box.bottom * dbu,
                                                      box.width() * dbu, box.height() * dbu))
sys.exit(1 if failed else 0)
