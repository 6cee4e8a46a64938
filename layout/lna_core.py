# ----------------------------------------------------------------------------
# lna_core.py    Drawn LNA core, written as build/layout/lna_core.gds
# ----------------------------------------------------------------------------
"""Draws lna_core on sky130A from layers, with the block netlists' sizes.

Run from the project's root: $PYTHON_EXE layout/lna_core.py
"""

import math
import os
import re

import klayout.db as db

GRID = 0.005

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
PIN_LAYERS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

# cut layer, size, space, lower and upper enclosure
CUTS = {
    ("li", "met1"):   ("mcon", 0.17, 0.19, 0.00, 0.06),
    ("met1", "met2"): ("via",  0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.10, 0.10),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.10, 0.10),
    ("met4", "met5"): ("via4", 0.80, 0.80, 0.20, 0.40),
}

# ----------------------------------------------------------------------------
# Device rules
# ----------------------------------------------------------------------------
SOURCE_DRAIN = 0.29     # contacted diffusion between gates
BAR_BREAK    = 0.45     # diffusion where two gate bars meet
ISLAND_GAP   = 0.35     # diffusion break
ENDCAP       = 0.13     # poly past diffusion
HEAD_GAP     = 0.40     # diffusion to gate contact bar
HEAD         = 0.37     # gate contact bar height
RING         = 0.41     # tap ring width
RING_MARGIN  = 0.35     # device to tap ring
WELL_MARGIN  = 0.30     # tap ring to n-well
IMPLANT      = 0.125    # implant past diffusion or tap
RES_HEAD     = 2.16     # poly resistor contact head
RES_SLOT     = 0.19
RES_SLOT_GAP = 0.52
RES_SPACE    = 0.60     # poly to poly in a resistor group
RES_COVER    = 0.20     # rpm, psdm and npc past poly
MIM_PLATE    = 0.14     # bottom plate past capm
MIM_CUT      = 0.14     # capm past via3
STRIPE       = 0.26     # metal1 stripe, via enclosure only


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
LAYER_INDEX = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def to_dbu(value):
    return int(round(snap(value) * 1000))


class Canvas:
    """The top cell and its drawing calls, all in um."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(LAYER_INDEX[layer]).insert(box)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside the given region."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int(math.floor((x2 - x1 - size) / (size + space) + 1e-6)) + 1
        rows = int(math.floor((y2 - y1 - size) / (size + space) + 1e-6)) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        pitch = size + space
        left = math.ceil((x1 + (x2 - x1 - (columns * pitch - space)) / 2) / GRID - 1e-6) * GRID
        bottom = math.ceil((y1 + (y2 - y1 - (rows * pitch - space)) / 2) / GRID - 1e-6) * GRID
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal rectangles from low to high with their via arrays."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            self.rect(METALS[index], x1, y1, x2, y2)
        for index in range(first, last):
            cut, size, space, lower, upper = CUTS[(METALS[index], METALS[index + 1])]
            margin = max(lower, upper)
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def via(self, x, y, low, high, width=None, height=None):
        """A via stack centred on a point, one cut wide unless told."""
        first, last = METALS.index(low), METALS.index(high)
        need = 0.0
        for index in range(first, last):
            _, size, _, lower, upper = CUTS[(METALS[index], METALS[index + 1])]
            need = max(need, size + 2 * max(lower, upper))
        width = max(width or 0.0, need)
        height = max(height or 0.0, need)
        self.stack(x - width / 2, y - height / 2, x + width / 2, y + height / 2, low, high)

    def wire(self, layer, points, width):
        """Manhattan path of rectangles, square ends half a width past each point."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                      max(xa, xb) + half, max(ya, yb) + half)

    def pin(self, layer, name, x1, y1, x2, y2):
        number = PIN_LAYERS[layer]
        self.rect(layer, x1, y1, x2, y2)
        self.cell.shapes(layout.layer(number, 16)).insert(
            db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2)))
        centre = db.Trans(to_dbu((x1 + x2) / 2), to_dbu((y1 + y2) / 2))
        for datatype in (5, 16):
            self.cell.shapes(layout.layer(number, datatype)).insert(db.Text(name, centre))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
class Row:
    """Where a drawn transistor row put its stripes, gate bars and ring."""

    def __init__(self):
        self.stripes = []       # x1, x2, net
        self.gates = []         # x1, x2, net
        self.bars = []          # net, side, x1, y1, x2, y2 of the met1 bar
        self.box = None         # ring outer edge

    def bar(self, net, side=None):
        for name, where, *box in self.bars:
            if name == net and side in (None, where):
                return box
        raise KeyError(f"no {net} bar")

    def stripes_of(self, net):
        return [(x1 + x2) / 2 for x1, x2, name in self.stripes if name == net]


def mos_row(canvas, x0, y0, width, length, islands, sides, busses, lvt=False, riser=0.0):
    """An nfet row of diffusion islands inside its own tap ring.

    islands: lists [drain or source, gate, drain or source, gate, ...]; an
    island whose nets are all one net is a dummy, tied to the ring. sides:
    gate net to "top", "bottom" or "both" contact bars. busses: (net, y1, y2)
    of the metal2 straps across the stripes, relative to the diffusion's
    bottom. riser: room kept between the bars and the ring for a second strap.
    """
    row = Row()
    x = x0
    dummies = []
    for island in islands:
        start = x
        dummy = len(set(island)) == 1
        widths = stripe_widths(island, sides)
        for position, net in enumerate(island):
            if position % 2 == 0:
                row.stripes.append((x, x + widths[position // 2], net))
                x += widths[position // 2]
            else:
                row.gates.append((x, x + length, net))
                x += length
        canvas.rect("diff", start, y0, x, y0 + width)
        if dummy:
            dummies.append((start, x, island[0]))
        x += ISLAND_GAP
    left, right = x0, x - ISLAND_GAP
    canvas.rect("nsdm", left - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + width + IMPLANT)
    if lvt:
        canvas.rect("lvtn", left - 0.2, y0 - 0.2, right + 0.2, y0 + width + 0.2)

    # Source and drain stripes
    for x1, x2, net in row.stripes:
        centre = (x1 + x2) / 2
        canvas.cuts("licon", centre - 0.085, y0 + 0.1, centre + 0.085, y0 + width - 0.1, 0.17, 0.17)
        canvas.rect("li", centre - 0.085, y0 + 0.02, centre + 0.085, y0 + width - 0.02)
        canvas.cuts("mcon", centre - 0.085, y0 + 0.1, centre + 0.085, y0 + width - 0.1, 0.17, 0.19)
        canvas.rect("met1", centre - STRIPE / 2, y0 + 0.04, centre + STRIPE / 2, y0 + width - 0.04)

    # Gate fingers and contact bars, one bar a run of like fingers and side
    def contacted(net, side):
        return sides.get(net, "bottom") in (side, "both")

    low, high = y0 - HEAD_GAP - HEAD, y0 + width + HEAD_GAP + HEAD
    for x1, x2, net in row.gates:
        bottom = low if contacted(net, "bottom") else y0 - ENDCAP
        top = high if contacted(net, "top") else y0 + width + ENDCAP
        canvas.rect("poly", x1, bottom, x2, top)
    groups = []
    for side in ("top", "bottom"):
        previous = None
        for x1, x2, net in row.gates:
            if not contacted(net, side):
                continue
            dummy = any(d[0] <= x1 and x2 <= d[1] for d in dummies)
            key = (net, dummy and x1)
            if previous == key and not dummy:
                groups[-1][3] = x2
            else:
                groups.append([net, side, x1, x2])
            previous = key
    for side in ("top", "bottom"):
        spans = [(x1, x2) for _, where, x1, x2 in groups if where == side]
        if spans:
            by1 = y0 + width + HEAD_GAP if side == "top" else low
            canvas.rect("npc", min(x for x, _ in spans) - 0.2, by1 - 0.1,
                        max(x for _, x in spans) + 0.2, by1 + HEAD + 0.1)
    for net, side, x1, x2 in groups:
        bx1, bx2 = x1 - 0.1, x2 + 0.1
        by1 = y0 + width + HEAD_GAP if side == "top" else low
        by2 = by1 + HEAD
        canvas.rect("poly", bx1, by1, bx2, by2)
        canvas.cuts("licon", bx1 + 0.08, by1 + 0.1, bx2 - 0.08, by2 - 0.1, 0.17, 0.17)
        tie = [d for d in dummies if d[0] <= x1 and x2 <= d[1] and d[2] == net]
        if tie:
            start, end, _ = tie[0]
            lx1, lx2 = start + BAR_BREAK / 2 - 0.085, end - BAR_BREAK / 2 + 0.085
            canvas.rect("li", lx1, by1, lx2, by2)
            for sx1, sx2, _ in row.stripes:
                if start <= sx1 and sx2 <= end:
                    centre = (sx1 + sx2) / 2
                    if side == "bottom":
                        canvas.rect("li", centre - 0.085, by1, centre + 0.085, y0 + 0.02)
                    else:
                        canvas.rect("li", centre - 0.085, y0 + width - 0.02, centre + 0.085, by2)
            row.bars.append((net, side + "-tie", lx1, by1, lx2, by2))
            continue
        canvas.rect("li", bx1, by1, bx2, by2)
        canvas.cuts("mcon", bx1 + 0.06, by1 + 0.1, bx2 - 0.06, by2 - 0.1, 0.17, 0.19)
        canvas.rect("met1", bx1, by1 + 0.025, bx2, by2 - 0.025)
        row.bars.append((net, side, bx1, by1 + 0.025, bx2, by2 - 0.025))
    low, high = low - riser, high + riser

    # Tap ring, with the dummies' ties run out to it
    ix1, iy1 = left - RING_MARGIN, low - RING_MARGIN
    ix2, iy2 = right + RING_MARGIN, high + RING_MARGIN
    row.box = tap_ring(canvas, ix1, iy1, ix2, iy2, "p")
    for net, side, lx1, by1, lx2, by2 in row.bars:
        if side.endswith("-tie"):
            if (lx1 + lx2) / 2 < (left + right) / 2:
                canvas.rect("li", ix1, by1, lx1, by2)
            else:
                canvas.rect("li", lx2, by1, ix2, by2)

    # Metal2 straps
    for net, y1, y2 in busses:
        centres = row.stripes_of(net)
        canvas.rect("met2", min(centres) - 0.16, y0 + y1, max(centres) + 0.16, y0 + y2)
        for centre in centres:
            canvas.cuts("via", centre - 0.075, y0 + y1 + 0.085, centre + 0.075, y0 + y2 - 0.085, 0.15, 0.17)
    return row


def tap_ring(canvas, x1, y1, x2, y2, kind):
    """Tap ring with li and metal1 around an inner box; returns its outer box."""
    implant = "psdm" if kind == "p" else "nsdm"
    ox1, oy1, ox2, oy2 = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]
    for layer in ("tap", "li", "met1"):
        for box in sides:
            canvas.rect(layer, *box)
    canvas.rect(implant, ox1 - IMPLANT, oy1 - IMPLANT, ox2 + IMPLANT, y1 + IMPLANT)
    canvas.rect(implant, ox1 - IMPLANT, y2 - IMPLANT, ox2 + IMPLANT, oy2 + IMPLANT)
    canvas.rect(implant, ox1 - IMPLANT, y1, x1 + IMPLANT, y2)
    canvas.rect(implant, x2 - IMPLANT, y1, ox2 + IMPLANT, y2)
    inset = (RING - 0.17) / 2
    for cut, space in (("licon", 0.17), ("mcon", 0.19)):
        canvas.cuts(cut, ox1 + inset, oy1 + inset, ox2 - inset, y1 - inset, 0.17, space)
        canvas.cuts(cut, ox1 + inset, y2 + inset, ox2 - inset, oy2 - inset, 0.17, space)
        canvas.cuts(cut, ox1 + inset, y1 + 0.2, x1 - inset, y2 - 0.2, 0.17, space)
        canvas.cuts(cut, x2 + inset, y1 + 0.2, ox2 - inset, y2 - 0.2, 0.17, space)
    return (ox1, oy1, ox2, oy2)


def quad_well(canvas, x1, y1, x2, y2, bar_x, bar_y):
    """Deep n-well split by an n-well cross into four p-wells.

    Returns the p-well boxes as {(column, row): box}, column and row 0 at
    the lower left.
    """
    canvas.rect("dnwell", x1, y1, x2, y2)
    outer = (x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    inner = (x1 + 1.03, y1 + 1.03, x2 - 1.03, y2 - 1.03)
    canvas.rect("nwell", outer[0], outer[1], outer[2], inner[1])
    canvas.rect("nwell", outer[0], inner[3], outer[2], outer[3])
    canvas.rect("nwell", outer[0], inner[1], inner[0], inner[3])
    canvas.rect("nwell", inner[2], inner[1], outer[2], inner[3])
    canvas.rect("nwell", bar_x - 0.42, inner[1], bar_x + 0.42, inner[3])
    canvas.rect("nwell", inner[0], bar_y - 0.42, inner[2], bar_y + 0.42)
    centre = 0.315 - RING / 2
    tap_ring(canvas, x1 + centre + RING, y1 + centre + RING, x2 - centre - RING, y2 - centre - RING, "n")
    columns = [(inner[0], bar_x - 0.42), (bar_x + 0.42, inner[2])]
    rows = [(inner[1], bar_y - 0.42), (bar_y + 0.42, inner[3])]
    return {(c, r): (columns[c][0], rows[r][0], columns[c][1], rows[r][1])
            for c in range(2) for r in range(2)}


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
def resistor(canvas, x, y, width, length, horizontal=False):
    """res_high_po with its lower left poly corner at (x, y), vertical unless told.

    Returns the metal1 boxes of the two heads, bottom (or left) first. rpm,
    psdm and npc are drawn by the group.
    """
    def rect(layer, across1, along1, across2, along2):
        if horizontal:
            canvas.rect(layer, x + along1, y + across1, x + along2, y + across2)
        else:
            canvas.rect(layer, x + across1, y + along1, x + across2, y + along2)

    total = 2 * RES_HEAD + length
    rect("poly", 0, 0, width, total)
    rect("polyres", 0, RES_HEAD, width, RES_HEAD + length)
    slots = int(math.floor((width - 0.16 - RES_SLOT) / (RES_SLOT + RES_SLOT_GAP) + 1e-6)) + 1
    span = slots * RES_SLOT + (slots - 1) * RES_SLOT_GAP
    first = snap((width - span) / 2)
    heads = []
    for head in (0, total - RES_HEAD):
        for index in range(slots):
            across = first + index * (RES_SLOT + RES_SLOT_GAP)
            rect("licon", across, head + 0.08, across + RES_SLOT, head + 0.08 + 2.0)
        rect("li", 0, head, width, head + RES_HEAD)
        rect("met1", 0, head, width, head + RES_HEAD)
        if horizontal:
            box = (x + head, y, x + head + RES_HEAD, y + width)
        else:
            box = (x, y + head, x + width, y + head + RES_HEAD)
        canvas.cuts("mcon", box[0] + 0.06, box[1] + 0.06, box[2] - 0.06, box[3] - 0.06, 0.17, 0.19)
        heads.append(box)
    return heads


def resistor_cover(canvas, x1, y1, x2, y2):
    for layer in ("rpm", "psdm", "npc"):
        canvas.rect(layer, x1 - RES_COVER, y1 - RES_COVER, x2 + RES_COVER, y2 + RES_COVER)


def mim(canvas, x, y, width, length):
    """cap_mim_m3_1: metal3 bottom plate, metal4 top plate over capm."""
    canvas.rect("capm", x, y, x + width, y + length)
    canvas.rect("met3", x - MIM_PLATE, y - MIM_PLATE, x + width + MIM_PLATE, y + length + MIM_PLATE)
    canvas.cuts("via3", x + MIM_CUT, y + MIM_CUT, x + width - MIM_CUT, y + length - MIM_CUT, 0.2, 0.2)
    canvas.rect("met4", x, y, x + width, y + length)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def read_block(name):
    """Instances of one block netlist: nodes, model, w, l and nf."""
    with open(os.path.join("circuit", name + ".spice")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    devices = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {
            "nodes": nodes[:-1],
            "model": nodes[-1],
            "w": float(values.get("w", 0)),
            "l": float(values.get("l", 0)),
            "nf": int(values.get("nf", 1)),
        }
    return devices


def finger(device):
    """Finger width and count of a transistor."""
    return snap(device["w"] / device["nf"]), device["nf"]


def interdigitated(fingers, source, first, second):
    """One island, two-finger units ABAB on a shared source, dummies at the ends.

    first, second: (gate, drain) of the two devices.
    """
    units = fingers // 2
    island = [source]
    for index in range(2 * units):
        gate, drain = first if index % 2 == 0 else second
        island += [gate, drain, gate, source]
    return [[source] * 3, island, [source] * 3]


def interleaved(fingers, first, second, dummy):
    """Two-finger islands ABAB, one a unit, dummies at the ends.

    first, second: (source, gate, drain) of the two devices.
    """
    islands = [[dummy] * 3]
    for index in range(fingers):
        source, gate, drain = first if index % 2 == 0 else second
        islands.append([source, gate, drain, gate, source])
    return islands + [[dummy] * 3]


def stripe_widths(island, sides):
    """Stripe widths of an island, wider where two separate gate bars meet."""
    dummy = len(set(island)) == 1
    widths = []
    for position in range(0, len(island), 2):
        left = island[position - 1] if position > 0 else None
        right = island[position + 1] if position + 1 < len(island) else None
        meet = dummy or (left and right and left != right
                         and bar_sides(sides, left) & bar_sides(sides, right))
        widths.append(BAR_BREAK if meet else SOURCE_DRAIN)
    return widths


def bar_sides(sides, net):
    side = sides.get(net, "bottom")
    return {"top", "bottom"} if side == "both" else {side}


def row_width(islands, length, sides):
    stripes = sum(sum(stripe_widths(island, sides)) for island in islands)
    gates = sum(len(island) // 2 for island in islands)
    return stripes + gates * length + (len(islands) - 1) * ISLAND_GAP


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The p half is drawn at negative x and mirrored for the n half. The pairs
# sit across the axis in signal order, from the bottom: M1, R1, the PD pair,
# the followers' quad, the sinks, Cy, R2, the cascodes and M2. Cx, Cp and Cn
# sit beside the rows that they join, and each signal node (x, y, the
# follower and sink gates, the outputs, the PD gates) is wired by
# coordinates over its own rows. Supplies, bias, the CG gate, the inputs and
# the CS gates reach metal3 trunks beyond the signal area, and Ccs, Cg and
# the bias capacitors stand in an outer column.
CENTRE      = 41.0      # half width of the signal area
TRUNK_FIRST = CENTRE + 1.5
TRUNK_PITCH = 1.5
TRUNK_WIDTH = 0.6
TRUNKS      = ["in", "gatecs", "gate", "level", "casc", "vss", "vdd"]
CAP_EDGE    = TRUNK_FIRST + TRUNK_PITCH * (len(TRUNKS) - 1) + TRUNK_WIDTH / 2 + 2.0
CAP_GAP     = 1.62      # bottom plate to bottom plate
CAP_SPACE   = 1.48      # capm to capm
CAPM_METAL3 = 1.34      # capm to unrelated metal3
SIDE_CAP    = 15.6      # inner capm edge of Cx and Cn
CY_GAP      = 3.0       # capm to capm across the axis; yp to yn counts twice
CORRIDOR    = 12.6      # metal4 output corridor beside the quad
SPINE_WIDTH = 0.4
X_SPINE     = 3.6       # x spines, clear of the PD gate landings
Y_SPINE     = 7.6       # y spines, over both R2 bands and the cascodes' y stripes
BAND_LOW    = (0.2, 0.8)    # metal2 bands inside a resistor head
BAND_HIGH   = (1.4, 2.0)
SIGN        = {"p": -1, "n": 1}
OTHER       = {"p": "n", "n": "p"}


def trunk_name(net):
    """Trunk slot of a layout net; a half's nets end in p or n."""
    if net in ("gate", "vss", "vdd", "casc", "level"):
        return net
    return net[:-1]


class Router:
    """Trunks of the non-critical nets and the horizontal links into them."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.spans = {}
        self.links = []

    @staticmethod
    def overlap(a, b, space):
        return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space

    def free(self, net, layer, x1, x2, y, height, low, high, avoid=None):
        """The clear y nearest to y, between low and high, for a link of the given height."""
        candidates = sorted([low + step * 0.1 for step in range(int((high - low) / 0.1) + 1)],
                            key=lambda value: abs(value - y))
        for value in candidates:
            box = (min(x1, x2), value, max(x1, x2), value + height)
            if avoid and self.overlap(box, (box[0], avoid[0], box[2], avoid[1]), 0.8):
                continue
            if all(other == net or other_layer != layer or not self.overlap(box, other_box, 0.45)
                   for other, other_layer, other_box in self.links):
                return snap(value)
        raise ValueError(f"no room for a {net} link")

    def x(self, net, side):
        return SIGN[side] * (TRUNK_FIRST + TRUNK_PITCH * TRUNKS.index(trunk_name(net)))

    def link(self, net, side, y1, y2, x_from, layer="met2"):
        """Horizontal wire from x_from to the net's trunk, with its via."""
        x = self.x(net, side)
        half = TRUNK_WIDTH / 2
        box = (min(x_from, x) - half, min(y1, y2), max(x_from, x) + half, max(y1, y2))
        for other, other_layer, other_box in self.links:
            if other != net and other_layer == layer and self.overlap(box, other_box, 0.3):
                raise ValueError(f"{net} link on {layer} at {box} meets {other} at {other_box}")
        self.links.append((net, layer, box))
        self.canvas.rect(layer, x_from, y1, x - half if x > x_from else x + half, y2)
        middle, height = (y1 + y2) / 2, max(abs(y2 - y1), 0.6)
        low, high = ("met2", "met3") if layer == "met2" else ("met3", "met4")
        self.canvas.stack(x - half, middle - height / 2, x + half, middle + height / 2, low, high)
        self.spans.setdefault((net, side), []).extend([y1, y2])

    def finish(self):
        for (net, side), ys in self.spans.items():
            x = self.x(net, side)
            self.canvas.rect("met3", x - TRUNK_WIDTH / 2, min(ys), x + TRUNK_WIDTH / 2, max(ys))

    def trunk(self, net, side):
        ys = self.spans[(net, side)]
        x = self.x(net, side)
        return x - TRUNK_WIDTH / 2, min(ys), x + TRUNK_WIDTH / 2, max(ys)


class Spines:
    """Short metal3 verticals that join a signal node's rows, one a net."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.points = {}

    def land(self, net, x, y):
        """A metal2 to metal3 via onto the net's spine at (x, y)."""
        spine_x, ys = self.points.setdefault(net, (snap(x), []))
        if abs(spine_x - snap(x)) > GRID / 2:
            raise ValueError(f"{net} spine at {spine_x}, not {x}")
        ys.append(y)
        self.canvas.via(x, y, "met2", "met3", SPINE_WIDTH, SPINE_WIDTH)

    def rise(self, net, y, high="met4"):
        """A via from the spine up to high at y; returns the spine's x."""
        x = self.points[net][0]
        self.points[net][1].append(y)
        self.canvas.via(x, y, "met3", high)
        return x

    def finish(self):
        for x, ys in self.points.values():
            self.canvas.rect("met3", x - SPINE_WIDTH / 2, min(ys) - SPINE_WIDTH / 2,
                             x + SPINE_WIDTH / 2, max(ys) + SPINE_WIDTH / 2)


def bands(width, count, bottom=0.3, gap=0.4):
    """Metal2 strap bands over a row of the given finger width."""
    top = width - 0.1
    height = math.floor((top - bottom - gap * (count - 1)) / count / GRID) * GRID
    return [(snap(bottom + index * (height + gap)), snap(bottom + index * (height + gap) + height))
            for index in range(count)]


SIGNAL_STRAP = 0.7      # signal strap height


def spread_bands(width, heights, bottom=0.3):
    """Strap bands of the given heights spread evenly over a finger.

    Signal straps are kept thin because each one crosses every other
    net's stripes; the gaps between them are as wide as the finger allows.
    """
    top = width - 0.1
    gap = (top - bottom - sum(heights)) / (len(heights) - 1)
    result, y = [], bottom
    for height in heights:
        result.append((snap(y), snap(y + height)))
        y += height + gap
    return result


def ring_tie(canvas, router, row, net, corners=("bottom", "bottom")):
    """Tie a row's ring to its net's trunks at one corner on each side."""
    x1, y1, x2, y2 = row.box
    for side, x, corner in (("p", x1, corners[0]), ("n", x2, corners[1])):
        y = y1 if corner == "bottom" else y2 - RING
        canvas.via(x + SIGN[side] * -RING / 2, y + RING / 2, "met1", "met2", RING, RING)
        router.link(net, side, y, y + RING, x + SIGN[side] * -RING / 2)


def bus_ties(canvas, row, band, y0):
    """Vias from a metal2 strap to both sides of the row's own ring."""
    x1, _, x2, _ = row.box
    canvas.rect("met2", x1, y0 + band[0], x2, y0 + band[1])
    for x in (x1 + RING / 2, x2 - RING / 2):
        canvas.cuts("via", x - 0.075, y0 + band[0] + 0.085, x + 0.075, y0 + band[1] - 0.085, 0.15, 0.17)


def strap_out(router, row, net, side, band, y0):
    """Metal2 from the outermost stripe of a strap to the trunk."""
    centres = row.stripes_of(net)
    x_from = min(centres) if side == "p" else max(centres)
    router.link(net, side, y0 + band[0], y0 + band[1], x_from)


def strap_to(canvas, row, net, band, y0, x):
    """Metal2 strap of one net carried on to x, beyond its stripes if need be."""
    centres = row.stripes_of(net)
    x1, x2 = min(centres + [x]) - 0.16, max(centres + [x]) + 0.16
    canvas.rect("met2", x1, y0 + band[0], x2, y0 + band[1])
    return y0 + (band[0] + band[1]) / 2


def bar_out(canvas, router, row, net, side, bar_side, trunk_net=None):
    """Gate bar out to its trunk through a metal1 to metal2 via at its end."""
    x1, y1, x2, y2 = row.bar(net, bar_side)
    x = x1 + 0.16 if side == "p" else x2 - 0.16
    canvas.via(x, (y1 + y2) / 2, "met1", "met2", 0.32, y2 - y1)
    router.link(trunk_net or net, side, y1, y2, x)
    return (y1, y2)


RISER = 0.62     # gate bar to the second strap beyond it


def gate_straps(canvas, row, side, first, second):
    """Metal2 straps over one side's alternating gate bars of two nets.

    The first net's strap runs over its bars; the second net's bars rise on
    metal1 to a strap beyond. Returns {net: (x1, y1, x2, y2)} of the straps.
    """
    outward = 1 if side == "top" else -1
    straps = {}
    for net, lift in ((first, 0.0), (second, RISER)):
        bars = [box for name, where, *box in row.bars if name == net and where == side]
        centres = [(x1 + x2) / 2 for x1, _, x2, _ in bars]
        y1, y2 = bars[0][1] + outward * lift, bars[0][3] + outward * lift
        for (bx1, by1, bx2, by2), centre in zip(bars, centres):
            if lift:
                canvas.rect("met1", centre - 0.16, min(by1, y1), centre + 0.16, max(by2, y2))
            canvas.via(centre, (y1 + y2) / 2, "met1", "met2", 0.32, y2 - y1)
        straps[net] = (min(centres) - 0.16, y1, max(centres) + 0.16, y2)
        canvas.rect("met2", *straps[net])
    return straps


def head_via(canvas, head, band):
    """Metal1 to metal2 via over a resistor head inside a band."""
    x1, y1, x2, _ = head
    canvas.stack(x1 + (x2 - x1) / 2 - 0.25, y1 + band[0], x1 + (x2 - x1) / 2 + 0.25, y1 + band[1], "met1", "met2")


def head_centre(head):
    return (head[0] + head[2]) / 2


def resistor_pair_group(canvas, x_first, y, width, length, count):
    """count resistors side by side in one rpm cover; returns their heads."""
    heads = []
    for index in range(count):
        heads.append(resistor(canvas, x_first + index * (width + RES_SPACE), y, width, length))
    x_last = x_first + (count - 1) * (width + RES_SPACE) + width
    resistor_cover(canvas, x_first, y, x_last, y + 2 * RES_HEAD + length)
    return heads


def dummy_short(canvas, heads):
    bottom, top = heads
    canvas.rect("met1", bottom[0], bottom[1], bottom[2], top[3])


def bottom_tab(canvas, edge, direction, y1, y2):
    """Metal3 tab off a bottom plate's edge with a metal4 landing on its end.

    Returns the x where a metal4 link may start.
    """
    canvas.rect("met3", edge, y1, edge + direction * 1.5, y2)
    start = edge + direction * 0.5
    canvas.stack(min(start, edge + direction * 1.5), y1, max(start, edge + direction * 1.5), y2, "met3", "met4")
    return start


def bias_resistor(canvas, x, bar, device, side, shift=0.0):
    """Gate bias resistor beside a row, one head on the gate bar's way out.

    The p half has its gate bar on top, the n half below, so the n resistor
    is the p one turned through 180 degrees. Returns the centre of the
    metal5 landing on the bias head, moved by shift towards the row.
    """
    width, length = device["w"], device["l"]
    tall = 2 * RES_HEAD + length
    bar_centre = (bar[0] + bar[1]) / 2
    if side == "p":
        y = bar_centre + 0.5 - tall
    else:
        y = bar_centre - 0.5
    bottom, top = resistor_pair_group(canvas, x, y, width, length, 1)[0]
    bias_head = bottom if side == "p" else top
    centre = x + width / 2
    canvas.via(centre, bar_centre, "met1", "met2", 0.5, bar[1] - bar[0])
    landing_y = bias_head[1] + 0.8 + shift if side == "p" else bias_head[3] - 0.8 - shift
    canvas.via(centre, landing_y, "met1", "met5", 1.6, 1.6)
    return centre, landing_y


def load_pair(canvas, router, y, width, length):
    """Four load resistors, p n p n between dummies, on one cover.

    The two p resistors are in parallel, and so are the two n ones. Their
    bottom heads are the signal node, p on the low band and n on the high
    band; the top heads go to vdd. Returns the top of the cover and the
    signal landings {side: (x, y)} over heads 1 and 4.
    """
    x_first = -(6 * width + 5 * RES_SPACE) / 2
    heads = resistor_pair_group(canvas, x_first, y + RES_COVER, width, length, 6)
    close = [h[0] for h in heads]
    far = [h[1] for h in heads]
    canvas.rect("met1", far[1][0], far[1][1], far[4][2], far[4][3])
    for index, side in ((1, "p"), (4, "n")):
        head_via(canvas, far[index], BAND_HIGH)
        router.link("vdd", side, far[index][1] + BAND_HIGH[0], far[index][1] + BAND_HIGH[1],
                    head_centre(far[index]))
    landings = {}
    for first, second, side, band, end in ((1, 3, "p", BAND_LOW, 1), (2, 4, "n", BAND_HIGH, 4)):
        head_via(canvas, close[first], band)
        head_via(canvas, close[second], band)
        y1 = close[first][1]
        canvas.rect("met2", head_centre(close[first]) - 0.25, y1 + band[0],
                    head_centre(close[second]) + 0.25, y1 + band[1])
        landings[side] = (head_centre(close[end]), y1 + (band[0] + band[1]) / 2)
    for index, side, band in ((0, "p", BAND_HIGH), (5, "n", BAND_LOW)):
        dummy_short(canvas, heads[index])
        head_via(canvas, far[index], BAND_LOW)
        router.link("vss", side, far[index][1] + BAND_LOW[0], far[index][1] + BAND_LOW[1],
                    head_centre(far[index]))
    return heads[0][1][3] + RES_COVER, landings


def shared_gate_row(canvas, device, y, gate, bars, first, second, strap_order):
    """Interleaved pair on one gate net; returns the row, its straps and y0."""
    width, fingers = finger(device)
    length = device["l"]
    islands = interleaved(fingers, (first[0], gate, first[1]), (second[0], gate, second[1]), "vss")
    x0 = -row_width(islands, length, {gate: bars}) / 2
    y0 = y + RING + RING_MARGIN + HEAD + HEAD_GAP
    straps = dict(zip(strap_order, spread_bands(width, [SIGNAL_STRAP] * 4)))
    row = mos_row(canvas, x0, y0, width, length, islands, {gate: bars},
                  [(net, *band) for net, band in straps.items()])
    return row, straps, y0


def source_pair_row(canvas, router, device, y0, first, second, strap_nets, strap_bands, corners):
    """Interdigitated pair with sources on vss; first and second are (gate, drain).

    The first gate's bar is on top and the second's below; strap_nets gives
    the straps from the bottom, with vss between the two drains.
    """
    width, fingers = finger(device)
    length = device["l"]
    islands = interdigitated(fingers, "vss", first, second)
    x0 = -row_width(islands, length, {first[0]: "top", second[0]: "bottom"}) / 2
    straps = dict(zip(strap_nets, strap_bands))
    row = mos_row(canvas, x0, y0, width, length, islands, {first[0]: "top", second[0]: "bottom"},
                  [(net, *band) for net, band in straps.items()])
    bus_ties(canvas, row, straps["vss"], y0)
    ring_tie(canvas, router, row, "vss", corners)
    return row, straps


# ----------------------------------------------------------------------------
# Common-gate pair
# ----------------------------------------------------------------------------
def draw_cg(canvas, router, spines, block, y):
    """M1 pair, its gate resistor and the R1 loads; returns the top."""
    row, straps, y0 = shared_gate_row(canvas, block["XM1p"], y, "gate", "both",
                                      ("inp", "xp"), ("inn", "xn"), ["inp", "inn", "xn", "xp"])
    strap_out(router, row, "inp", "p", straps["inp"], y0)
    strap_out(router, row, "inn", "n", straps["inn"], y0)
    for side in ("p", "n"):
        for bar_side in ("top", "bottom"):
            bar_out(canvas, router, row, "gate", side, bar_side)
    ring_tie(canvas, router, row, "vss")

    # Gate resistor, its upper head under the gate bar's way out
    gate_low, gate_high = row.bar("gate", "top")[1], row.bar("gate", "top")[3]
    rg = block["XRg"]
    head_top = gate_high + 0.7
    rg_y = head_top - 2 * RES_HEAD - rg["l"]
    rg_x = row.box[0] - 6.0
    heads = resistor_pair_group(canvas, rg_x, rg_y, rg["w"], rg["l"], 1)[0]
    canvas.via(rg_x + rg["w"] / 2, (gate_low + gate_high) / 2, "met1", "met2", 0.5, gate_high - gate_low)
    canvas.pin("met1", "vbcg", *heads[0])

    # R1 loads over the drains, each drawn as two parallel halves so that
    # the pair interleaves; the x spines drop from heads 1 and 4
    r1 = block["XR1p"]
    top, landings = load_pair(canvas, router, row.box[3] + 1.3, snap(r1["w"] / 2), r1["l"])
    for side in ("p", "n"):
        x = SIGN[side] * X_SPINE
        spines.land("x" + side, x, landings[side][1])
        spines.land("x" + side, x, strap_to(canvas, row, "x" + side, straps["x" + side], y0, x))
    return top


# ----------------------------------------------------------------------------
# Post-distortion pair
# ----------------------------------------------------------------------------
def draw_pd(canvas, router, spines, block, y):
    """M5 pair with its gate coupling, shunt and bias; returns the caps' top."""
    width, _ = finger(block["XM5p"])
    coupling, shunt = block["XCp"], block["XCsp"]
    half = max(coupling["l"] / 2 + MIM_PLATE, width / 2 + HEAD_GAP + HEAD + RING_MARGIN + RING) + 0.5
    centre = y + half
    y0 = centre - width / 2
    row, straps = source_pair_row(canvas, router, block["XM5p"], y0, ("pdgatep", "xn"), ("pdgaten", "xp"),
                                  ["xn", "vss", "xp"], bands(width, 3), ("bottom", "bottom"))

    # Drains on the opposite side's x spine
    for side in ("p", "n"):
        x = spines.points["x" + side][0]
        spines.land("x" + side, x, strap_to(canvas, row, "x" + side, straps["x" + side], y0, x))

    landings = []
    for side, gate in (("p", "pdgatep"), ("n", "pdgaten")):
        sign = SIGN[side]
        flip = (lambda v: v) if side == "p" else (lambda v: 2 * centre - v)
        bar = row.bar(gate, "top" if side == "p" else "bottom")
        bar_y = (bar[1], bar[3])
        bar_x = bar[0] + 0.16 if side == "p" else bar[2] - 0.16
        canvas.via(bar_x, (bar[1] + bar[3]) / 2, "met1", "met2", 0.32, bar[3] - bar[1])

        # Coupling capacitor: bottom plate on the output, top plate on the gate
        inner = abs(row.box[0]) + 1.5 + MIM_PLATE
        cx1 = sign * inner
        cx2 = sign * (inner + coupling["w"])
        mim(canvas, min(cx1, cx2), centre - coupling["l"] / 2, coupling["w"], coupling["l"])
        landing = sign * (inner - MIM_PLATE - 1.6)
        canvas.via(landing, (bar[1] + bar[3]) / 2, "met2", "met4", 0.6, 0.72)
        canvas.rect("met4", landing - sign * 0.3, bar[1] - 0.05, sign * (inner + 0.5), bar[3] + 0.05)

        # Shunt capacitor beside it, on the far side of the gate bar's row
        sx_inner = inner + coupling["w"] + 1.48
        sy = sorted((flip(centre - coupling["l"] / 2), flip(centre - coupling["l"] / 2 + shunt["l"])))
        sx = sorted((sign * sx_inner, sign * (sx_inner + shunt["w"])))
        mim(canvas, sx[0], sy[0], shunt["w"], shunt["l"])
        shunt_centre = (sx[0] + sx[1]) / 2
        canvas.via(shunt_centre, (bar[1] + bar[3]) / 2, "met2", "met4", 0.6, 0.6)
        canvas.wire("met4", [(shunt_centre, (bar[1] + bar[3]) / 2), (shunt_centre, (sy[0] + sy[1]) / 2)], 0.6)
        tab_y = sorted((flip(centre - coupling["l"] / 2 + 0.5), flip(centre - coupling["l"] / 2 + 1.5)))
        start = bottom_tab(canvas, sign * (sx_inner + shunt["w"] + MIM_PLATE), sign, *tab_y)
        router.link("vss", side, tab_y[0], tab_y[1], start, "met4")

        # Bias resistor beyond the shunt
        rx = sign * (sx_inner + shunt["w"] + MIM_PLATE + 2.8)
        rx = rx if side == "n" else rx - block["XRbp"]["w"]
        bar_end = rx + block["XRbp"]["w"] / 2
        canvas.rect("met2", min(bar_x, bar_end), bar[1], max(bar_x, bar_end), bar[3])
        landings.append(bias_resistor(canvas, rx, bar_y, block["XRbp"], side))

    # vbpd joins the two bias heads on metal5 below the band, clear of
    # the coupling plates
    (xa, ya), (xb, yb) = landings
    low = centre - half - 0.3
    canvas.wire("met5", [(xa, ya), (xa, low), (xb, low), (xb, yb)], 1.6)
    canvas.pin("met5", "vbpd", xa - 0.8, ya - 0.8, xa + 0.8, ya + 0.8)
    inner = abs(row.box[0]) + 1.5
    return {"top": centre + coupling["l"] / 2 + MIM_PLATE,
            "plate": (inner, inner + coupling["w"] + 2 * MIM_PLATE)}


# ----------------------------------------------------------------------------
# Followers
# ----------------------------------------------------------------------------
def draw_followers(canvas, router, spines, block, pd):
    """M3 pair as a cross-coupled quad of p-wells in one deep n-well, Cx and Rx.

    The p device sits in the lower left and upper right wells, the n device
    in the other two, so that the pair is common-centroid. Each well's gate
    bar faces the middle, where the two gate nets cross on metal2 and
    metal3. Returns the top and the output landings for the sinks.
    """
    width, fingers = finger(block["XM3p"])
    length = block["XM3p"]["l"]
    per_well = fingers // 2
    cx, rx = block["XCxp"], block["XRxp"]
    straps = dict(zip(["out", "vdd"], spread_bands(width, [SIGNAL_STRAP, 1.6])))

    def islands(out, gate):
        island = [out] + [gate, "vdd", gate, out] * (per_well // 2)
        return [[out] * 3, island, [out] * 3]

    ring_width = row_width(islands("o", "g"), length, {"g": "top"}) + 2 * (RING_MARGIN + RING)
    ring_height = width + 2 * (HEAD_GAP + HEAD + RING_MARGIN + RING)
    well_width, well_height = ring_width + 2 * WELL_MARGIN, ring_height + 2 * WELL_MARGIN

    # Cx beside the quad, its top plate on x reached from the spine below the quad
    cx_bottom = pd["top"] - MIM_PLATE + CAP_SPACE
    link_y = cx_bottom + 0.5
    x1 = -(1.03 + well_width + 0.42)
    y1 = link_y + 0.8 + 0.4
    y2 = y1 + 2 * 1.03 + 2 * well_height + 0.84
    wells = quad_well(canvas, x1, y1, -x1, y2, 0.0, y1 + 1.03 + well_height + 0.42)
    place = {(0, 0): ("p", "top"), (1, 1): ("p", "bottom"), (1, 0): ("n", "top"), (0, 1): ("n", "bottom")}
    rows = {}
    for key, (side, bar_side) in place.items():
        wx1, wy1, wx2, wy2 = wells[key]
        out, gate = "out" + side, "gate3" + side
        x0 = (wx1 + wx2) / 2 - (ring_width - 2 * (RING_MARGIN + RING)) / 2
        y0 = wy1 + WELL_MARGIN + RING + RING_MARGIN + HEAD + HEAD_GAP
        row = mos_row(canvas, x0, y0, width, length, islands(out, gate), {gate: bar_side},
                      [(out, *straps["out"]), ("vdd", *straps["vdd"])], lvt=True)
        bus_ties(canvas, row, straps["out"], y0)
        rows[key] = (row, y0)

    # vdd straps across each row of wells, tied to the n-tap ring
    ring_x = -x1 - 0.315
    for level in (0, 1):
        y0 = rows[(0, level)][1]
        band = straps["vdd"]
        canvas.rect("met2", x1 + 0.1, y0 + band[0], -x1 - 0.1, y0 + band[1])
        for x in (-ring_x, ring_x):
            canvas.cuts("via", x - 0.075, y0 + band[0] + 0.085, x + 0.075, y0 + band[1] - 0.085, 0.15, 0.17)
    vdd_y = rows[(0, 1)][1] + sum(straps["vdd"]) / 2
    for side in ("p", "n"):
        canvas.via(SIGN[side] * ring_x, vdd_y, "met1", "met2", RING, 1.2)
        router.link("vdd", side, vdd_y - 0.6, vdd_y + 0.6, SIGN[side] * ring_x)

    # Gate nets cross in the middle: p on metal2, n on metal3
    def bar_of(key):
        side, bar_side = place[key]
        return rows[key][0].bar("gate3" + side, bar_side)

    for side, low_key, high_key, layer in (("p", (0, 0), (1, 1), "met2"), ("n", (1, 0), (0, 1), "met3")):
        low, high = bar_of(low_key), bar_of(high_key)
        sign = SIGN[side]
        low_x = low[2] - 0.2 if side == "p" else low[0] + 0.2
        high_x = high[0] + 0.2 if side == "p" else high[2] - 0.2
        low_y, high_y = (low[1] + low[3]) / 2, (high[1] + high[3]) / 2
        middle = -sign * 0.3
        canvas.via(low_x, low_y, "met1", layer, 0.4, low[3] - low[1])
        canvas.via(high_x, high_y, "met1", layer, 0.4, high[3] - high[1])
        canvas.wire(layer, [(low_x, low_y), (middle, low_y), (middle, high_y), (high_x, high_y)], 0.3)

    # Cx and Rx beside the quad; the bottom plate is the follower gate
    landings = {}
    for side, key in (("p", (0, 0)), ("n", (1, 0))):
        sign = SIGN[side]
        inner, outer = SIDE_CAP, SIDE_CAP + cx["w"]
        mim(canvas, min(sign * inner, sign * outer), cx_bottom, cx["w"], cx["l"])
        bar = bar_of(key)
        bar_y = (bar[1] + bar[3]) / 2
        end_x = bar[0] + 0.2 if side == "p" else bar[2] - 0.2
        canvas.rect("met3", sign * (inner - MIM_PLATE), bar_y - 0.3, end_x - sign * 0.2, bar_y + 0.3)
        canvas.via(end_x, bar_y, "met1", "met3", 0.4, bar[3] - bar[1])

        # Top plate from the x spine, under the quad
        spine_x = spines.rise("x" + side, link_y)
        canvas.rect("met4", spine_x - sign * 0.2, link_y - 0.3, sign * (inner + 0.5), link_y + 0.3)

        # Rx beyond the outer edge, its gate head level with the plate
        rx_x = sign * (outer + MIM_PLATE + 0.7)
        rx_x = rx_x - rx["w"] if side == "p" else rx_x
        rx_y = cx_bottom + cx["l"] - (2 * RES_HEAD + rx["l"])
        bottom, top = resistor_pair_group(canvas, rx_x, rx_y, rx["w"], rx["l"], 1)[0]
        head_y = (top[1] + top[3]) / 2
        plate_edge = sign * (outer + MIM_PLATE)
        canvas.rect("met3", plate_edge, head_y - 0.3, rx_x + rx["w"] / 2, head_y + 0.3)
        canvas.via(rx_x + rx["w"] / 2, head_y, "met1", "met3", 0.5, 0.6)
        level_y = (bottom[1] + bottom[3]) / 2
        canvas.via(rx_x + rx["w"] / 2, level_y, "met1", "met2", 0.5, 0.6)
        router.link("level", side, level_y - 0.3, level_y + 0.3, rx_x + rx["w"] / 2)

        # Output corridor from the lower well's ring up to the sinks
        row = rows[key][0]
        ring_edge = row.box[0] + RING / 2 if side == "p" else row.box[2] - RING / 2
        corridor_y = rows[key][1] + sum(straps["out"]) / 2
        canvas.via(ring_edge, corridor_y, "met2", "met4", RING, 0.6)
        canvas.rect("met4", min(ring_edge, sign * CORRIDOR), corridor_y - 0.3,
                    max(ring_edge, sign * CORRIDOR), corridor_y + 0.3)
        landings["corridor" + side] = (sign * CORRIDOR, corridor_y)

        # PD coupling plate below the lower well, joined to its ring
        plate = pd["plate"]
        tab_x = sign * (plate[0] + 1.5)
        ring_bottom = row.box[1] + RING / 2
        canvas.rect("met3", tab_x - 0.5, pd["top"] - 0.5, tab_x + 0.5, ring_bottom + 0.3)
        canvas.via(tab_x, ring_bottom, "met1", "met3", 1.0, RING)

    # Upper wells rise into the sinks' straps
    for side, key in (("p", (1, 1)), ("n", (0, 1))):
        row = rows[key][0]
        x = (row.box[0] + row.box[2]) / 2
        ring_top = row.box[3] - RING / 2
        canvas.via(x, ring_top, "met1", "met3", 1.0, RING)
        landings["upper" + side] = (x, ring_top)
    return y2 + 0.4, landings


# ----------------------------------------------------------------------------
# Sinks and neutralisation
# ----------------------------------------------------------------------------
def draw_sinks(canvas, router, blocks, y, followers):
    """M4 pair with Cn beside it; returns the row and the gate landings."""
    block = blocks["lna_cd"]
    width, _ = finger(block["XM4p"])
    y0 = y + RING + RING_MARGIN + HEAD + HEAD_GAP
    row, straps = source_pair_row(canvas, router, block["XM4p"], y0, ("gate4p", "outp"), ("gate4n", "outn"),
                                  ["outn", "vss", "outp"],
                                  spread_bands(width, [SIGNAL_STRAP, 1.6, SIGNAL_STRAP]), ("top", "top"))

    # Each output strap runs on to its corridor and to the other side's Cn
    joint = row.box[2] + 0.6
    out_y = {}
    for side in ("p", "n"):
        band = straps["out" + side]
        strap_to(canvas, row, "out" + side, band, y0, SIGN[side] * CORRIDOR)
        out_y[side] = strap_to(canvas, row, "out" + side, band, y0, -SIGN[side] * joint)

    # Corridors and upper wells land on the straps. The n corridor passes
    # the n gate bar's link on metal4, so it climbs the last part on metal2.
    for side in ("p", "n"):
        x, y_from = followers["corridor" + side]
        if side == "p":
            canvas.rect("met4", x - 0.3, y_from - 0.3, x + 0.3, out_y[side] + 0.3)
            canvas.via(x, out_y[side], "met2", "met4", 0.6, 0.6)
        else:
            step = row.box[1] - 0.5
            canvas.rect("met4", x - 0.3, y_from - 0.3, x + 0.3, step + 0.3)
            canvas.via(x, step, "met2", "met4", 0.6, 0.6)
            canvas.rect("met2", x - 0.3, step, x + 0.3, out_y[side] + 0.3)
        x, y_from = followers["upper" + side]
        canvas.rect("met3", x - 0.5, y_from, x + 0.5, out_y[side] + 0.3)
        canvas.via(x, out_y[side], "met2", "met3", 1.0, 0.6)

    # Cn beside the row: top plate on the own gate bar, bottom plate on the
    # other output's strap end
    cap = block["XCnp"]
    cn_top = row.box[3] - 0.8
    gates = {}
    for side in ("p", "n"):
        sign = SIGN[side]
        gate = "gate4" + side
        bar = row.bar(gate, "top" if side == "p" else "bottom")
        bar_y = (bar[1] + bar[3]) / 2
        end_x = bar[0] + 0.25 if side == "p" else bar[2] - 0.25
        mim(canvas, min(sign * SIDE_CAP, sign * (SIDE_CAP + cap["w"])), cn_top - cap["l"], cap["w"], cap["l"])
        canvas.via(end_x, bar_y, "met1", "met4", 0.6, bar[3] - bar[1])
        canvas.rect("met4", end_x, bar_y - 0.3, sign * (SIDE_CAP + 0.5), bar_y + 0.3)
        strap_y = out_y[OTHER[side]]
        edge = sign * (SIDE_CAP - MIM_PLATE)
        canvas.rect("met3", edge, strap_y - 0.3, sign * (joint - 0.2), strap_y + 0.3)
        canvas.via(sign * joint, strap_y, "met2", "met3", 0.4, 0.6)
        gates[side] = (bar, (cn_top - cap["l"], cn_top))
    return row, gates


# ----------------------------------------------------------------------------
# Sink gate coupling
# ----------------------------------------------------------------------------
def draw_cy(canvas, block, row, gates):
    """Cy pair across the axis above the sinks, with the sink gate bias.

    The p bottom plate drops onto the p gate bar; the n gate bar lies below
    the row, so the n plate reaches it through the n Cn's top plate, which
    is the n gate. Returns the top of the plates.
    """
    cap, bias = block["XCyp"], block["XRbp"]
    bottom = row.box[3] + 2.5 + MIM_PLATE
    inner = CY_GAP / 2
    landings = []
    for side in ("p", "n"):
        sign = SIGN[side]
        mim(canvas, min(sign * inner, sign * (inner + cap["w"])), bottom, cap["w"], cap["l"])
        bar, (_, cn_high) = gates[side]
        if side == "p":
            x = (bar[0] + bar[2]) / 2 - 4.0
            canvas.rect("met3", x - 0.5, (bar[1] + bar[3]) / 2, x + 0.5, bottom)
            canvas.via(x, (bar[1] + bar[3]) / 2, "met1", "met3", 1.0, bar[3] - bar[1])
        else:
            x = SIDE_CAP + block["XCnp"]["w"] + CAPM_METAL3 + 0.6
            canvas.rect("met4", SIDE_CAP + block["XCnp"]["w"] - 0.5, cn_high - 2.0, x + 0.3, cn_high - 0.6)
            canvas.via(x, cn_high - 1.3, "met3", "met4", 0.6, 1.4)
            canvas.rect("met3", x - 0.3, cn_high - 2.0, x + 0.3, bottom)

        # Sink gate bias resistor beyond the plate's outer edge, its bias
        # head low enough for the vbcd bridge to pass under the plates
        centre = sign * (inner + cap["w"] + CAPM_METAL3 + 0.85)
        low_centre = row.box[3] + 1.0
        rx_x = centre - bias["w"] / 2
        low_head, high_head = resistor_pair_group(canvas, rx_x, low_centre - RES_HEAD / 2,
                                                  bias["w"], bias["l"], 1)[0]
        head_y = (high_head[1] + high_head[3]) / 2
        canvas.rect("met3", sign * (inner + cap["w"] + MIM_PLATE), head_y - 0.3, centre, head_y + 0.3)
        canvas.via(centre, head_y, "met1", "met3", 0.5, 0.6)
        canvas.via(centre, low_centre, "met1", "met5", 1.6, 1.6)
        landings.append((centre, low_centre))

    # vbcd joins the two bias heads on metal5 between the sinks and Cy
    (xa, ya), (xb, yb) = landings
    canvas.wire("met5", [(xa, ya), (xb, yb)], 1.6)
    canvas.pin("met5", "vbcd", xa - 0.8, ya - 0.8, xa + 0.8, ya + 0.8)
    return bottom + cap["l"] + MIM_PLATE


# ----------------------------------------------------------------------------
# Common-source pair
# ----------------------------------------------------------------------------
def draw_cs(canvas, router, spines, blocks, y, cy_top):
    """R2 loads, cascodes, transconductors and their gate bias; returns the top."""
    block = blocks["lna_cs"]
    cap = blocks["lna_cd"]["XCyp"]

    # R2 loads, two in parallel a side as in the schematic; y drops onto Cy
    r2 = block["XR2pa"]
    y, landings = load_pair(canvas, router, y, r2["w"], r2["l"])
    for side in ("p", "n"):
        x, band_y = SIGN[side] * Y_SPINE, landings[side][1]
        spines.land("y" + side, x, band_y)
        spines.rise("y" + side, band_y)
        canvas.rect("met4", x - 0.3, cy_top - MIM_PLATE - 0.5, x + 0.3, band_y)
    y += 1.5

    # Cascodes
    row, straps, y0 = shared_gate_row(canvas, block["XM2cp"], y, "casc", "top",
                                      ("midp", "yp"), ("midn", "yn"), ["yn", "yp", "midn", "midp"])
    for side in ("p", "n"):
        x = spines.points["y" + side][0]
        spines.land("y" + side, x, strap_to(canvas, row, "y" + side, straps["y" + side], y0, x))
    bar_out(canvas, router, row, "casc", "p", "top")
    ring_tie(canvas, router, row, "vss")
    mid_x = {"p": -2.4, "n": 2.4}
    for side in ("p", "n"):
        x = mid_x[side]
        spines.land("mid" + side, x, strap_to(canvas, row, "mid" + side, straps["mid" + side], y0, x))
    y = row.box[3] + 1.5

    # Transconductors
    width, fingers = finger(block["XM2p"])
    length = block["XM2p"]["l"]
    islands = interdigitated(fingers, "vss", ("gatep", "midp"), ("gaten", "midn"))
    x0 = -row_width(islands, length, {"gatep": "both", "gaten": "both"}) / 2
    y0 = y + RING + RING_MARGIN + HEAD + HEAD_GAP
    straps = dict(zip(["midn", "vss", "midp"], bands(width, 3)))
    row = mos_row(canvas, x0, y0 + RISER, width, length, islands, {"gatep": "both", "gaten": "both"},
                  [(net, *band) for net, band in straps.items()], riser=RISER)
    y0 += RISER
    for side in ("p", "n"):
        x = mid_x[side]
        spines.land("mid" + side, x, strap_to(canvas, row, "mid" + side, straps["mid" + side], y0, x))
    bus_ties(canvas, row, straps["vss"], y0)
    ring_tie(canvas, router, row, "vss", ("top", "bottom"))

    # Both ends of every finger contacted: 8 um of unsilicided poly is
    # about 2.6 kohm, so one end alone would put some 40 ohm of gate
    # resistance in series with the noise-cancelling input.
    gates = {}
    for bar_side, first, second in (("top", "gatep", "gaten"), ("bottom", "gaten", "gatep")):
        for net, box in gate_straps(canvas, row, bar_side, first, second).items():
            side = net[-1]
            x = box[0] + 0.16 if side == "p" else box[2] - 0.16
            router.link("gatecs" + side, side, box[1], box[3], x)
            gates[(net, bar_side)] = (box[1], box[3])
    landings = []
    for side, gate, bar_side in (("p", "gatep", "top"), ("n", "gaten", "bottom")):
        device = block["XRbp"]
        rx = -CENTRE + 8.0 if side == "p" else CENTRE - 8.0 - device["w"]
        landings.append(bias_resistor(canvas, rx, gates[(gate, bar_side)], device, side, 1.0))
    (xa, ya), (xb, yb) = landings
    canvas.wire("met5", [(xa, ya), (xb, ya), (xb, yb)], 1.6)
    canvas.pin("met5", "vbcs", xa - 0.8, ya - 0.8, xa + 0.8, ya + 0.8)
    return row.box[3]


# ----------------------------------------------------------------------------
# Capacitor columns
# ----------------------------------------------------------------------------
def side_capacitor(canvas, router, side, y, device, top_net, bottom_net, top_at, bottom_at):
    """A MIM of a side column, linked on metal4 to its two trunks.

    top_at, bottom_at: lower edges of the 1.4 um links.
    """
    sign = SIGN[side]
    width, length = device["w"], device["l"]
    inner = CAP_EDGE + MIM_PLATE
    x = -inner - width if side == "p" else inner
    mim(canvas, x, y + MIM_PLATE, width, length)
    router.link(top_net, side, top_at, top_at + 1.4, sign * (inner + 0.5), "met4")
    start = bottom_tab(canvas, sign * CAP_EDGE, -sign, bottom_at, bottom_at + 1.4)
    router.link(bottom_net, side, bottom_at, bottom_at + 1.4, start, "met4")
    return y + length + 2 * MIM_PLATE + CAP_GAP


def draw_columns(canvas, router, blocks):
    """Capacitor columns, each capacitor linked near its nets' trunks."""
    cg, cs, cd = blocks["lna_cg"], blocks["lna_cs"], blocks["lna_cd"]
    for side in ("p", "n"):
        bias = ("casc", cs["XCc"]) if side == "p" else ("level", cd["XClev"])
        column = [
            (cs["XCc" + side], "gatecs" + side, "in" + side),
            (cg["XCg1" if side == "p" else "XCg2"], "gate", "vss"),
            (bias[1], bias[0], "vss"),
        ]
        y = 0.0
        for device, top_net, bottom_net in column:
            low, high = y + MIM_PLATE + 0.2, y + MIM_PLATE + device["l"] - 1.6
            ends = []
            for net in (top_net, bottom_net):
                span = router.spans.get((net, side), [low, high])
                avoid = (ends[0], ends[0] + 1.4) if ends else None
                ends.append(router.free(net, "met4", router.x(net, side), SIGN[side] * CAP_EDGE,
                                        (min(span) + max(span)) / 2, 1.4, low, high, avoid))
            y = side_capacitor(canvas, router, side, y, device, top_net, bottom_net, *ends)
    return y


# ----------------------------------------------------------------------------
# Bias dividers
# ----------------------------------------------------------------------------
def draw_dividers(canvas, router, blocks, y):
    """Cascode and follower level dividers as straight bars along the top edge.

    Each divider resistor is one bar, because every extra segment of a
    res_high_po adds its head resistance. The middle node sits under its
    trunk, the cascode's on the p side and the level's on the n side.
    """
    cs, cd = blocks["lna_cs"], blocks["lna_cd"]
    rows = ((cs["XRct"], cs["XRcb"], "casc", "p"), (cd["XRlt"], cd["XRlb"], "level", "n"))
    top, left, right = y, 0.0, 0.0
    for index, (upper, lower, middle, side) in enumerate(rows):
        width = upper["w"]
        row_y = y + index * (width + RES_SPACE)
        trunk = router.x(middle, side)
        lower_total = 2 * RES_HEAD + lower["l"]
        upper_total = 2 * RES_HEAD + upper["l"]
        if side == "p":
            lower_x = trunk - RES_HEAD / 2
            upper_x = lower_x - 1.0 - upper_total
        else:
            lower_x = trunk + RES_HEAD / 2 - lower_total
            upper_x = lower_x + lower_total + 1.0
        upper_heads = resistor(canvas, upper_x, row_y, width, upper["l"], True)
        lower_heads = resistor(canvas, lower_x, row_y, width, lower["l"], True)
        supply, upper_joint = (upper_heads[0], upper_heads[1]) if side == "p" else (upper_heads[1], upper_heads[0])
        lower_joint, ground = (lower_heads[0], lower_heads[1]) if side == "p" else (lower_heads[1], lower_heads[0])
        canvas.rect("met1", min(upper_joint[0], lower_joint[0]), row_y,
                    max(upper_joint[2], lower_joint[2]), row_y + width)
        canvas.stack(trunk - TRUNK_WIDTH / 2, row_y, trunk + TRUNK_WIDTH / 2, row_y + width, "met1", "met3")
        router.spans.setdefault((middle, side), []).extend([row_y, row_y + width])
        router.link("vdd", side, row_y, row_y + width, head_centre(supply))
        canvas.via(head_centre(supply), row_y + width / 2, "met1", "met2", 0.6, width)
        router.link("vss", OTHER[side], row_y, row_y + width, head_centre(ground))
        canvas.via(head_centre(ground), row_y + width / 2, "met1", "met2", 0.6, width)
        top = row_y + width
        left = min(left, upper_x, lower_x)
        right = max(right, upper_x + upper_total, lower_x + lower_total)
    resistor_cover(canvas, left, y, right, top)
    return top


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
PORTS = {("inp", "p"): "inp", ("inn", "n"): "inn", ("vdd", "p"): "vdd", ("vss", "p"): "vss"}


def draw_core(canvas, router):
    blocks = {name: read_block(name) for name in ("lna_cg", "lna_cs", "lna_cd", "lna_pd")}
    spines = Spines(canvas)
    y = draw_cg(canvas, router, spines, blocks["lna_cg"], 0.0) + 1.5
    pd = draw_pd(canvas, router, spines, blocks["lna_pd"], y)
    y, followers = draw_followers(canvas, router, spines, blocks["lna_cd"], pd)
    row, gates = draw_sinks(canvas, router, blocks, y + 1.5, followers)
    cy_top = draw_cy(canvas, blocks["lna_cd"], row, gates)
    centre_top = draw_cs(canvas, router, spines, blocks, cy_top + 2.0, cy_top)
    column_top = draw_columns(canvas, router, blocks)
    top = draw_dividers(canvas, router, blocks, max(centre_top, column_top) + 1.5)

    # The two level trunks meet above the dividers
    bridge = top + 1.5
    router.link("level", "p", bridge, bridge + 0.6, router.x("level", "p"))
    router.link("level", "n", bridge, bridge + 0.6, router.x("level", "p"))
    spines.finish()
    router.finish()
    for (net, side), name in PORTS.items():
        x1, y1, x2, _ = router.trunk(net, side)
        canvas.pin("met3", name, x1, y1, x2, y1 + 1.0)
    for side in ("p", "n"):
        x, y = followers["corridor" + side]
        canvas.pin("met4", "out" + side, x - 0.3, y + 1.0, x + 0.3, y + 2.0)


def main():
    canvas = Canvas("lna_core")
    router = Router(canvas)
    draw_core(canvas, router)
    os.makedirs(os.path.join("build", "layout"), exist_ok=True)
    layout.write(os.path.join("build", "layout", "lna_core.gds"))


if __name__ == "__main__":
    main()
