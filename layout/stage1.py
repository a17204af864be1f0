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
CHANNEL      = 10.23     # network top to op-amp bottom
INM_LEVEL    = (2.23, 3.73)   # above the network top
IB_LEVEL     = (6.23, 7.73)
VSS_STRAP    = (81.0, 85.0)
VSS_BAR      = (86.5, 88.5)
VSS_RAIL     = 1.73      # height of the op-amp's VSS rail
RING_DEPTH   = 11.77     # network top to the top of its capacitor tap ring

# internal nets that benches probe, on the op-amp's met2 trunks
PROBED = {"d1": TRUNK["d1"], "tail": TRUNK["tail"], "x": TRUNK["x"]}
PROBE_Y = 100.0


def opamp_x(x, side):
    """Core x of a point drawn at x in the op-amp cell, for side P or N."""
    return -AXIS_GAP - x if side == "P" else AXIS_GAP + x


def pin_x(cell, text):
    """x of the network's pin label text, which sits on its pin stub."""
    for shape in cell.each_shape(cell.layout().layer(69, 5)):
        if shape.is_text() and shape.text_string == text:
            return shape.text_dpos.x
    raise ValueError(f"{cell.name} has no pin {text}")


def via2_box(cell, x, y_low, y_high, half):
    cut_array(cell, "via2", x - half + 0.085, y_low + 0.085, x + half - 0.085, y_high - 0.085)


def draw_stage1(layout):
    top = layout.create_cell("stage1")
    network = draw_network(layout)
    opamp = draw_opamp(layout)
    height = opamp.dbbox().height()

    # channel levels from the network's top edge and pins
    network_top = network.dbbox().top
    inm_level = tuple(network_top + y for y in INM_LEVEL)
    ib_level = tuple(network_top + y for y in IB_LEVEL)
    opamp_bottom = network_top + CHANNEL

    top.insert(db.DCellInstArray(network.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(opamp.cell_index(), db.DTrans(db.DTrans.M90, -AXIS_GAP, opamp_bottom)))
    top.insert(db.DCellInstArray(opamp.cell_index(), db.DTrans(AXIS_GAP, opamp_bottom)))

    for side, sign in (("P", -1), ("N", 1)):
        suffix = side.lower()

        # inverting input down to the network
        inm = opamp_x(TRUNK["INM"], side)
        vm = pin_x(network, f"VM{side}")
        rect(top, "met2", inm - 0.5, inm_level[0], inm + 0.5, opamp_bottom + 0.5)
        rect(top, "met2", vm - 0.6, network_top - 1.0, vm + 0.6, inm_level[1])
        rect(top, "met3", min(inm, vm) - 0.6, inm_level[0], max(inm, vm) + 0.6, inm_level[1])
        via2_box(top, inm, *inm_level, 0.5)
        via2_box(top, vm, *inm_level, 0.6)

        # IB stub down to the shared bar
        ib = opamp_x(TRUNK["IB"], side)
        rect(top, "met2", ib - 0.5, ib_level[0], ib + 0.5, opamp_bottom + 0.5)
        via2_box(top, ib, *ib_level, 0.5)

        # VSS: the op-amp rail strapped to the network's tap ring, and both
        # to the network's bottom rail by a bar outside the network, because
        # the tap ring alone reaches that rail only through the substrate
        outer = sign * VSS_STRAP[1]
        inner = sign * VSS_STRAP[0]
        rect(top, "met1", min(inner, outer), network_top - RING_DEPTH, max(inner, outer), opamp_bottom + VSS_RAIL)
        rect(top, "met1", sign * VSS_BAR[0], 0.0, sign * VSS_BAR[1], opamp_bottom + VSS_RAIL)
        rect(top, "met1", sign * 85.0, 0.0, sign * VSS_BAR[1], 2.0)
        rect(top, "met1", sign * 83.5, opamp_bottom, sign * VSS_BAR[1], opamp_bottom + 4.0)

        # pins of this side
        label(top, "met2", f"IN{side}", opamp_x(TRUNK["INP"], side), opamp_bottom + 0.5)
        label(top, "met2", f"OUT{side}", opamp_x(TRUNK["OUT"], side), opamp_bottom + 0.5)
        label(top, "met2", f"FB{side}", pin_x(network, f"FB{side}"), network_top - 0.5)
        for net, x in PROBED.items():
            label(top, "met2", f"xa1{suffix}_{net}", opamp_x(x, side), opamp_bottom + PROBE_Y)

    # IB bar across the axis
    ib = opamp_x(TRUNK["IB"], "N")
    rect(top, "met3", -ib - 0.6, ib_level[0], ib + 0.6, ib_level[1])
    label(top, "met3", "IB", 0.0, sum(ib_level) / 2)

    # VDD bar joining the op-amps' top rails across the axis
    rail = opamp_bottom + height - 2.0
    rect(top, "met1", -AXIS_GAP - 1.0, rail, AXIS_GAP + 1.0, opamp_bottom + height)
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
