import pya

# IHP's two-turn octagon with the measured L, R and Q: TopMetal2 12 um wide and 3 um apart,
# 200 um across the flats inside, which the pcell draws as is (its minimum d is 112 um here)
PCELL = {"w": "12u", "s": "3u", "d": "200u", "nr_r": 2}
CELL = "reference_coil"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)
coil = layout.create_cell("inductor2", "SG13_dev", PCELL)
top.insert(pya.DCellInstArray(coil.cell_index(), pya.DTrans()))

# port labels on the pcell's feed ends, hot end first
pins = sorted(coil.each_shape(layout.find_layer(126, 2)), key=lambda shape: shape.dbbox().center().x)
if len(pins) != 2:
    raise SystemExit(f"inductor2 drew {len(pins)} TopMetal1 pins")
for name, pin in zip(("p", "m"), pins):
    top.shapes(layout.layer(126, 25)).insert(pya.DText(name, pya.DTrans(pin.dbbox().center())))

layout.write(gds)
print(f"wrote {gds}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
