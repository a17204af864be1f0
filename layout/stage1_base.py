# ============================================================================
# stage1_base.py : SKY130 layers and drawing helpers for the stage-one core
# ============================================================================

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
    "hvtp":   (78, 44),
    "rpm":    (86, 20),
    "polyres": (66, 13),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# cut: (size, spacing, enclosure below, enclosure above, layer below, layer above)
# The enclosures are the larger, one-direction values of the rules, used on
# every side so that any cut array is legal whichever way it is turned.
CUTS = {
    "licon": (0.17, 0.17, 0.06, 0.08, None,   "li"),
    "mcon":  (0.17, 0.19, 0.00, 0.06, "li",   "met1"),
    "via1":  (0.15, 0.17, 0.085, 0.085, "met1", "met2"),
    "via2":  (0.20, 0.20, 0.085, 0.065, "met2", "met3"),
    "via3":  (0.20, 0.20, 0.09, 0.065, "met3", "met4"),
    "via4":  (0.80, 0.80, 0.31, 0.31, "met4", "met5"),
}

STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    """A rectangle in um on a named layer."""
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, metal, text, x, y):
    """A port label on metal, as LVS reads it."""
    cell.shapes(cell.layout().layer(*LABELS[metal])).insert(db.DText(text, x, y))


def cut_array(cell, cut, x1, y1, x2, y2):
    """As many cuts as fit in the box, centred; returns the count."""
    size, space, _, _, _, _ = CUTS[cut]
    pitch = size + space
    width, height = abs(x2 - x1), abs(y2 - y1)
    columns = int((width - size) / pitch + 1e-9) + 1 if width >= size else 0
    rows = int((height - size) / pitch + 1e-9) + 1 if height >= size else 0
    if columns < 1 or rows < 1:
        raise ValueError(f"no {cut} fits in {width:.3f} x {height:.3f} um")
    x0 = min(x1, x2) + (width - (columns - 1) * pitch - size) / 2
    y0 = min(y1, y2) + (height - (rows - 1) * pitch - size) / 2
    grid = 0.005
    for i in range(columns):
        for j in range(rows):
            x = round((x0 + i * pitch) / grid) * grid
            y = round((y0 + j * pitch) / grid) * grid
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over the box, with cuts between.

    The box is the metal outline; each cut array is shrunk by the larger of
    the enclosures of the two metals it joins.
    """
    low, high = STACK.index(bottom), STACK.index(top)
    for index in range(low, high + 1):
        rect(cell, STACK[index], x1, y1, x2, y2)
    for index in range(low, high):
        cut = CUT_ABOVE[STACK[index]]
        margin = max(CUTS[cut][2], CUTS[cut][3])
        cut_array(cell, cut, min(x1, x2) + margin, min(y1, y2) + margin,
                  max(x1, x2) - margin, max(y1, y2) - margin)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
