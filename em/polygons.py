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

# each via array becomes one block, and keeps its count of cuts for the dc resistance
grow = int(0.6 / um)
blocks = cuts.sized(grow).merged().sized(-grow)
via_blocks = []
for block in blocks.each():
    count = cuts.inside(pya.Region(block)).count()
    via_blocks.append({"points": points(block), "cuts": count})

# ports: the outer end of the TopMetal1 feed that carries each label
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

ports = []
for name in PORTS:
    if name.lower() not in labels:
        raise SystemExit(f"{CELL} has no label {name}")
    x, y = labels[name.lower()]
    probe = pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1))
    feed = top_metal1.interacting(probe)
    if feed.count() != 1:
        raise SystemExit(f"label {name} is not on one TopMetal1 shape")
    feed_box = feed.bbox()
    dx, dy = x - centre.x, y - centre.y
    if abs(dy) >= abs(dx):
        outward = (0, 1 if dy > 0 else -1)
        end = feed_box.top if dy > 0 else feed_box.bottom
        edges = [e for e in feed.edges().each() if e.y1 == end and e.y2 == end]
    else:
        outward = (1 if dx > 0 else -1, 0)
        end = feed_box.right if dx > 0 else feed_box.left
        edges = [e for e in feed.edges().each() if e.x1 == end and e.x2 == end]
    edge = max(edges, key=lambda e: e.length())
    ports.append({"name": name, "outward": outward,
                  "edge": [[edge.x1 * um, edge.y1 * um], [edge.x2 * um, edge.y2 * um]]})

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
    "layers": {"TopMetal2": [points(p) for p in top_metal2.each()],
               "TopMetal1": [points(p) for p in top_metal1.each()]},
    "vias": via_blocks, "ports": ports,
}
with open(OUT, "w") as handle:
    json.dump(result, handle, indent=1)
print(f"{CELL}: {len(result['layers']['TopMetal2'])} TopMetal2 and {len(result['layers']['TopMetal1'])} "
      f"TopMetal1 polygons, {len(via_blocks)} via blocks ({cuts.count()} cuts), outer span {outer:.3f} um, "
      f"space {space:.3f} um, diameter {drawn['diameter']:.3f} um")
