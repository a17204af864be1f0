# ============================================================================
# stage1_opamp.py : layout of the stage-one op-amp opamp_ln
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stage1_base import cut_array, label, new_layout, rect, via_stack  # noqa: E402

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

WIDTH      = 81.0     # cell width
CENTRE     = 40.5
FINGER_W   = 10.0     # every transistor finger
SD         = 0.29     # contacted source or drain between gates
ISLAND_GAP = 0.4      # diffusion break in the mirror rows
TAP_H      = 0.53     # tap strip height
TAP_GAP    = 0.7      # tap strip to diffusion, see below
BAND       = TAP_H + 2 * TAP_GAP + FINGER_W
BUS_GAP    = 0.4
STRIPE     = 1.5      # supply stripes on the cell sides

# gate head, measured out from the diffusion edge
# A poly contact must be 0.235 um from any p+ diffusion (licon.9 + psdm.5a),
# p-taps included, which sets the tap gap of the NMOS rows.
HEAD_CUT   = (0.245, 0.425) # licon, li and mcon
HEAD_BUS   = (0.19, 0.48)   # met1 gate bus
HEAD_NPC   = (0.15, 0.52)
HEAD_POLY  = 0.5
ENDCAP     = 0.13

# trunk centres (met2, 1 um wide) and the nets they carry
TRUNK = {
    "IB":   14.5,
    "s3":   CENTRE - 12,
    "INM":  CENTRE - 6,
    "d1":   CENTRE - 3,
    "tail": CENTRE,
    "x":    CENTRE + 3,
    "INP":  CENTRE + 6,
    "s4":   CENTRE + 12,
    "OUT":  66.5,
}
TRUNK_W = 1.0


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------

class Row:
    """Fingers of one row; islands are lists of gate nets and S/D nets.

    Gate nets are contacted on the sides given in `sides` (net -> "top",
    "bottom" or both). A gate named "dummy" is tied to the S/D net on its
    outer side, so that the extracted device has every terminal on one net.
    """

    def __init__(self, cell, x0, y0, length, islands, buses, sides,
                 pmos, lvt=False):
        self.cell, self.x0, self.y0, self.length = cell, x0, y0, length
        self.islands, self.buses, self.sides = islands, buses, sides
        self.pmos, self.lvt = pmos, lvt
        self.x1 = snap(x0 + row_length(islands, length))
        self.band = {}
        span = FINGER_W - 0.2 - BUS_GAP * (len(buses) - 1)
        height = snap(span / len(buses))
        for index, net in enumerate(buses):
            low = y0 + 0.1 + index * (height + BUS_GAP)
            self.band[net] = (low, low + height)
        top, bottom = y0 + FINGER_W, y0
        self.gate_bus = {
            "top":    (top + HEAD_BUS[0], top + HEAD_BUS[1]),
            "bottom": (bottom - HEAD_BUS[1], bottom - HEAD_BUS[0]),
        }
        self.draw()

    def head(self, side, a, b):
        """Span from a to b measured out of the diffusion on one side."""
        if side == "top":
            return self.y0 + FINGER_W + a, self.y0 + FINGER_W + b
        return self.y0 - b, self.y0 - a

    def draw(self):
        cell, y0, y1, length = self.cell, self.y0, self.y0 + FINGER_W, self.length
        gates = []      # (x, net, outer S/D x or None)
        x = self.x0

        # diffusion, contacts and source/drain straps
        for island_gates, island_sds in self.islands:
            start = x
            for index, net in enumerate(island_sds):
                self.contact_sd(x, net)
                x += SD
                if index < len(island_gates):
                    gate = island_gates[index]
                    outer = None
                    if gate == "dummy":
                        outer = x - SD if index == 0 else x + length
                    gates.append((x, gate, outer))
                    x += length
            rect(cell, "diff", start, y0, x, y1)
            x += ISLAND_GAP

        # gates and their contacts
        contacted = {"top": [], "bottom": []}
        for gx, net, outer in gates:
            sides = ("top",) if net == "dummy" else self.sides.get(net, ())
            ext_top = HEAD_POLY if "top" in sides else ENDCAP
            ext_bottom = HEAD_POLY if "bottom" in sides else ENDCAP
            rect(cell, "poly", gx, y0 - ext_bottom, gx + length, y1 + ext_top)
            for side in sides:
                low, high = self.head(side, *HEAD_CUT)
                cut_array(cell, "licon", gx + 0.08, low, gx + length - 0.08, high)
                if net == "dummy":
                    self.tie_dummy(gx, outer, side)
                else:
                    contacted[side].append(gx)
                    cut_array(cell, "mcon", gx + 0.08, low, gx + length - 0.08, high)

        for side, xs in contacted.items():
            if not xs:
                continue
            low, high = self.head(side, *HEAD_CUT)
            rect(cell, "li", min(xs), low, max(xs) + length, high)
            low, high = self.gate_bus[side]
            rect(cell, "met1", self.x0, low, self.x1, high)
        for side in ("top", "bottom"):
            if contacted[side] or (side == "top" and any(n == "dummy" for _, n, _ in gates)):
                low, high = self.head(side, *HEAD_NPC)
                rect(cell, "npc", self.x0, low, self.x1, high)

        # source and drain buses
        for net, (low, high) in self.band.items():
            rect(cell, "met1", self.x0, low, self.x1, high)

        # implants
        implant = "psdm" if self.pmos else "nsdm"
        rect(cell, implant, self.x0 - 0.13, y0 - 0.13, self.x1 + 0.13, y1 + 0.13)
        if self.lvt:
            rect(cell, "lvtn", self.x0 - 0.18, y0 - 0.18, self.x1 + 0.18, y1 + 0.18)

    def contact_sd(self, x, net):
        y0, y1 = self.y0, self.y0 + FINGER_W
        left, right = x + 0.055, x + 0.235
        cut_array(self.cell, "licon", left, y0 + 0.1, right, y1 - 0.1)
        rect(self.cell, "li", left, y0, right, y1)
        low, high = self.band[net]
        cut_array(self.cell, "mcon", left, low + 0.06, right, high - 0.06)

    def tie_dummy(self, gx, outer, side):
        """li from the dummy gate head to the S/D strip beside it."""
        low, high = self.head(side, *HEAD_CUT)
        strip = outer + 0.055
        rect(self.cell, "li", min(strip, gx), low, max(strip + 0.18, gx + self.length), high)
        if side == "top":
            rect(self.cell, "li", strip, self.y0 + FINGER_W - 0.1, strip + 0.18, high)
        else:
            rect(self.cell, "li", strip, low, strip + 0.18, self.y0 + 0.1)

    def extend(self, net, x_to):
        low, high = self.band[net]
        edge = self.x0 if x_to < self.x0 else self.x1
        rect(self.cell, "met1", min(x_to, edge), low, max(x_to, edge), high)


# ----------------------------------------------------------------------------
# Taps, resistors and vias
# ----------------------------------------------------------------------------

def tap_strip(cell, y, pmos_region):
    x0, x1 = 0.3, WIDTH - 0.3
    rect(cell, "tap", x0, y, x1, y + TAP_H)
    cut_array(cell, "licon", x0 + 0.12, y + 0.175, x1 - 0.12, y + TAP_H - 0.175)
    rect(cell, "li", x0, y, x1, y + TAP_H)
    cut_array(cell, "mcon", x0 + 0.2, y + 0.175, x1 - 0.2, y + TAP_H - 0.175)
    rect(cell, "met1", 0, y, WIDTH, y + TAP_H)
    rect(cell, "nsdm" if pmos_region else "psdm", x0 - 0.13, y - 0.13, x1 + 0.13, y + TAP_H + 0.13)


def poly_resistor(cell, xc, y0, body):
    """Vertical res_high_po, 1.41 um wide, heads as the kit draws them.

    Returns the li boxes of the bottom and top heads.
    """
    half, head = 0.705, 2.08
    top = y0 + body + 2 * head
    rect(cell, "poly", xc - half, y0, xc + half, top)
    rect(cell, "polyres", xc - half, y0 + head, xc + half, top - head)
    rect(cell, "psdm", xc - half - 0.11, y0 - 0.11, xc + half + 0.11, top + 0.11)
    rect(cell, "rpm", xc - half - 0.2, y0 - 0.2, xc + half + 0.2, top + 0.2)
    rect(cell, "npc", xc - half - 0.095, y0 - 0.095, xc + half + 0.095, top + 0.095)
    heads = []
    for low, high in ((y0, y0 + head + 0.08), (top - head - 0.08, top)):
        rect(cell, "li", xc - half, low, xc + half, high)
        heads.append((low, high))
    for low in (y0 + 0.08, top - head):
        for left in (xc - 0.45, xc + 0.26):
            rect(cell, "licon", left, low, left + 0.19, low + 2.0)
    return heads


def head_to_met1(cell, xc, low, high):
    cut_array(cell, "mcon", xc - 0.6, low + 0.1, xc + 0.6, high - 0.1)
    rect(cell, "met1", xc - 0.705, low, xc + 0.705, high)


def via1(cell, x1, y1, x2, y2):
    """via1 array where met1 and met2 overlap in the box."""
    width, height = x2 - x1, y2 - y1
    inset_x = 0.1 if width >= 0.35 else (width - 0.16) / 2
    inset_y = 0.1 if height >= 0.35 else (height - 0.16) / 2
    cut_array(cell, "via1", x1 + inset_x, y1 + inset_y, x2 - inset_x, y2 - inset_y)


def trunk(cell, net, y1, y2):
    xc = TRUNK[net]
    rect(cell, "met2", xc - TRUNK_W / 2, y1, xc + TRUNK_W / 2, y2)


def trunk_via(cell, net, low, high):
    xc = TRUNK[net]
    via1(cell, xc - TRUNK_W / 2, low, xc + TRUNK_W / 2, high)


# ----------------------------------------------------------------------------
# Device patterns
# ----------------------------------------------------------------------------

def pair_islands(order):
    """Input pair row: one island, shared tail, dummies at both ends."""
    drain = {"A": "d1", "B": "x"}
    gate = {"A": "INM", "B": "INP"}
    gates, sds = ["dummy"], ["tail", "tail"]
    for unit in order:
        gates += [gate[unit]] * 2
        sds += [drain[unit], "tail"]
    gates.append("dummy")
    sds.append("tail")
    return [(gates, sds)]


def mirror_islands(order):
    """Mirror row: one island per run of equal units, dummies at the ends."""
    drain = {"A": "d1", "B": "x"}
    source = {"A": "s3", "B": "s4"}
    runs = []
    for unit in order:
        if runs and runs[-1][0] == unit:
            runs[-1][1] += 1
        else:
            runs.append([unit, 1])
    islands = []
    for index, (unit, count) in enumerate(runs):
        gates, sds = [], [source[unit]]
        for _ in range(count):
            gates += ["d1", "d1"]
            sds += [drain[unit], source[unit]]
        if index == 0:
            gates.insert(0, "dummy")
            sds.insert(0, source[unit])
        if index == len(runs) - 1:
            gates.append("dummy")
            sds.append(source[unit])
        islands.append((gates, sds))
    return islands


def alternating(count, source, drain):
    sds = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return [(["g"] * count, sds)]


def row_length(islands, length):
    return sum(len(g) * (length + SD) + SD for g, _ in islands) \
        + ISLAND_GAP * (len(islands) - 1)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw_opamp(layout):
    cell = layout.create_cell("opamp_ln")

    # band origins: tap strip at the bottom of each band
    taps = [1.2 + k * BAND for k in range(5)]            # mirror, p-taps
    well_bottom = taps[4] + TAP_H + 0.45
    ntap0 = well_bottom + 0.4
    pmos_taps = [ntap0 + k * BAND for k in range(8)]     # M6, MT, five pair rows
    height = snap(pmos_taps[7] + TAP_H + 1.97)

    def diff_y(tap_y):
        return snap(tap_y + TAP_H + TAP_GAP)

    # supply rails, stripes and wells
    rect(cell, "met1", 0, 0, WIDTH, taps[0] + TAP_H)
    rect(cell, "met1", 0, pmos_taps[7], WIDTH, height)
    for x in (0, WIDTH - STRIPE):
        rect(cell, "met1", x, 0, x + STRIPE, taps[4] + TAP_H)
        rect(cell, "met1", x, ntap0, x + STRIPE, height)
    rect(cell, "nwell", 0, well_bottom, WIDTH, height)
    for y in taps:
        tap_strip(cell, y, False)
    for y in pmos_taps:
        tap_strip(cell, y, True)
    label(cell, "met1", "VSS", CENTRE, 0.6)
    label(cell, "met1", "VDD", CENTRE, height - 0.8)

    # mirror M3/M4, lvt, common centroid with end dummies
    mirror = []
    for k in range(4):
        islands = mirror_islands("ABBA" * 4 if k % 2 == 0 else "BAAB" * 4)
        x0 = snap(CENTRE - row_length(islands, 1.0) / 2)
        mirror.append(Row(cell, x0, diff_y(taps[k]), 1.0, islands,
                          ["s3", "d1", "x", "s4"], {"d1": ("top", "bottom")}, pmos=False, lvt=True))

    # output stage M5, lvt, beside the second mirror row
    m5_x0 = 70.5
    m5 = Row(cell, m5_x0, diff_y(taps[1]), 0.5, alternating(4, "VSS", "OUT"),
             ["OUT", "VSS"], {"g": ("top",)}, pmos=False, lvt=True)
    m5.extend("VSS", WIDTH)
    m5.extend("OUT", TRUNK["OUT"] - TRUNK_W / 2)

    # M6 and tail MT
    m6_islands = alternating(20, "VDD", "OUT")
    m6 = Row(cell, snap(CENTRE - row_length(m6_islands, 1.0) / 2), diff_y(pmos_taps[0]), 1.0,
             m6_islands, ["OUT", "VDD"], {"g": ("top",)}, pmos=True)
    m6.extend("VDD", 0)
    m6.extend("VDD", WIDTH)
    m6.extend("OUT", TRUNK["OUT"] + TRUNK_W / 2)
    low, high = m6.gate_bus["top"]
    rect(cell, "met1", TRUNK["IB"] - TRUNK_W / 2, low, m6.x0, high)

    mt_islands = alternating(58, "VDD", "tail")
    mt = Row(cell, snap(CENTRE - row_length(mt_islands, 1.0) / 2), diff_y(pmos_taps[1]), 1.0,
             mt_islands, ["VDD", "tail"], {"g": ("bottom",)}, pmos=True)
    mt.extend("VDD", 0)
    mt.extend("VDD", WIDTH)

    # input pair M1/M2, common centroid with end dummies
    pair = []
    for k in range(5):
        islands = pair_islands("ABBA" * 5 if k % 2 == 0 else "BAAB" * 5)
        x0 = snap(CENTRE - row_length(islands, 1.5) / 2)
        pair.append(Row(cell, x0, diff_y(pmos_taps[2 + k]), 1.5, islands,
                        ["d1", "tail", "x"], {"INM": ("top",), "INP": ("bottom",)},
                        pmos=True, lvt=True))

    # degeneration R3/R4 below the first mirror row
    res_y0 = taps[0] + TAP_H + 0.77
    connections = []
    for net, xc in (("s3", 8.0), ("s4", WIDTH - 8.0)):
        bottom, top = poly_resistor(cell, xc, res_y0, 2.22)
        rect(cell, "li", xc - 0.705, taps[0], xc + 0.705, bottom[1])
        head_to_met1(cell, xc, *top)
        mirror[0].extend(net, xc - 0.705 if xc < CENTRE else xc + 0.705)
        connections.append((xc, top, mirror[0].band[net]))

    # nulling resistor RZ beside the second mirror row
    rz_x = 8.0
    bottom, top = poly_resistor(cell, rz_x, taps[1] + TAP_H + 0.77, 3.145)
    head_to_met1(cell, rz_x, *top)
    head_to_met1(cell, rz_x, *bottom)
    mirror[1].extend("x", rz_x - 0.705)
    connections.append((rz_x, top, mirror[1].band["x"]))
    # The z via stack stays outside the cap, with its met3 1.34 um or more
    # from capm (Magic's capm.11) and 1.2 um from the bottom plate.
    z_low, z_high = bottom[0] + 0.2, bottom[1] - 0.2
    rect(cell, "met1", 1.9, z_low, rz_x, z_high)
    via_stack(cell, "met1", "met4", 1.9, z_low, 3.7, z_high)

    # head to bus stubs on met2
    for xc, (low, high), (bus_low, bus_high) in connections:
        rect(cell, "met2", xc - 0.5, min(low, bus_low), xc + 0.5, max(high, bus_high))
        via1(cell, xc - 0.5, low, xc + 0.5, high)
        # Two overlapping via arrays merge into cuts longer than 0.15 um.
        if bus_high < low or bus_low > high:
            via1(cell, xc - 0.5, bus_low, xc + 0.5, bus_high)

    # M5 gate from the x bus of the second mirror row
    stub = (68.2, 68.8)
    mirror[1].extend("x", stub[1])
    gate_low, gate_high = m5.gate_bus["top"]
    rect(cell, "met1", stub[0], gate_low, m5.x0, gate_high)
    x_low, x_high = mirror[1].band["x"]
    rect(cell, "met2", stub[0], x_low, stub[1], gate_high)
    via1(cell, stub[0], x_low, stub[1], x_high)
    via1(cell, stub[0], gate_low, stub[1], gate_high)

    # trunks
    def connect(net, row, side=None):
        low, high = row.gate_bus[side] if side else row.band[net]
        trunk_via(cell, net, low, high)
        return low, high

    spans = {}
    for row in mirror + pair:
        for net in row.buses:
            if net in TRUNK:
                spans.setdefault(net, []).append(connect(net, row))
    for row in mirror:
        for side in ("top", "bottom"):
            spans["d1"].append(connect("d1", row, side))
    for row in pair:
        spans.setdefault("INM", []).append(connect("INM", row, "top"))
        spans.setdefault("INP", []).append(connect("INP", row, "bottom"))
    spans["tail"].append(connect("tail", mt))
    spans["IB"] = [connect("IB", mt, "bottom"), connect("IB", m6, "top")]
    spans["OUT"] = [connect("OUT", m6), connect("OUT", m5)]
    for net, boxes in spans.items():
        low = min(b[0] for b in boxes)
        high = max(b[1] for b in boxes)
        if net in ("INM", "INP", "IB", "OUT"):
            low = 0.0
        trunk(cell, net, low - (0.1 if low > 0 else 0), high + 0.1)
    for net in ("INP", "INM", "IB", "OUT"):
        label(cell, "met2", net, TRUNK[net], 0.5)

    # Miller capacitor over the lower half, bottom plate OUT on met3
    cap = (5.22, 3.14, 5.22 + 70.56, 3.14 + 70.56)
    rect(cell, "met3", cap[0] - 0.14, cap[1] - 0.14, cap[2] + 0.14, cap[3] + 0.14)
    rect(cell, "capm", *cap)
    rect(cell, "met4", *cap)
    cut_array(cell, "via3", cap[0] + 0.2, cap[1] + 0.2, cap[2] - 0.2, cap[3] - 0.2)
    out_x = TRUNK["OUT"]
    rect(cell, "met3", out_x - 0.7, 1.0, out_x + 0.7, cap[1])
    cut_array(cell, "via2", out_x - 0.4, 1.1, out_x + 0.4, 2.5)
    rect(cell, "met4", 1.9, z_low, cap[0] + 0.5, z_high)

    return cell


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = new_layout()
    top = draw_opamp(layout)
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    path = os.path.join(root, "build", "gds", "opamp_ln.gds")
    layout.write(path)
    box = top.dbbox()
    print(f"{path}: {box.width():.3f} x {box.height():.3f} um, origin ({box.left:.3f}, {box.bottom:.3f})")
