import os

import pya

# extracted view of ant_l: the coil instance as drawn, and the wiring outside the PCell as capacitors
GDS = globals().get("gds", "build/gds/ant_l.gds")
OUT = globals().get("out", "build/ant_l_view.spice")

# TopMetal1 to substrate, nominal style of the kit's Magic extraction rules: aF/um2 and aF/um
AREA_CAP = 5.649
EDGE_CAP = 37.383

layout = pya.Layout()
layout.read(GDS)
top = layout.cell("ant_l")
dbu = layout.dbu


def region(cell, layer, datatype=0):
    return pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()


# coil, measured as the kit's LVS deck measures it: the TopMetal2 turns inside the IND marker,
# their narrowest width and space, and the inner span from the outline across flats
turns = region(top, 134) & region(top, 27)
assert not turns.is_empty(), f"{GDS}: no TopMetal2 inside an IND marker"
projection = pya.Metrics.Projection
reach = int(50 / dbu)
widths = [pair.distance() for pair in turns.width_check(reach, False, projection, None, int(10 / dbu)).each() if pair.distance()]
spaces = [pair.distance() for pair in turns.space_check(reach, False, projection).each()]
assert widths and spaces, f"{GDS}: the coil's width or space cannot be measured"
count = turns.count()
width, space = min(widths) * dbu, min(spaces) * dbu
span = turns.bbox().width() * dbu
diameter = span - 2 * count * width - 2 * (count - 1) * space

# wiring in the top cell beyond the PCell, on the net of the label it carries
coil = next(instance.cell for instance in top.each_inst() if instance.cell.name.startswith("inductor2"))
feeds = region(coil, 126)
stubs = pya.Region(top.shapes(layout.layer(126, 0))).merged() - feeds
nets = {}
for text in top.shapes(layout.layer(126, 25)).each():
    point = pya.Region(pya.Box(text.text_pos, text.text_pos).enlarged(1))
    for stub in stubs.interacting(point).each():
        shared = sum(edge.length() for edge in (pya.Edges(stub) & feeds.edges()).each())
        area = stub.area() * dbu * dbu
        edge = (stub.perimeter() - shared) * dbu
        nets[text.text_string] = nets.get(text.text_string, 0) + (area * AREA_CAP + edge * EDGE_CAP) * 1e-18
assert set(nets) == {"ant", "vss"}, f"{GDS}: the ports ant and vss need one labelled TopMetal1 stub each, found {sorted(nets)}"

# the substrate is tied to vss under the cold-end stub, so vss's own stub carries nothing
lines = [
    f"* ant_l, extracted view written by layout/ant_l_view.py from {GDS}",
    ".subckt ant_l ant vss",
    f"Xl_ant ant vss vss inductor2 w={width:.6g}u s={space:.6g}u d={diameter:.6g}u nr_r={count}",
    *(f"Cstub_{net} {net} vss {farads:.4g}" for net, farads in sorted(nets.items()) if net != "vss"),
    ".ends ant_l",
]
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
with open(OUT, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"wrote {OUT}: w {width:.6g}u s {space:.6g}u d {diameter:.6g}u nr_r {count}, "
      + ", ".join(f"{net} {farads * 1e15:.3g} fF" for net, farads in sorted(nets.items())))
