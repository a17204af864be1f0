# ============================================================================
# stage1_network.py : stage-one feedback network, Cf Cg R1 R1s S1
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stage1_base import cut_array, label, new_layout, rect, via_stack

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------

UNIT         = 17.52    # MIM unit side, 0.626 pF
ROW_PITCH    = 19.70
STRAP        = 1.00     # plate strap width
BUS          = 0.80     # channel bus width
BUS_PITCH    = 1.40

STRIPS       = 48       # R1 strips per side
STRIP_LENGTH = 250.26
STRIP_PITCH  = 0.83
R1S_LENGTH   = 21.10
LEVEL_PITCH  = 0.70
GRID         = 0.005


def snap(value):
    return round(value / GRID) * GRID


# Cap columns, left half: capm x ranges and the bus centres of each channel.
# Every bus keeps 1.5 um from the nearest capm, because met3 of another net
# must clear a capm by 1.34 um.
COLUMN_B = (snap(-9.0 - UNIT), -9.0)
COLUMN_A = (snap(COLUMN_B[0] - 8.0 - UNIT), snap(COLUMN_B[0] - 8.0))
COLUMN_D = (snap(COLUMN_A[0] - 6.6 - UNIT), snap(COLUMN_A[0] - 6.6))


def channel(edge, nets):
    return {net: snap(edge + 1.9 + BUS_PITCH * index) for index, net in enumerate(nets)}


AXIS_BUSES  = {"VMP": -2.90, "FBP": -4.30, "VMN": -5.70, "FBN": -7.10}
INNER_BUSES = channel(COLUMN_A[1], ["FBN", "FBP", "VMP", "VMN"])
OUTER_BUSES = channel(COLUMN_D[1], ["VSS", "VMN", "VMP"])

# Unit roles by row (0 at the bottom), left half; None is a dummy. The right
# half mirrors them with P and N exchanged. CgP has its top plate on VMP.
ROLES_B = ["CfP", "CfN", "CgP", "CgN", "CgP", "CfN", "CfP"]
ROLES_A = ["CfN", "CfP", "CgN", None, "CgN", "CfP", "CfN"]
PLATES = {            # (top plate, bottom plate)
    "CfP": ("VMP", "FBP"),
    "CfN": ("VMN", "FBN"),
    "CgP": ("VMP", "VMN"),
    "CgN": ("VMN", "VMP"),
}

# Side trunks, left half, from the array outwards
CAP_RING = snap(COLUMN_D[0] - 2.8)
TRUNKS = {net: snap(CAP_RING - 1.5 - BUS_PITCH * index)
          for index, net in enumerate(["VMP", "FBP", "FBN", "VSS"])}
EDGE = snap(TRUNKS["VSS"] - BUS / 2)

# Header tracks: left-half net on each track; the right half carries the
# mirror net, and the pairs cross at the axis.
TRACKS = ["VMP", "VMN", "FBP", "FBN"]

SWAP = {"VMP": "VMN", "VMN": "VMP", "FBP": "FBN", "FBN": "FBP", "VSS": "VSS"}


# ----------------------------------------------------------------------------
# Mirrored drawing
# ----------------------------------------------------------------------------

# A box that straddles the axis symmetrically is drawn once.

def both(cell, name, x1, y1, x2, y2):
    rect(cell, name, x1, y1, x2, y2)
    if abs(x1 + x2) > 1e-6:
        rect(cell, name, -x1, y1, -x2, y2)


def both_stack(cell, bottom, top, x1, y1, x2, y2):
    via_stack(cell, bottom, top, x1, y1, x2, y2)
    if abs(x1 + x2) > 1e-6:
        via_stack(cell, bottom, top, -x1, y1, -x2, y2)


def both_cuts(cell, cut, x1, y1, x2, y2):
    cut_array(cell, cut, x1, y1, x2, y2)
    if abs(x1 + x2) > 1e-6:
        cut_array(cell, cut, -x2, y1, -x1, y2)


def tap_strip(cell, x1, y1, x2, y2, metal=True):
    """Substrate tap with licons and li, optionally strapped in met1."""
    both(cell, "tap", x1, y1, x2, y2)
    both(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    both_cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    both(cell, "li", x1, y1, x2, y2)
    if metal:
        both_cuts(cell, "mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        both(cell, "met1", x1, y1, x2, y2)


def tap_ring(cell, left, bottom, top, width=0.6):
    """Tap ring symmetric about the axis, outer left edge at left."""
    tap_strip(cell, left, bottom, left + width, top)
    tap_strip(cell, left + width, bottom, -(left + width), bottom + width)
    tap_strip(cell, left + width, top - width, -(left + width), top)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def poly_resistor(cell, x, y0, y1):
    """res_high_po 0.35 strip, body y0..y1, contact heads as the kit draws them.

    Implants (rpm, psdm, npc) are drawn by the caller over whole arrays.
    """
    rect(cell, "poly", x - 0.175, y0 - 2.08, x + 0.175, y1 + 2.08)
    rect(cell, "polyres", x - 0.175, y0, x + 0.175, y1)
    for sign, edge in ((-1, y0), (1, y1)):
        far = edge + sign * 2.0
        rect(cell, "licon", x - 0.095, edge, x + 0.095, far)
        rect(cell, "li", x - 0.175, edge - sign * 0.08, x + 0.175, edge + sign * 2.08)
        for index in range(6):
            near = edge + sign * (0.015 + 0.36 * index)
            rect(cell, "mcon", x - 0.085, near, x + 0.085, near + sign * 0.17)
        rect(cell, "met1", x - 0.16, edge - sign * 0.055, x + 0.16, edge + sign * 2.05)


def resistor_implants(cell, x1, x2, y0, y1):
    """rpm, psdm and npc over strips centred from x1 to x2, body y0..y1."""
    rect(cell, "rpm", x1 - 0.635, y0 - 2.28, x2 + 0.635, y1 + 2.28)
    rect(cell, "psdm", x1 - 0.285, y0 - 2.19, x2 + 0.285, y1 + 2.19)
    rect(cell, "npc", x1 - 0.27, y0 - 2.175, x2 + 0.27, y1 + 2.175)


def switch(cell, x, y):
    """nfet_01v8 w=2.8 l=0.15, gate along y at x, diffusion from y; gate contact below."""
    rect(cell, "diff", x - 0.365, y, x + 0.365, y + 2.8)
    rect(cell, "nsdm", x - 0.49, y - 0.125, x + 0.49, y + 2.925)
    rect(cell, "poly", x - 0.075, y - 0.11, x + 0.075, y + 2.93)
    rect(cell, "poly", x - 0.165, y - 0.44, x + 0.165, y - 0.11)
    rect(cell, "npc", x - 0.185, y - 0.46, x + 0.185, y - 0.09)
    rect(cell, "licon", x - 0.085, y - 0.36, x + 0.085, y - 0.19)
    rect(cell, "li", x - 0.165, y - 0.36, x + 0.165, y - 0.19)
    rect(cell, "mcon", x - 0.085, y - 0.36, x + 0.085, y - 0.19)
    for side in (-1, 1):
        inner, outer = sorted((x + side * 0.135, x + side * 0.305))
        for index in range(8):
            bottom = y + 0.085 + 0.34 * index
            rect(cell, "licon", inner, bottom, outer, bottom + 0.17)


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

def mim_unit(cell, x1, y1):
    """Unit MIM, top plate contacted along both sides; returns the capm box.

    Magic extracts met4 over capm as met4-to-met3 wiring on top of the
    device (about 35 fF per unit for a full sheet), although capm shields
    it, so the top plate gets two met4 bars only.
    """
    x2, y2 = x1 + UNIT, y1 + UNIT
    rect(cell, "capm", x1, y1, x2, y2)
    rect(cell, "met3", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    for left in (x1 + 0.075, x2 - 1.075):
        rect(cell, "met4", left, y1 + 0.075, left + 1.0, y2 - 0.075)
        cut_array(cell, "via3", left + 0.065, y1 + 0.14, left + 0.935, y2 - 0.14)
    return x1, y1, x2, y2


def dummy_tie(cell, box, side, reach):
    """Join a dummy's plates beside it and run its met3 out to x = reach."""
    x1, y1, x2, y2 = box
    middle = (y1 + y2) / 2
    edge = x2 if side > 0 else x1
    rect(cell, "met3", edge, middle - STRAP / 2, reach, middle + STRAP / 2)
    rect(cell, "met4", edge - side * 0.1, middle - STRAP / 2, edge + side * 1.2, middle + STRAP / 2)
    cut_array(cell, "via3", edge + side * 0.5, middle - 0.4, edge + side * 1.1, middle + 0.4)


def bus_drop(cell, x, y, top_metal):
    """Via stack from a strap on top_metal down to the met2 bus at x."""
    via_stack(cell, "met2", top_metal, x - BUS / 2, y - STRAP / 2, x + BUS / 2, y + STRAP / 2)


def draw_capacitors(cell, y_base):
    """Both halves of the array; returns the row centres and the capm y extent."""
    rows = len(ROLES_B)
    centres = [y_base + (row + 1) * ROW_PITCH for row in range(-1, rows + 1)]
    columns = {"D": COLUMN_D, "A": COLUMN_A, "B": COLUMN_B}
    for mirror in (1, -1):
        for index, centre in enumerate(centres):
            row = index - 1
            for column, (left, right) in columns.items():
                x1 = left if mirror > 0 else -right
                box = mim_unit(cell, x1, centre - UNIT / 2)
                role = None
                if column == "A" and 0 <= row < rows:
                    role = ROLES_A[row]
                if column == "B" and 0 <= row < rows:
                    role = ROLES_B[row]
                dummy_row = row < 0 or row >= rows

                # dummies
                if role is None:
                    if dummy_row:
                        reach = box[2] + 0.2 if mirror > 0 else box[0] - 0.2
                        dummy_tie(cell, box, mirror, reach)
                    elif column == "D":
                        reach = mirror * (OUTER_BUSES["VSS"] + BUS / 2)
                        dummy_tie(cell, box, mirror, reach)
                    else:
                        reach = mirror * (OUTER_BUSES["VSS"] - BUS / 2)
                        dummy_tie(cell, box, -mirror, reach)
                    continue

                # the right half reaches the mirror bus of the left-half net
                top, bottom = PLATES[role]
                if column == "A":
                    top_bus = mirror * OUTER_BUSES[top]
                    bottom_bus = mirror * INNER_BUSES[bottom]
                else:
                    top_bus = mirror * INNER_BUSES[top]
                    bottom_bus = mirror * AXIS_BUSES[bottom]
                outer = box[0] if mirror > 0 else box[2]
                inner = box[2] if mirror > 0 else box[0]

                # top plate strap, met4 outwards
                y_top = centre + 2.0
                far = top_bus - mirror * BUS / 2
                rect(cell, "met4", outer + mirror * 0.1, y_top - STRAP / 2, far, y_top + STRAP / 2)
                bus_drop(cell, top_bus, y_top, "met4")

                # bottom plate strap, met3 inwards
                y_bottom = centre - 2.0
                far = bottom_bus + mirror * BUS / 2
                rect(cell, "met3", inner, y_bottom - STRAP / 2, far, y_bottom + STRAP / 2)
                bus_drop(cell, bottom_bus, y_bottom, "met3")

    # dummy row bridges across every channel
    for centre in (centres[0], centres[-1]):
        rect(cell, "met3", COLUMN_D[0], centre - STRAP / 2, -COLUMN_D[0], centre + STRAP / 2)

    low = centres[0] - UNIT / 2
    high = centres[-1] + UNIT / 2
    return centres, low, high


# ----------------------------------------------------------------------------
# R1 strips and their joins
# ----------------------------------------------------------------------------

def strip_x(position):
    return snap((position - (2 * STRIPS - 1) / 2) * STRIP_PITCH)


def assign_levels(joins):
    """Greedy met2 levels for (P join, N join) pairs; a mirrored pair shares a level."""
    levels = []   # list of lists of (x1, x2)

    def fits(level, span):
        return all(span[1] + 0.5 < other[0] or other[1] + 0.5 < span[0] for other in level)

    placed = []
    for p_join, n_join in joins:
        spans = [(strip_x(min(j)), strip_x(max(j))) for j in (p_join, n_join)]
        crossing = not (spans[0][1] + 0.5 < spans[1][0] or spans[1][1] + 0.5 < spans[0][0])
        chosen = []
        if not crossing:
            level = 0
            while True:
                while level >= len(levels):
                    levels.append([])
                if fits(levels[level], spans[0]) and fits(levels[level], spans[1]):
                    break
                level += 1
            chosen = [level, level]
        else:
            # The pair that crosses the axis cannot mirror; it takes two levels.
            for span in spans:
                level = 0
                while True:
                    while level >= len(levels):
                        levels.append([])
                    if fits(levels[level], span) and level not in chosen:
                        break
                    level += 1
                chosen.append(level)
        for span, level in zip(spans, chosen):
            levels[level].append(span)
        placed.append((p_join, chosen[0]))
        placed.append((n_join, chosen[1]))
    return placed, len(levels)


def r1_joins():
    """Series joins of both chains, split by end; P uses even positions."""
    top, bottom = [], []
    for step in range(STRIPS - 1):
        p_join = (2 * step, 2 * step + 2)
        n_join = tuple(2 * STRIPS - 1 - p for p in p_join)
        (bottom if step % 2 == 0 else top).append((p_join, n_join))
    return top, bottom


def draw_r1(cell, y_floor):
    """Both R1 chains with edge dummies; returns the ring top, exit ys and ring box."""
    top_joins, bottom_joins = r1_joins()
    top_placed, top_levels = assign_levels(top_joins)
    bottom_placed, bottom_levels = assign_levels(bottom_joins)

    ring_bottom = y_floor
    y0 = ring_bottom + 0.6 + 1.0 + 0.16 + (bottom_levels - 1) * LEVEL_PITCH + 0.5 + 2.08
    y1 = y0 + STRIP_LENGTH
    first = strip_x(-2)
    last = strip_x(2 * STRIPS + 1)

    for position in range(-2, 2 * STRIPS + 2):
        poly_resistor(cell, strip_x(position), y0, y1)
    resistor_implants(cell, first, last, y0, y1)

    # joins
    for placed, sign, edge in ((top_placed, 1, y1), (bottom_placed, -1, y0)):
        for (a, b), level in placed:
            y = edge + sign * (2.08 + 0.5 + level * LEVEL_PITCH)
            for position in (a, b):
                x = strip_x(position)
                rect(cell, "met1", x - 0.16, edge + sign * 2.0, x + 0.16, y + sign * 0.16)
                rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            left, right = sorted((strip_x(a), strip_x(b)))
            rect(cell, "met2", left - 0.16, y - 0.16, right + 0.16, y + 0.16)

    # chain ends: outer strip to its VM trunk, next strip across to the far FB trunk
    top_of_levels = y1 + 2.08 + 0.5 + (top_levels - 1) * LEVEL_PITCH + 0.16
    exits = (snap(top_of_levels + 0.8), snap(top_of_levels + 1.8))
    for position, y, net in ((0, exits[0], "VMP"), (1, exits[1], "FBN")):
        x = strip_x(position)
        both(cell, "met1", x - 0.16, y1 + 2.0, x + 0.16, y + 0.2)
        both_stack(cell, "met1", "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        trunk = TRUNKS[net]
        both(cell, "met3", trunk - BUS / 2, y - 0.25, x + 0.2, y + 0.25)
        both_cuts(cell, "via2", trunk - BUS / 2 + 0.085, y - 0.25 + 0.065,
                  trunk + BUS / 2 - 0.085, y + 0.25 - 0.065)

    # edge dummies: heads to the ring on li
    ring_left = snap(first - 0.635 - 1.6 - 0.6)
    for edge, sign in ((y0, -1), (y1, 1)):
        both(cell, "li", ring_left, edge - sign * 0.08, strip_x(-1) + 0.175, edge + sign * 2.08)

    ring_top = snap(exits[1] + 0.25 + 1.2 + 0.6)
    tap_ring(cell, ring_left, ring_bottom, ring_top)
    return ring_top, exits, (ring_left, ring_bottom, ring_top)


# ----------------------------------------------------------------------------
# Switches, speed-up resistors, SU
# ----------------------------------------------------------------------------

GATE_X = -5.50
DIFF_Y = 5.00
R1S_X = GATE_X + 0.22
SHIELD = (-1.90, -1.30)
RAIL_TOP = 2.00


def draw_switches(cell):
    """S1 and R1s of both sides about the axis, SU and its shield; returns y top."""
    for mirror in (1, -1):
        switch(cell, mirror * GATE_X, DIFF_Y)
    y_low = DIFF_Y + 2.8 + 1.6
    y_high = y_low + 2 * 2.08 + R1S_LENGTH
    for mirror in (1, -1):
        x = mirror * R1S_X
        poly_resistor(cell, x, y_low + 2.08, y_high - 2.08)
        resistor_implants(cell, x, x, y_low + 2.08, y_high - 2.08)

    # SW: inner drain up to the R1s head
    both(cell, "li", GATE_X + 0.135, DIFF_Y - 0.02, GATE_X + 0.305, y_low + 0.1)

    # VM: outer source up to a stack, met3 to the VM trunk
    vm_y = DIFF_Y + 2.8 + 0.2
    both(cell, "li", GATE_X - 0.305, DIFF_Y - 0.02, GATE_X - 0.135, vm_y + 0.4)
    both_stack(cell, "li", "met3", GATE_X - 0.6, vm_y, GATE_X - 0.2, vm_y + 0.4)
    both(cell, "met3", TRUNKS["VMP"] - BUS / 2, vm_y, GATE_X - 0.2, vm_y + 0.4)
    both_cuts(cell, "via2", TRUNKS["VMP"] - 0.315, vm_y + 0.065, TRUNKS["VMP"] + 0.315, vm_y + 0.335)

    # FB: R1s top head to the FB trunk
    fb_y = y_high + 0.1
    both(cell, "met1", R1S_X - 0.16, y_high - 2.1, R1S_X + 0.16, fb_y + 0.4)
    both_stack(cell, "met1", "met3", R1S_X - 0.2, fb_y, R1S_X + 0.2, fb_y + 0.4)
    both(cell, "met3", TRUNKS["FBP"] - BUS / 2, fb_y, R1S_X + 0.2, fb_y + 0.4)
    both_cuts(cell, "via2", TRUNKS["FBP"] - 0.315, fb_y + 0.065, TRUNKS["FBP"] + 0.315, fb_y + 0.335)

    # SU: pin on the axis, one met1 bar to both gates
    bar = (DIFF_Y - 0.55, DIFF_Y - 0.15)
    rect(cell, "met2", -0.6, 0.0, 0.6, bar[1])
    rect(cell, "met1", GATE_X - 0.165, bar[0], -GATE_X + 0.165, bar[1])
    cut_array(cell, "via1", -0.4, bar[0] + 0.085, 0.4, bar[1] - 0.085)

    # SU shield: met2 walls on the rail, met3 roof
    shield_top = DIFF_Y + 4.0
    both(cell, "met2", SHIELD[0], 0.0, SHIELD[1], shield_top)
    both_cuts(cell, "via1", SHIELD[0] + 0.085, 0.4, SHIELD[1] - 0.085, RAIL_TOP - 0.4)
    rect(cell, "met3", SHIELD[0], RAIL_TOP + 0.5, -SHIELD[0], shield_top)
    both_cuts(cell, "via2", SHIELD[0] + 0.085, RAIL_TOP + 0.6, SHIELD[1] - 0.085, shield_top - 0.1)

    # device taps from the rail up past R1s
    tap_strip(cell, GATE_X - 1.8, 1.5, GATE_X - 1.3, y_high, metal=False)
    tap_strip(cell, GATE_X + 1.3, 1.5, GATE_X + 1.8, y_high, metal=False)
    return fb_y + 0.4


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw_network(layout):
    cell = layout.create_cell("stage1_network")

    # VSS rail with its tap row
    rect(cell, "met1", EDGE, 0.0, -EDGE, RAIL_TOP)
    tap_strip(cell, EDGE + 0.5, 0.5, 0.0, 1.5)
    switches_top = draw_switches(cell)

    # R1
    r1_top, exits, r1_ring = draw_r1(cell, snap(switches_top + 1.8))

    # capacitor array and its ring
    cap_ring_bottom = snap(r1_top + 2.0)
    y_base = snap(cap_ring_bottom + 0.6 + 2.0 + 0.2 + UNIT / 2)
    centres, low, high = draw_capacitors(cell, y_base)
    cap_ring_top = snap(high + 0.2 + 2.0 + 0.6)
    tap_ring(cell, CAP_RING, cap_ring_bottom, cap_ring_top)

    # header tracks, crossing at the axis
    tracks = {net: cap_ring_top + 2.0 + 2.0 * index for index, net in enumerate(TRACKS)}
    cell_top = tracks[TRACKS[-1]] + 2.5
    bus_bottom = centres[1] - 2.0 - STRAP / 2
    ends = {"VMP": TRUNKS["VMP"], "VMN": OUTER_BUSES["VMN"],
            "FBP": TRUNKS["FBP"], "FBN": TRUNKS["FBN"]}
    for net, y in tracks.items():
        both(cell, "met3", ends[net] - BUS / 2, y - 0.5, -1.0, y + 0.5)
    # VMN and FBN take met4 over the crossing, the one place where the two
    # halves differ besides the R1 join that crosses the axis.
    for low_net, high_net in (("VMP", "VMN"), ("FBP", "FBN")):
        low_y, high_y = tracks[low_net], tracks[high_net]
        rect(cell, "met3", -1.0, low_y - 0.5, 0.5, low_y + 0.5)
        rect(cell, "met3", -0.5, low_y - 0.5, 0.5, high_y + 0.5)
        rect(cell, "met3", -0.5, high_y - 0.5, 1.0, high_y + 0.5)
        rect(cell, "met4", -1.9, high_y - 0.5, 1.9, high_y + 0.5)
        rect(cell, "met4", 1.1, low_y - 0.5, 1.9, high_y + 0.5)
        cut_array(cell, "via3", -1.9 + 0.09, high_y - 0.4, -1.1 - 0.09, high_y + 0.4)
        cut_array(cell, "via3", 1.1 + 0.09, low_y - 0.4, 1.9 - 0.09, low_y + 0.4)

    # channel buses up to their tracks
    for group in (AXIS_BUSES, INNER_BUSES):
        for net, x in group.items():
            both(cell, "met2", x - BUS / 2, bus_bottom, x + BUS / 2, tracks[net] + 0.5)
            both_stack(cell, "met2", "met3", x - BUS / 2, tracks[net] - 0.5, x + BUS / 2, tracks[net] + 0.5)
    for net, x in OUTER_BUSES.items():
        if net == "VSS":
            both(cell, "met2", x - BUS / 2, centres[0] - STRAP / 2, x + BUS / 2, centres[-1] + STRAP / 2)
            for centre in centres:
                both_cuts(cell, "via2", x - 0.315, centre - 0.4, x + 0.315, centre + 0.4)
            continue
        both(cell, "met2", x - BUS / 2, bus_bottom, x + BUS / 2, tracks[net] + 0.5)
        both_stack(cell, "met2", "met3", x - BUS / 2, tracks[net] - 0.5, x + BUS / 2, tracks[net] + 0.5)

    # side trunks
    trunk_bottom = {"VMP": DIFF_Y + 3.0, "FBP": switches_top - 0.4,
                    "FBN": exits[1] - 0.25, "VSS": 0.0}
    for net, x in TRUNKS.items():
        top = tracks[net] + 0.5 if net != "VSS" else centres[0] + STRAP / 2
        both(cell, "met2", x - BUS / 2, trunk_bottom[net], x + BUS / 2, top)
        if net != "VSS":
            both_stack(cell, "met2", "met3", x - BUS / 2, tracks[net] - 0.5, x + BUS / 2, tracks[net] + 0.5)

    # VSS: trunk to rail, rings and dummy ring
    vss = TRUNKS["VSS"]
    both_cuts(cell, "via1", vss - 0.315, 0.4, vss + 0.315, RAIL_TOP - 0.4)
    both(cell, "met3", EDGE, centres[0] - STRAP / 2, COLUMN_D[0], centres[0] + STRAP / 2)
    both_cuts(cell, "via2", vss - 0.315, centres[0] - 0.4, vss + 0.315, centres[0] + 0.4)
    for ring_x, y in ((r1_ring[0], r1_ring[1] + 0.3), (CAP_RING, cap_ring_bottom + 0.3)):
        both(cell, "met1", EDGE, y - 0.3, ring_x + 0.6, y + 0.3)
        both_cuts(cell, "via1", vss - 0.315, y - 0.215, vss + 0.315, y + 0.215)

    # pins
    pins = {"VMP": (COLUMN_B[0] + COLUMN_B[1]) / 2, "FBP": (COLUMN_A[0] + COLUMN_A[1]) / 2}
    for net, x in pins.items():
        x = snap(x)
        y = tracks[net]
        both(cell, "met2", x - 0.6, y - 0.5, x + 0.6, cell_top)
        both_stack(cell, "met2", "met3", x - 0.6, y - 0.5, x + 0.6, y + 0.5)
        label(cell, "met2", net, x, cell_top - 0.5)
        label(cell, "met2", SWAP[net], -x, cell_top - 0.5)
    label(cell, "met2", "SU", 0.0, 0.5)
    label(cell, "met1", "VSS", EDGE + 1.0, 1.0)
    return cell


def main():
    layout = new_layout()
    draw_network(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "build", "gds", "stage1_network.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(path)


if __name__ == "__main__":
    main()
