"""Latch-up case: a 50 um strip of N+ Activ with substrate ties

Usage: latchup_case.py OUT.gds [middle]

Writes a strip of N+ Activ (0..50 um by 0..4 um), a tie (Activ and pSD,
0.78 um square) 1.5 um west of it, and an NWell with N+ Activ inside 30 um
north, which is not judged. With 'middle', a second tie sits 1.5 um south
of the strip at x = 34 um.
"""

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
activ, psd, nwell = (layout.layer(number, 0) for number in (1, 14, 31))


# Paint one rectangle in um
def rect(index, x0, y0, x1, y1):
    top.shapes(index).insert(db.DBox(x0, y0, x1, y1))


rect(activ, 0, 0, 50, 4)
rect(activ, -2.28, 1.5, -1.5, 2.28)
rect(psd, -2.31, 1.47, -1.47, 2.31)
if len(sys.argv) > 2 and sys.argv[2] == "middle":
    rect(activ, 33.61, -2.28, 34.39, -1.5)
    rect(psd, 33.58, -2.31, 34.42, -1.47)
rect(nwell, 0, 30, 60, 40)
rect(activ, 1, 31, 59, 39)
layout.write(sys.argv[1])
