import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
salblock = layout.layer(*SALBLOCK)
extblock = layout.layer(*EXTBLOCK)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    for shape in cell.shapes(salblock).each():
        cell.shapes(extblock).insert(shape.box)
        count += 1
layout.write(sys.argv[1])
print(f"EXTBlock added over {count} resistor bodies")
