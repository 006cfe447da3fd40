import os

import pya

# extracted view of ant_l: the coil instance as drawn
GDS = globals().get("gds", "build/gds/ant_l.gds")
OUT = globals().get("out", "build/ant_l_view.spice")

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

# the ports' stubs are inside the EM solve behind the coil's subcircuit, so the view adds no
# wiring of its own and the stubs' capacitance is counted once
lines = [
    f"* ant_l, extracted view written by layout/ant_l_view.py from {GDS}",
    ".subckt ant_l ant vss",
    f"Xl_ant ant vss vss inductor2 w={width:.6g}u s={space:.6g}u d={diameter:.6g}u nr_r={count}",
    ".ends ant_l",
]
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
with open(OUT, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"wrote {OUT}: w {width:.6g}u s {space:.6g}u d {diameter:.6g}u nr_r {count}")
