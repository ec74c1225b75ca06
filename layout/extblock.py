# Magic writes rppd without EXTBlock (111/0), which both the DRC deck and
# extraction need to see a resistor: add it over the resistor's poly, 0.18 um wide
import pya

layout = pya.Layout()
layout.read(gds)
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    body = pya.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    poly = (pya.Region(cell.shapes(gatpoly)) + body).merged().interacting(body)
    cell.shapes(extblock).insert(poly.sized(180))
layout.write(gds)
