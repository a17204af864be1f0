# ============================================================================
# stage1.py : stage-one core, placement and top-level wiring
# ============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from stage1_base import cut_array, label, new_layout, rect  # noqa: E402
from stage1_network import draw_network  # noqa: E402
from stage1_opamp import CENTRE, TRUNK, draw_opamp  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The feedback network sits on the core's axis (x = 0) with the two
# op-amps above it, A1P mirrored on the left and A1N as drawn on the right,
# so every net of one side is the mirror image of the other's. The wiring
# channel between them carries the inverting inputs on met3 (lower level)
# and IB (upper level).

AXIS_GAP     = 4.0       # op-amp edge to the axis
NETWORK_TOP  = 492.77
INM_LEVEL    = (495.0, 496.5)
IB_LEVEL     = (499.0, 500.5)
OPAMP_BOTTOM = 503.0
VM_X         = 17.76     # VMP and VMN pin centres of the network
FB_X         = 43.28     # FBP and FBN pin centres
VSS_STRAP    = (81.0, 85.0)
VSS_BAR      = (86.5, 88.5)
VSS_RAIL     = 1.73      # height of the op-amp's VSS rail

# internal nets that benches probe, on the op-amp's met2 trunks
PROBED = {"d1": TRUNK["d1"], "tail": TRUNK["tail"], "x": TRUNK["x"]}
PROBE_Y = 100.0


def opamp_x(x, side):
    """Core x of a point drawn at x in the op-amp cell, for side P or N."""
    return -AXIS_GAP - x if side == "P" else AXIS_GAP + x


def via2_box(cell, x, y_low, y_high, half):
    cut_array(cell, "via2", x - half + 0.085, y_low + 0.085, x + half - 0.085, y_high - 0.085)


def draw_stage1(layout):
    top = layout.create_cell("stage1")
    network = draw_network(layout)
    opamp = draw_opamp(layout)
    height = opamp.dbbox().height()

    top.insert(db.DCellInstArray(network.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(opamp.cell_index(), db.DTrans(db.DTrans.M90, -AXIS_GAP, OPAMP_BOTTOM)))
    top.insert(db.DCellInstArray(opamp.cell_index(), db.DTrans(AXIS_GAP, OPAMP_BOTTOM)))

    for side, sign in (("P", -1), ("N", 1)):
        suffix = side.lower()

        # inverting input down to the network
        inm = opamp_x(TRUNK["INM"], side)
        vm = sign * VM_X
        rect(top, "met2", inm - 0.5, INM_LEVEL[0], inm + 0.5, OPAMP_BOTTOM + 0.5)
        rect(top, "met2", vm - 0.6, NETWORK_TOP - 1.0, vm + 0.6, INM_LEVEL[1])
        rect(top, "met3", min(inm, vm) - 0.6, INM_LEVEL[0], max(inm, vm) + 0.6, INM_LEVEL[1])
        via2_box(top, inm, *INM_LEVEL, 0.5)
        via2_box(top, vm, *INM_LEVEL, 0.6)

        # IB stub down to the shared bar
        ib = opamp_x(TRUNK["IB"], side)
        rect(top, "met2", ib - 0.5, IB_LEVEL[0], ib + 0.5, OPAMP_BOTTOM + 0.5)
        via2_box(top, ib, *IB_LEVEL, 0.5)

        # VSS: the op-amp rail strapped to the network's tap ring, and both
        # to the network's bottom rail by a bar outside the network, because
        # the tap ring alone reaches that rail only through the substrate
        outer = sign * VSS_STRAP[1]
        inner = sign * VSS_STRAP[0]
        rect(top, "met1", min(inner, outer), 481.0, max(inner, outer), OPAMP_BOTTOM + VSS_RAIL)
        rect(top, "met1", sign * VSS_BAR[0], 0.0, sign * VSS_BAR[1], OPAMP_BOTTOM + VSS_RAIL)
        rect(top, "met1", sign * 85.0, 0.0, sign * VSS_BAR[1], 2.0)
        rect(top, "met1", sign * 83.5, OPAMP_BOTTOM, sign * VSS_BAR[1], OPAMP_BOTTOM + 4.0)

        # pins of this side
        label(top, "met2", f"IN{side}", opamp_x(TRUNK["INP"], side), OPAMP_BOTTOM + 0.5)
        label(top, "met2", f"OUT{side}", opamp_x(TRUNK["OUT"], side), OPAMP_BOTTOM + 0.5)
        label(top, "met2", f"FB{side}", sign * FB_X, NETWORK_TOP - 0.5)
        for net, x in PROBED.items():
            label(top, "met2", f"xa1{suffix}_{net}", opamp_x(x, side), OPAMP_BOTTOM + PROBE_Y)

    # IB bar across the axis
    ib = opamp_x(TRUNK["IB"], "N")
    rect(top, "met3", -ib - 0.6, IB_LEVEL[0], ib + 0.6, IB_LEVEL[1])
    label(top, "met3", "IB", 0.0, sum(IB_LEVEL) / 2)

    # VDD bar joining the op-amps' top rails across the axis
    rail = OPAMP_BOTTOM + height - 2.0
    rect(top, "met1", -AXIS_GAP - 1.0, rail, AXIS_GAP + 1.0, OPAMP_BOTTOM + height)
    label(top, "met1", "VDD", 0.0, rail + 1.0)

    # network pins
    label(top, "met2", "SU", 0.0, 0.5)
    label(top, "met1", "VSS", -84.06, 1.0)
    return top


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = new_layout()
    top = draw_stage1(layout)
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "stage1.gds")
    layout.write(path)
    box = top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
