import os

import pya

# inductor2 PCell parameters. The PCell raises a d below its minimum for this w, s and nr_r
# without a warning (to 202.4 um here), so the extracted view is measured from the drawn turns.
PCELL = {"w": "14u", "s": "2.1u", "d": "190u", "nr_r": 3}

STUB = 12.0         # TopMetal1 beyond each pin, where the port label sits
TIE = (3.0, 8.0)    # substrate tie under the vss stub, length and width

GDS = globals().get("gds", "build/gds/ant_l.gds")

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
# cut under each metal: size, space, enclosure by the metals on either side
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ant_l")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, pya.DTrans(x, y)))


def cuts(cut, x1, y1, x2, y2, size, space):
    pitch = size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            box(cut, x, y, x + size, y + size)


# coil
coil = layout.create_cell("inductor2", "SG13_dev", PCELL)
top.insert(pya.DCellInstArray(coil.cell_index(), pya.DTrans()))

# feeds: the PCell's LA and LB pins are TopMetal1 at its lower edge
pins = pya.Region(coil.begin_shapes_rec(layout.layer(126, 2)))
feeds = sorted((pin.bbox().to_dtype(layout.dbu) for pin in pins.each()), key=lambda pin: pin.left)
assert len(feeds) == 2, "inductor2 has two pins"
bottom = min(pin.bottom for pin in feeds)
for pin, net in zip(feeds, ("ant", "vss")):
    box("TopMetal1", pin.left, bottom - STUB, pin.right, pin.top)
    label("TopMetal1", net, pin.center().x, bottom - STUB / 2)

# cold-end return: the substrate tie sits on vss, so the coil's substrate terminal is vss
cold = feeds[1]
tie_length, tie_width = TIE
x1, x2 = cold.center().x - tie_width / 2, cold.center().x + tie_width / 2
y2 = bottom - STUB + 0.5
y1 = y2 - tie_length
top.insert(pya.DCellInstArray(layout.create_cell("ptap1", "SG13_dev", {"w": f"{tie_width}u", "l": f"{tie_length}u"}).cell_index(),
                              pya.DTrans(x1, y1)))
metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
for metal in metals:
    box(metal, x1, y1, x2, y2)
for metal in metals[:-1]:
    cut, size, space, margin = CUTS[metal]
    cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
