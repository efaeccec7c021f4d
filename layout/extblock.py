# Adds the EXTBlock layer over rppd bodies, which Magic leaves out of its GDS.
# Run with: klayout -b -r layout/extblock.py -rd path=build/layout/CELL.gds
import pya

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18
CLOSE_UM = 0.16

layout = pya.Layout()
layout.read(path)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
margin = int(round(MARGIN_UM / layout.dbu))
close = int(round(CLOSE_UM / layout.dbu))

for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(polyres))
    if not bodies.is_empty():
        # segments side by side get one block, since gaps under 0.31 um are not allowed
        cell.shapes(extblock).insert(bodies.sized(margin + close).sized(-close).merged())

layout.write(path)
