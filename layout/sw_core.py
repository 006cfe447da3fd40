import os

import pya

# sizes, all from xschem/sw_core.sch
SERIES = {"w": "720u", "l": "0.45u", "ng": "36"}
SHUNT = {"w": "80u", "l": "0.45u", "ng": "4"}
GATE_RES = {"w": "0.5u", "l": "16.8u", "b": "0"}
FEED_RES = {"w": "0.5u", "l": "6.66u", "b": "0"}
# a MIM may not exceed 5625 um2 (MIM.g), so 129u x 129u is four units and 82u x 82u two
BLOCK_CAP = (64.5, 64.5, 2, 2)
RETURN_CAP = (82.0, 41.0, 1, 2)
BALANCE_CAP = (6.0, 6.0, 1, 1)

# wiring
# Metal2 and Metal3 cover only the half of each strip under its own bus, because along the
# whole strip they put about 390 fF from drain to source on each series device.
STRAP = 0.62        # Metal2 and Metal3 width, the widest that the 0.21 um space allows
BUS_GAP = 1.0       # between the drain and source halves of a device
RF_TRACK = 10.0     # TopMetal2 from the devices to the caps
TRACK = 0.3         # control and bias tracks on Metal3
CAP_GAP = 2.0       # between MIM units of one capacitor

FINGER = float(SERIES["w"][:-1]) / int(SERIES["ng"])
assert FINGER == float(SHUNT["w"][:-1]) / int(SHUNT["ng"]), "both stacks share one finger width"
PITCH = 0.83        # strip pitch of the nmosHV PCell

GDS = globals().get("gds", "build/gds/sw_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut between each metal and the next: size, space in an array, enclosure by the lower and upper metal
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sw_core")
pcells = {}


class Frame:
    """Draws into the top cell through a transformation, so that one arm mirrors the other."""

    def __init__(self, trans=pya.DTrans()):
        self.trans = trans

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        top.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        top.shapes(layout.layer(number, 25)).insert(pya.DText(text, self.trans * pya.DTrans(x, y)))

    def place(self, name, params, x, y, rotation=0):
        key = (name, tuple(sorted(params.items())))
        if key not in pcells:
            pcells[key] = layout.create_cell(name, "SG13_dev", params)
        cell = pcells[key]
        local = pya.DCplxTrans(1, rotation, False, x, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(self.trans) * local))
        return cell

    def cuts(self, cut, x1, y1, x2, y2, size, space):
        """An array of cuts centred in the box."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
                self.box(cut, x, y, x + size, y + size)

    def stack(self, bottom, upper, x1, y1, x2, y2):
        """Every metal from bottom to upper over the box, with full cut arrays between them."""
        layers = METALS[METALS.index(bottom):METALS.index(upper) + 1]
        for layer in layers:
            self.box(layer, x1, y1, x2, y2)
        for layer in layers[:-1]:
            cut, size, space, below, above = CUTS[layer]
            margin = max(below, above)
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def pad(self, bottom, upper, x, y, half=0.25):
        self.stack(bottom, upper, x - half, y - half, x + half, y + half)

    def ptap(self, x1, y1, x2, y2):
        self.place("ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)


def span(params):
    """Width of a device's Activ."""
    return round(int(params["ng"]) * PITCH + 0.3, 3)


def device(frame, params, x0, y0, odd_low, bar_low):
    """An nmosHV with its Activ from (x0, y0), its strips strapped up to Metal4 and its gate bar.

    Odd strips reach Metal4 over the lower half when odd_low, even strips over the other half."""
    fingers = int(params["ng"])
    width = span(params)
    frame.place("nmosHV", params, x0, y0)
    half = FINGER / 2 - BUS_GAP / 2
    strap = ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal4", "vn_columns": 1,
                           "vn_rows": int((half - 0.1 + 0.22) / 0.41)})
    for k in range(fingers + 1):
        x = round(x0 + 0.15 + PITCH * k, 3)
        low = (k % 2 == 1) == odd_low
        centre = y0 + half / 2 if low else y0 + FINGER - half / 2
        frame.place(*strap, x, centre)
        for layer in ("Metal2", "Metal3"):
            frame.box(layer, x - STRAP / 2, centre - half / 2, x + STRAP / 2, centre + half / 2)

    # poly fingers joined at one end, with the contact beyond the last strip
    right = x0 + width
    if bar_low:
        frame.box("GatPoly", x0 + 0.34, y0 - 0.7, right + 0.9, y0 - 0.1)
        frame.box("Cont", right + 0.5, y0 - 0.48, right + 0.66, y0 - 0.32)
        frame.box("Metal1", right + 0.45, y0 - 0.53, right + 0.71, y0 - 0.27)
        frame.box("ThickGateOx", x0 - 0.27, y0 - 1.0, right + 1.2, y0 + FINGER + 0.52)
        return
    top_y = y0 + FINGER
    frame.box("GatPoly", x0 + 0.34, top_y + 0.1, right + 0.9, top_y + 0.7)
    frame.box("Cont", right + 0.5, top_y + 0.32, right + 0.66, top_y + 0.48)
    frame.box("Metal1", right + 0.45, top_y + 0.27, right + 0.71, top_y + 0.53)
    frame.box("ThickGateOx", x0 - 0.27, y0 - 0.52, right + 1.2, top_y + 1.0)


def resistor(frame, params, x0, y0):
    """A vertical rhigh with its body from (x0, y0); returns the centres of its lower and upper pads."""
    frame.place("rhigh", params, x0, y0)
    length = float(params["l"].rstrip("u"))
    return (x0 + 0.25, y0 - 0.28), (x0 + 0.25, y0 + length + 0.28)


def gate_resistor(frame, x0, width, y0, bar_low, net):
    """The gate resistor beside a device, joined to its gate bar; returns the pad at the g line's end."""
    xr = x0 + width + 2.0
    if bar_low:
        near, far = resistor(frame, GATE_RES, xr, y0)
        frame.box("Metal1", x0 + width + 0.45, y0 - 0.53, xr + 0.48, y0 - 0.15)
        frame.label("Metal1", net, x0 + width + 0.58, y0 - 0.4)
    else:
        far, near = resistor(frame, GATE_RES, xr, y0 + FINGER + 0.15 - 16.95)
        frame.box("Metal1", x0 + width + 0.45, y0 + FINGER + 0.15, xr + 0.48, y0 + FINGER + 0.53)
        frame.label("Metal1", net, x0 + width + 0.58, y0 + FINGER + 0.4)
    frame.pad("Metal1", "Metal2", *far)
    return far


def drain_source_resistor(frame, x0, y0):
    """The resistor across a device, left of it, with each pad taken up to Metal4."""
    low, high = resistor(frame, GATE_RES, x0 - 2.5, y0 + 1.5)
    frame.pad("Metal1", "Metal4", *low)
    frame.pad("Metal1", "Metal4", *high)


def cap_block(frame, unit, x0, y0):
    """MIM units from (x0, y0) on one Metal5 plate; returns the units' boxes and the block's extent."""
    unit_x, unit_y, columns, rows = unit
    units = []
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (unit_x + CAP_GAP), y0 + j * (unit_y + CAP_GAP)
            frame.place("cmim", {"w": f"{unit_x}u", "l": f"{unit_y}u"}, x, y)
            units.append((x, y, x + unit_x, y + unit_y))
    x1 = x0 + columns * unit_x + (columns - 1) * CAP_GAP
    y1 = y0 + rows * unit_y + (rows - 1) * CAP_GAP
    frame.box("Metal5", x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
    return units, (x0, y0, x1, y1)


def join_plates(frame, units, x1, y1, x2, y2):
    """A TopMetal2 strip over the top plates, with TopVia2 into each plate it crosses."""
    frame.box("TopMetal2", x1, y1, x2, y2)
    for ux1, uy1, ux2, uy2 in units:
        cx1, cy1 = max(x1, ux1 + 0.12) + 0.5, max(y1, uy1 + 0.12) + 0.5
        cx2, cy2 = min(x2, ux2 - 0.12) - 0.5, min(y2, uy2 - 0.12) - 0.5
        if cx2 - cx1 >= 0.9 and cy2 - cy1 >= 0.9:
            frame.cuts("TopVia2", cx1, cy1, cx2, cy2, 0.9, 1.06)


# floorplan of the TX arm, above the antenna node; RX is its mirror image
Y1 = 2.0                       # lower devices
Y2 = Y1 + FINGER + 2.5         # upper devices
XS = -12.0                     # shunt column
RING_LEFT, RING_RIGHT = -21.0, 37.0
TOP_BAND = Y2 + FINGER + 1.3   # ptap bar above the upper devices
SERIES_W = span(SERIES)
SHUNT_W = span(SHUNT)
HALF = FINGER / 2 - BUS_GAP / 2
LEFT_EDGE = -137.0


def arm(frame, n):

    # devices: series column at x 0, shunt column at XS
    device(frame, SERIES, 0.0, Y1, odd_low=True, bar_low=True)
    device(frame, SERIES, 0.0, Y2, odd_low=True, bar_low=False)
    device(frame, SHUNT, XS, Y1, odd_low=False, bar_low=True)
    device(frame, SHUNT, XS, Y2, odd_low=False, bar_low=False)

    # Metal4 buses: midpoints, throw node and shunt return
    mid_lo, mid_hi = Y1 + FINGER - HALF, Y2 + HALF
    frame.box("Metal4", -3.0, mid_lo, SERIES_W + 0.5, mid_hi)
    frame.box("Metal4", XS - 3.0, mid_lo, XS + SHUNT_W + 0.5, mid_hi)
    frame.box("Metal4", XS - 6.0, Y2 + FINGER - HALF, SERIES_W + 0.5, Y2 + FINGER)
    frame.box("Metal4", XS - 15.0, Y1, XS + SHUNT_W + 0.5, Y1 + HALF)
    frame.label("Metal4", f"{n}_se_mid", SERIES_W / 2, (mid_lo + mid_hi) / 2)
    frame.label("Metal4", f"{n}_sh_mid", XS + SHUNT_W / 2, (mid_lo + mid_hi) / 2)
    frame.label("Metal4", f"{n}_ret", XS + SHUNT_W / 2, Y1 + HALF / 2)

    # balancing capacitor over the shunt column, where the midpoint bus meets the throw bus;
    # the bottom plate reaches the midpoint through a tab below the MIM
    unit_x, unit_y, columns, rows = BALANCE_CAP
    balance_x = XS - 3.0 + (SHUNT_W + 3.5 - unit_x) / 2
    balance_y = mid_hi - 1.5 - unit_y
    units, (cx1, cy1, cx2, cy2) = cap_block(frame, BALANCE_CAP, balance_x, balance_y)
    frame.stack("Metal4", "Metal5", cx1, cy1 - 4.0, cx2, cy1 - 0.6)

    # top plate up to the throw node on TopMetal2
    throw_bottom = Y2 + FINGER - HALF
    frame.stack("Metal4", "TopMetal2", cx1 + 0.5, throw_bottom + 0.5, cx2 - 0.5, Y2 + FINGER - 0.5)
    join_plates(frame, units, cx1 + 0.5, cy1, cx2 - 0.5, Y2 + FINGER - 0.5)

    # resistors across each device, on its left
    for x0 in (0.0, XS):
        for y0 in (Y1, Y2):
            drain_source_resistor(frame, x0, y0)

    # gate resistors on the right, joined by a Metal2 line to a Metal3 track in the centre band
    for x0, width, net, track in ((0.0, SERIES_W, "se", 1.2), (XS, SHUNT_W, "sh", 0.6)):
        first = gate_resistor(frame, x0, width, Y1, True, f"{n}_g{net}1")
        second = gate_resistor(frame, x0, width, Y2, False, f"{n}_g{net}2")
        line = x0 + width + 3.5
        frame.box("Metal2", line - 0.15, track - 0.15, line + 0.15, second[1] + 0.25)
        frame.box("Metal2", first[0], first[1] - 0.25, line + 0.15, first[1] + 0.25)
        frame.box("Metal2", second[0], second[1] - 0.25, line + 0.15, second[1] + 0.25)
        frame.pad("Metal2", "Metal3", line, track, half=0.2)
        frame.box("Metal3", LEFT_EDGE, track - TRACK / 2, line + 0.25, track + TRACK / 2)
        frame.label("Metal3", f"g_{n}_{net}", LEFT_EDGE + 0.5, track)

    # bias feeds of the throw node and the shunt return, from a vb line on Metal2
    vb_line = XS - 6.8
    ret_low, ret_high = resistor(frame, FEED_RES, XS - 5.5, Y1 + 1.3)
    throw_low, throw_high = resistor(frame, FEED_RES, XS - 5.5, Y2 + 12.0)
    frame.pad("Metal1", "Metal4", *ret_high)
    frame.pad("Metal1", "Metal4", *throw_high)
    for pad in (ret_low, throw_low):
        frame.pad("Metal1", "Metal2", *pad)
        frame.box("Metal2", vb_line - 0.15, pad[1] - 0.25, pad[0], pad[1] + 0.25)
    frame.box("Metal2", vb_line - 0.15, 0.0, vb_line + 0.15, throw_low[1] + 0.25)
    frame.pad("Metal2", "Metal3", vb_line, 0.0, half=0.2)

    # substrate ties between and above the device rows
    frame.ptap(RING_LEFT + 1.3, Y1 + FINGER + 0.86, RING_RIGHT - 0.5, Y1 + FINGER + 1.64)
    frame.ptap(RING_LEFT + 1.3, TOP_BAND, RING_RIGHT - 0.5, TOP_BAND + 0.78)
    for y in (Y1 + FINGER + 1.25, TOP_BAND + 0.39):
        frame.box("Metal1", RING_LEFT, y - 0.3, RING_RIGHT + 0.78, y + 0.3)

    # throw node: series and shunt upper halves up to TopMetal2, then to the DC block
    frame.stack("Metal4", "TopMetal2", 0.5, Y2 + FINGER - HALF, SERIES_W - 0.5, Y2 + FINGER)
    unit_x, unit_y, columns, rows = BLOCK_CAP
    block_w = columns * unit_x + (columns - 1) * CAP_GAP
    block_y = TOP_BAND + 6.0
    block_x = SERIES_W / 2 - block_w / 2
    units, (bx1, by1, bx2, by2) = cap_block(frame, BLOCK_CAP, block_x, block_y)
    centre = SERIES_W / 2
    frame.box("TopMetal2", centre - RF_TRACK / 2, Y2 + FINGER - HALF, centre + RF_TRACK / 2, by1)
    join_plates(frame, units, centre - RF_TRACK / 2, by1, centre + RF_TRACK / 2, by2 - 0.5)
    frame.label("TopMetal2", f"{n}_n", centre, Y2 + FINGER - HALF / 2)

    # port: the bottom plate reaches TopMetal2 beyond the far edge
    frame.box("Metal5", centre - RF_TRACK / 2, by2, centre + RF_TRACK / 2, by2 + 8.0)
    frame.stack("Metal5", "TopMetal2", centre - RF_TRACK / 2, by2 + 2.0, centre + RF_TRACK / 2, by2 + 8.0)
    frame.label("TopMetal2", n, centre, by2 + 5.0)

    # shunt return capacitor at the left, its bottom plate on VSS
    unit_x, unit_y, columns, rows = RETURN_CAP
    ret_w = columns * unit_x + (columns - 1) * CAP_GAP
    ret_x = block_x - 4.0 - ret_w
    units, (rx1, ry1, rx2, ry2) = cap_block(frame, RETURN_CAP, ret_x, 4.0)
    frame.stack("Metal4", "TopMetal2", -27.0, 4.0, -22.5, Y1 + HALF)
    frame.box("TopMetal2", rx2 - 12.0, 4.0, -22.5, Y1 + HALF)
    join_plates(frame, units, rx2 - 12.0, ry1, rx2 - 1.0, ry2)
    frame.box("Metal5", rx2, 14.0, RING_LEFT + 1.0, 30.0)
    frame.box("Metal1", RING_LEFT - 1.0, 14.0, RING_LEFT + 1.5, 30.0)
    frame.stack("Metal1", "Metal5", RING_LEFT - 1.0, 14.0, RING_LEFT + 1.0, 30.0)


whole = Frame()
arm(whole, "tx")
arm(Frame(pya.DTrans(pya.DTrans.M0)), "rx")

# antenna node: both series drain halves, up to TopMetal2 and on to its DC block
whole.box("Metal4", -3.0, -(Y1 + HALF), SERIES_W + 0.5, Y1 + HALF)
whole.stack("Metal4", "TopMetal2", 0.5, -(Y1 + HALF), SERIES_W - 0.5, Y1 + HALF)
whole.label("TopMetal2", "ant_n", SERIES_W / 2, 0.0)
unit_x, unit_y, columns, rows = BLOCK_CAP
block_w = columns * unit_x + (columns - 1) * CAP_GAP
units, (ax1, ay1, ax2, ay2) = cap_block(whole, BLOCK_CAP, 86.0, -block_w / 2)
whole.box("TopMetal2", SERIES_W - 0.5, -RF_TRACK / 2, ax1, RF_TRACK / 2)
join_plates(whole, units, ax1, -RF_TRACK / 2, ax2 - 0.5, RF_TRACK / 2)
whole.box("Metal5", ax2, -RF_TRACK / 2, ax2 + 8.0, RF_TRACK / 2)
whole.stack("Metal5", "TopMetal2", ax2 + 2.0, -RF_TRACK / 2, ax2 + 8.0, RF_TRACK / 2)
whole.label("TopMetal2", "ant", ax2 + 5.0, 0.0)

# antenna feed right of the gate lines, vb brought along the centre band
low, high = resistor(whole, FEED_RES, SERIES_W + 5.0, -3.33)
whole.pad("Metal1", "Metal4", *high)
whole.box("Metal4", SERIES_W + 0.5, high[1] - 0.25, high[0] + 0.25, Y1 + HALF)
whole.pad("Metal1", "Metal3", *low)
whole.box("Metal3", low[0] - 0.25, low[1], low[0] + 0.25, 0.15)
whole.box("Metal3", LEFT_EDGE, -TRACK / 2, low[0] + 0.25, TRACK / 2)
whole.label("Metal3", "vb", LEFT_EDGE + 0.5, 0.0)

# centre tie and the ring
whole.ptap(RING_LEFT + 1.3, -0.39, SERIES_W + 4.1, 0.39)
whole.box("Metal1", RING_LEFT, -0.3, SERIES_W + 4.1, 0.3)
ring_top = TOP_BAND + 0.78
for x in (RING_LEFT, RING_RIGHT):
    whole.ptap(x, -ring_top, x + 0.78, ring_top)
whole.label("Metal1", "vss", RING_LEFT + 0.39, -10.0)

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
