import json
import math

import pya

LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}
TEXT_LAYERS = [(126, 25), (126, 2), (126, 0), (134, 25), (134, 2), (134, 0), (27, 25)]
PCELL_KEYS = ("w", "s", "d", "nr_r")

GDS = globals()["gds"]
CELL = globals()["cell"]
PORTS = globals()["ports"].split(",")
OUT = globals()["out"]
# "pins" puts the ports on the PCell's own pins, so that what the cell draws beyond them is left
# to the extracted view; by default they sit at the labelled feed ends
AT_PINS = globals().get("plane", "feeds") == "pins"

layout = pya.Layout()
layout.read(GDS)
top = layout.cell(CELL)
if top is None:
    raise SystemExit(f"{GDS} has no cell {CELL}")
um = layout.dbu


def region(name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def points(polygon):
    if polygon.holes():
        raise SystemExit(f"a polygon of {CELL} has a hole, which the solver cannot extrude")
    return [[point.x * um, point.y * um] for point in polygon.each_point_hull()]


# pcell parameters, read from the placed inductor2
pcells = []
for inst in top.each_inst():
    if inst.cell.name.startswith("inductor2"):
        params = inst.pcell_parameters_by_name()
        pcells.append({key: params[key] for key in PCELL_KEYS})
if len(pcells) != 1:
    raise SystemExit(f"{CELL} holds {len(pcells)} inductor2 instances, expected one")

# conductors, with off-grid jogs of the pcell smoothed away
top_metal2 = region("TopMetal2").smoothed(int(0.05 / um), True)
top_metal1 = region("TopMetal1").smoothed(int(0.05 / um), True)
cuts = region("TopVia2")
if top_metal2.is_empty() or top_metal1.is_empty() or cuts.is_empty():
    raise SystemExit(f"{CELL} lacks TopMetal2, TopMetal1 or TopVia2")

# feeds: the TopMetal1 shape under each port label, and the side of the coil it leaves by
box = top_metal2.bbox()
centre = box.center()
labels = {}
for layer in TEXT_LAYERS:
    index = layout.find_layer(*layer)
    if index is None:
        continue
    for shape in top.begin_shapes_rec(index):
        if shape.shape().is_text():
            text = shape.shape().text.transformed(shape.trans())
            labels.setdefault(text.string.lower(), (text.x, text.y))

feeds = []
for name in PORTS:
    if name.lower() not in labels:
        raise SystemExit(f"{CELL} has no label {name}")
    x, y = labels[name.lower()]
    probe = pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1))
    feed = top_metal1.interacting(probe)
    if feed.count() != 1:
        raise SystemExit(f"label {name} is not on one TopMetal1 shape")
    dx, dy = x - centre.x, y - centre.y
    if abs(dy) >= abs(dx):
        outward = (0, 1 if dy > 0 else -1)
    else:
        outward = (1 if dx > 0 else -1, 0)
    feeds.append((name, outward, feed))
if len({outward for _, outward, _ in feeds}) != 1:
    raise SystemExit(f"the ports of {CELL} do not leave the coil on one side")
ox, oy = feeds[0][1]
sign = ox + oy


def reach(feed):
    """How far a feed extends in the outward direction."""
    extent = feed.bbox()
    return ox * (extent.right if ox > 0 else extent.left) + oy * (extent.top if oy > 0 else extent.bottom)


# Every port edge is put on one plane, at the feed end nearest the coil, and metal beyond it is
# cut away. The solver's ground strip runs along the outermost port edge, so a port ending short
# of it floats and the solve reads a few fF. In ant_l the tie's TopMetal1 under the vss stub
# reaches 2.5 um past the ant stub.
plane = sign * min(reach(feed) for _, _, feed in feeds)
if AT_PINS:
    pins = pya.Region(top.begin_shapes_rec(layout.layer(126, 2)))
    if pins.count() != 2:
        raise SystemExit(f"the inductor2 of {CELL} has {pins.count()} pins on TopMetal1, expected two")
    plane = sign * min(reach(pya.Region(pin)) for pin in pins.each())
whole = (top_metal2 + top_metal1).bbox()
keep = pya.Region(pya.Box(plane if ox < 0 else whole.left, plane if oy < 0 else whole.bottom,
                          plane if ox > 0 else whole.right, plane if oy > 0 else whole.top))
beyond = (top_metal1 - keep).area() * um * um
top_metal1 = (top_metal1 & keep).merged()
top_metal2 = (top_metal2 & keep).merged()
cuts = cuts & keep

ports = []
for name, outward, feed in feeds:
    feed = top_metal1.interacting(feed)
    if feed.count() != 1:
        raise SystemExit(f"label {name}: the feed is not one TopMetal1 shape inside the port plane")
    if ox:
        edges = [e for e in feed.edges().each() if e.x1 == e.x2 == plane]
    else:
        edges = [e for e in feed.edges().each() if e.y1 == e.y2 == plane]
    edge = max(edges, key=lambda e: e.length())
    ports.append({"name": name, "outward": outward,
                  "edge": [[edge.x1 * um, edge.y1 * um], [edge.x2 * um, edge.y2 * um]]})

# each via array becomes one block, and keeps its count of cuts for the dc resistance
grow = int(0.6 / um)
blocks = cuts.sized(grow).merged().sized(-grow)
via_blocks = []
for block in blocks.each():
    count = cuts.inside(pya.Region(block)).count()
    via_blocks.append({"points": points(block), "cuts": count})

# inner span as the kit's LVS deck takes it, from the outer extent, the least space and the turns
outer = max(box.width(), box.height()) * um
spacing = [pair.distance() for pair in region("TopMetal2").space_check(int(5 / um)).each()]
turns = int(pcells[0]["nr_r"])
trace = float(pcells[0]["w"].rstrip("u"))
space = min(spacing) * um if spacing else math.nan
drawn = {"outer_span": outer, "width": trace, "space": space, "turns": turns,
         "diameter": outer - 2 * (turns - 1) * space - 2 * turns * trace}

result = {
    "gds": GDS, "cell": CELL, "pcell": pcells[0], "drawn": drawn,
    "port_plane": plane * um, "cut_beyond_ports_um2": round(beyond, 3),
    "layers": {"TopMetal2": [points(p) for p in top_metal2.each()],
               "TopMetal1": [points(p) for p in top_metal1.each()]},
    "vias": via_blocks, "ports": ports,
}
with open(OUT, "w") as handle:
    json.dump(result, handle, indent=1)
print(f"{CELL}: {len(result['layers']['TopMetal2'])} TopMetal2 and {len(result['layers']['TopMetal1'])} "
      f"TopMetal1 polygons, {len(via_blocks)} via blocks ({cuts.count()} cuts), outer span {outer:.3f} um, "
      f"space {space:.3f} um, diameter {drawn['diameter']:.3f} um, ports at {plane * um:g} um "
      f"({beyond:.1f} um2 of TopMetal1 cut beyond them)")
