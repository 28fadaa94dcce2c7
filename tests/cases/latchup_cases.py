# ==========================================================================
# latchup_cases.py  small layouts for layout/latchup.py's tests
# ==========================================================================
# Run: klayout -zz -rd out=DIR -r tests/cases/latchup_cases.py
# Writes DIR/NAME.gds, top cell NAME, for each case below. N+Activ is Activ without pSD, a
# substrate tie is Activ under pSD, both outside NWell; sizes in um.
#   long    N+Activ 40 x 2 with one tie at its left end: its right end lies 41 um from the tie,
#           though the shape touches the tie's 20 um reach
#   tied    the same with a row of ties along it, 1.5 um off: within 2.5 um everywhere
#   nwell   the same N+Activ inside an NWell (an NWell tie) with the tie at the left end only
#   untied  N+Activ and no tie at all
import os

import klayout.db as db

OUT = globals().get("out") or "."
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(OUT, name + ".gds"))


STRIP = (ACTIV, (0.0, 0.0, 40.0, 2.0))
TIE = [(ACTIV, (-2.0, 0.0, -1.0, 1.0)), (PSD, (-2.2, -0.2, -0.8, 1.2))]
ROW = [(ACTIV, (-2.0, -2.5, 40.0, -1.5)), (PSD, (-2.2, -2.7, 40.2, -1.3))]
write("long", [STRIP] + TIE)
write("tied", [STRIP] + TIE + ROW)
write("nwell", [STRIP, (NWELL, (-0.5, -0.5, 40.5, 2.5))] + TIE)
write("untied", [STRIP])
