"""sky130A layers and the shapes that every drawn block shares, in klayout.db database units (1 nm)."""

import klayout.db as db

DBU = 0.001

# drawing layers, GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVTP = (78, 44)
POLY_RES = (66, 13)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# pin labels go on the metal's label purpose
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cut size, cut spacing and the enclosure of each cut by the layer below and above, in um
CUTS = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
}
STACK = [(LI, MCON, MET1), (MET1, VIA1, MET2), (MET2, VIA2, MET3), (MET3, VIA3, MET4)]
ENCLOSURE = {MCON: (0.0, 0.03), VIA1: (0.055, 0.055), VIA2: (0.04, 0.065), VIA3: (0.06, 0.065)}
MIN_WIDTH = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3, POLY: 0.15}


def nm(value):
    return int(round(value / DBU))


def snap(value, grid=0.005):
    """Down to the manufacturing grid, so that centred cuts stay on it."""
    return round(int(round(value / DBU)) // nm(grid) * grid, 3)


def box(cell, layer, x1, y1, x2, y2):
    """A rectangle given in um, corners in any order."""
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*LABEL[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cut_array(cell, cut, x1, y1, x2, y2, margin=0.0):
    """As many cuts as fit in the rectangle with margin kept on every side, centred."""
    size, space = CUTS[cut]
    pitch = size + space
    width, height = abs(x2 - x1) - 2 * margin, abs(y2 - y1) - 2 * margin
    columns = max(int((width - size) / pitch + 1e-9) + 1, 0) if width >= size else 0
    rows = max(int((height - size) / pitch + 1e-9) + 1, 0) if height >= size else 0
    if not columns or not rows:
        raise ValueError(f"no {cut} cut fits in {width:.3f} x {height:.3f} um")
    left = snap(min(x1, x2) + (abs(x2 - x1) - (columns * pitch - space)) / 2)
    bottom = snap(min(y1, y2) + (abs(y2 - y1) - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal from layer bottom up to layer top over the rectangle, with cuts between each pair."""
    order = [LI, MET1, MET2, MET3, MET4]
    low, high = order.index(bottom), order.index(top)
    for below, cut, above in STACK[low:high]:
        inner, outer = ENCLOSURE[cut]
        box(cell, below, x1, y1, x2, y2)
        box(cell, above, x1, y1, x2, y2)
        cut_array(cell, cut, x1, y1, x2, y2, margin=max(inner, outer))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def ptap(cell, x1, y1, x2, y2):
    """Substrate tap up to met1 over the rectangle. Strips that meet end to end keep their cuts apart."""
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, PSDM, min(x1, x2) - 0.125, min(y1, y2) - 0.125, max(x1, x2) + 0.125, max(y1, y2) + 0.125)
    box(cell, LI, x1, y1, x2, y2)
    box(cell, MET1, x1, y1, x2, y2)
    cut_array(cell, LICON, x1, y1, x2, y2, margin=0.12)
    cut_array(cell, MCON, x1, y1, x2, y2, margin=0.12)
