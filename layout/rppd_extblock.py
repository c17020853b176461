"""Adds EXTBlock (111/0) over the pSD of every rppd that Magic wrote without it."""

import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

patched = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty() or not cell.shapes(extblock).is_empty():
        continue
    cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
    patched += 1

layout.write(target)
print(f"EXTBlock added in {patched} resistor cells")
