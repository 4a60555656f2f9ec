# Resistor markers for the drawn cells

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
polyres = layout.layer(*POLYRES)
gatpoly = layout.layer(*GATPOLY)
extblock = layout.layer(*EXTBLOCK)
nsd = layout.layer(*NSD)

# Cover each resistor body and its heads, grown by 0.18 um
marked = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = db.Region(cell.shapes(polyres)) + db.Region(cell.shapes(gatpoly))
    cover = body.merged().sized(int(round(0.18 / layout.dbu)))
    cell.shapes(extblock).insert(cover)
    if kind == "rhigh":
        cell.shapes(nsd).insert(cover)
    marked += 1

layout.write(target)
print(f"{target}: marked {marked} resistor cells")
