import sys

import klayout.db as db

# Magic writes rhigh without the EXTBlock and nSD that the kit's PCell draws
# over its poly and PolyRes, 0.18 um beyond them (Rhi_c).
layout = db.Layout()
layout.read(sys.argv[1])
grow = int(round(0.18 / layout.dbu))
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
    cover = region.merged().sized(grow)
    for layer in ((111, 0), (7, 0)):
        cell.shapes(layout.layer(*layer)).insert(cover)
layout.write(sys.argv[1])
