# ==========================================================================
# latchup_cases.py  small layouts for layout/latchup.py's tests
# ==========================================================================
# Run: klayout -zz -rd out=DIR -r tests/cases/latchup_cases.py
# Writes DIR/NAME.gds with top cell NAME. N+Activ is Activ without pSD and a substrate tie is
# Activ under pSD, both outside NWell. Sizes in um.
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

# The strip's right end lies 41 um from the tie, though the strip touches the tie's 20 um reach.
write("long", [STRIP] + TIE)

# a row of ties along the strip, 1.5 um off
write("tied", [STRIP] + TIE + ROW)

# the strip inside an NWell, where it is a well tie
write("nwell", [STRIP, (NWELL, (-0.5, -0.5, 40.5, 2.5))] + TIE)

# no tie at all
write("untied", [STRIP])
