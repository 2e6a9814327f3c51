"""Writes the electromigration check's test layout: em_sample.py GDS"""
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sample")
cuts = layout.create_cell("cuts")
metal2 = layout.layer(69, 20)
via2 = layout.layer(69, 44)
metal4 = layout.layer(71, 20)


def um(*values):
    return [round(value / layout.dbu) for value in values]


# metal2 strap 1 um wide, drawn as two abutting halves
top.shapes(metal2).insert(db.Box(*um(0, 0, 20, 0.5)))
top.shapes(metal2).insert(db.Box(*um(0, 0.5, 20, 1.0)))

# metal4 trunk 2 um wide
top.shapes(metal4).insert(db.Box(*um(30, 0, 32, 20)))

# three via2 cuts in a subcell, placed once
for x in (5.0, 5.5, 6.0):
    cuts.shapes(via2).insert(db.Box(*um(x - 0.1, 4.9, x + 0.1, 5.1)))
top.insert(db.CellInstArray(cuts.cell_index(), db.Trans(db.Vector(*um(1, 0)))))

layout.write(sys.argv[1])
