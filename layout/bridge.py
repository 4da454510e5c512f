"""sirta_bridge: the Wien bridge's resistors in one common-centroid row above its MIM capacitor array."""

import kit
from kit import box, cut_array, label, via_stack

# resistor row
SEGMENTS = 16
RES_WIDTH = 0.8
RES_LENGTH = 61.74
RES_PITCH = 2.0
DUMMIES = 2
HEAD = 0.45
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

# each group holds two segments of every resistor, mirrored about its middle
GROUP = ("RsP", "RpP", "RsN", "RpN", "RpN", "RsN", "RpP", "RsP")
POSITIONS = len(GROUP) * SEGMENTS // 2

# capacitor array: columns of two units, mirrored about the array's middle
UNIT = 24.85
UNIT_GAP = 1.0
PLATE_MARGIN = 0.2
PLATE_GAP = 1.4
COLUMN_PITCH = UNIT + 2 * PLATE_MARGIN + PLATE_GAP
PLATE_HEIGHT = 2 * UNIT + UNIT_GAP + 2 * PLATE_MARGIN
STRIP = 1.0
TOPS = ("MP", "MN", "XN", "XP", "XP", "XN", "MN", "MP")
BOTTOMS = ("DP", "DN", "VSS", "VSS", "VSS", "VSS", "DN", "DP")

# outline
ARRAY_WIDTH = 7 * COLUMN_PITCH + UNIT + 2 * PLATE_MARGIN
ROW_WIDTH = (POSITIONS + 2 * DUMMIES - 1) * RES_PITCH + RES_WIDTH
ROW_BOTTOM = 66.0
RING = 0.8
RING_LEFT = -4.8
RING_RIGHT = ARRAY_WIDTH + 4.0
RING_BOTTOM = -21.8
RING_TOP = ROW_BOTTOM + RES_LENGTH + 1.2 + 4 * TRACK_PITCH + 1.2
EDGE = RING_LEFT - 0.2


def column_left(column):
    return round(column * COLUMN_PITCH, 3)


def strip_centre(column):
    return round(column_left(column) + PLATE_MARGIN + UNIT / 2, 3)


# the row's third position stands over column 1's strip, so MN rises straight
ROW_LEFT = round(strip_centre(1) - (2 + DUMMIES) * RES_PITCH - RES_WIDTH / 2, 3)
SLOTS = POSITIONS + 2 * DUMMIES


def slot_left(slot):
    return round(ROW_LEFT + slot * RES_PITCH, 3)


def centre(position):
    """x of the middle of an active position; dummies are not counted."""
    return round(slot_left(position + DUMMIES) + RES_WIDTH / 2, 3)


def strings():
    """Each resistor's positions in series order, from its first end to its second."""
    order = {}
    for position in range(POSITIONS):
        order.setdefault(GROUP[position % len(GROUP)], []).append(position)
    return order


def plates():
    """(first column, last column, net): neighbouring columns on one net share a bottom plate."""
    runs = []
    for column, net in enumerate(BOTTOMS):
        if runs and runs[-1][2] == net:
            runs[-1][1] = column
        else:
            runs.append([column, column, net])
    return runs


# resistors

def segment(cell, slot):
    """Poly between two contact heads; poly.res covers the body only, so Magic reads W and L from it."""
    left = slot_left(slot)
    right = left + RES_WIDTH
    bottom, top = ROW_BOTTOM, ROW_BOTTOM + RES_LENGTH
    box(cell, kit.POLY, left, bottom - HEAD, right, top + HEAD)
    box(cell, kit.POLY_RES, left, bottom, right, top)
    # two cuts 0.19 apart, the mcon spacing, centred on the segment
    first = round(left + (RES_WIDTH - 0.53) / 2, 3)
    for low, high in ((bottom - 0.37, bottom - 0.20), (top + 0.20, top + 0.37)):
        for x in (first, first + 0.36):
            box(cell, kit.LICON, x, low, x + 0.17, high)
            box(cell, kit.MCON, x, low, x + 0.17, high)
        box(cell, kit.LI, first - 0.08, low - 0.08, first + 0.61, high + 0.08)
        box(cell, kit.MET1, first - 0.03, low - 0.06, first + 0.56, high + 0.06)


def pad_bottom():
    return ROW_BOTTOM - 0.43


def jumper(cell, first, second, level, upper):
    """met1 from one segment end to another, on a track above (upper) or below the row."""
    if upper:
        low = ROW_BOTTOM + RES_LENGTH + 1.2 + level * TRACK_PITCH
        high = low + TRACK_WIDTH
        ends = (ROW_BOTTOM + RES_LENGTH + 0.14, high)
    else:
        high = ROW_BOTTOM - 1.2 - level * TRACK_PITCH
        low = high - TRACK_WIDTH
        ends = (low, ROW_BOTTOM - 0.14)
    half = TRACK_WIDTH / 2
    box(cell, kit.MET1, centre(first) - half, low, centre(second) + half, high)
    for position in (first, second):
        box(cell, kit.MET1, centre(position) - half, ends[0], centre(position) + half, ends[1])


def resistor_row(cell):
    for slot in range(SLOTS):
        segment(cell, slot)
    for low, high in ((ROW_BOTTOM - 0.47, ROW_BOTTOM - 0.10), (ROW_BOTTOM + RES_LENGTH + 0.10, ROW_BOTTOM + RES_LENGTH + 0.47)):
        box(cell, kit.NPC, ROW_LEFT - 0.3, low, ROW_LEFT + ROW_WIDTH + 0.3, high)

    # series links: a pair further apart takes a track further out, so the pairs nest on one metal
    for positions in strings().values():
        for index, (first, second) in enumerate(zip(positions, positions[1:])):
            jumper(cell, first, second, (second - first - 1) // 2, index % 2 == 0)

    # dummies tied to the ring at both heads
    for low, high in ((ROW_BOTTOM - 0.43, ROW_BOTTOM - 0.14), (ROW_BOTTOM + RES_LENGTH + 0.14, ROW_BOTTOM + RES_LENGTH + 0.43)):
        box(cell, kit.MET1, RING_LEFT + RING, low, slot_left(DUMMIES - 1) + RES_WIDTH - 0.175, high)
        box(cell, kit.MET1, slot_left(SLOTS - DUMMIES) + 0.175, low, RING_RIGHT, high)


# capacitors

def capacitor_array(cell):
    for column in range(len(TOPS)):
        middle = strip_centre(column)
        for row in range(2):
            left, bottom = column_left(column) + PLATE_MARGIN, PLATE_MARGIN + row * (UNIT + UNIT_GAP)
            box(cell, kit.CAPM, left, bottom, left + UNIT, bottom + UNIT)
            cut_array(cell, kit.VIA3, middle - STRIP / 2, bottom, middle + STRIP / 2, bottom + UNIT, margin=0.14)

        # Magic counts met4 over capm as met4 over the bottom plate, a coupling that the capm screens off and that
        # the kit's model already holds. Only a narrow strip of met4 reaches the top plate, to keep that count small.
        box(cell, kit.MET4, middle - STRIP / 2, PLATE_MARGIN + 0.1, middle + STRIP / 2, PLATE_HEIGHT - PLATE_MARGIN - 0.1)

    for first, last, net in plates():
        box(cell, kit.MET3, column_left(first), 0, column_left(last) + UNIT + 2 * PLATE_MARGIN, PLATE_HEIGHT)

        # a ground plate goes down to the ring on met2, through the gaps between its columns
        if net == "VSS":
            for column in range(first + 1, last + 1):
                left = column_left(column) - PLATE_GAP - PLATE_MARGIN + 0.1
                right = column_left(column) + PLATE_MARGIN - 0.1
                cut_array(cell, kit.VIA2, left, 0.4, right, 3.0, margin=0.1)
                box(cell, kit.MET2, left - 0.1, RING_BOTTOM, right + 0.1, 3.1)
                via_stack(cell, kit.MET1, kit.MET2, left - 0.1, RING_BOTTOM, right + 0.1, RING_BOTTOM + RING)


def bottom_links(cell):
    """Drive plates on met3 and top plates on met4 below the array, each pair nested inside the one around it."""
    plate_tracks = {"DN": (-3.0, -1.5), "DP": (-6.0, -4.5)}
    for name, (low, high) in plate_tracks.items():
        columns = [column for column, net in enumerate(BOTTOMS) if net == name]
        for column in columns:
            box(cell, kit.MET3, column_left(column) + 4, low, column_left(column) + 6, 0.1)
        left = column_left(columns[0]) + 4 if name == "DN" else EDGE
        box(cell, kit.MET3, left, low, column_left(columns[-1]) + 6, high)

    # DN leaves under the DP link on met2
    first = column_left(BOTTOMS.index("DN")) + 4
    cut_array(cell, kit.VIA2, first, -3.0, first + 2, -1.5, margin=0.085)
    box(cell, kit.MET2, EDGE, -2.9, first + 2, -1.6)
    label(cell, kit.MET2, "DN", EDGE + 0.3, -2.25)
    label(cell, kit.MET3, "DP", EDGE + 0.3, -5.25)

    # the halves' tracks stand apart, since P and N swing in antiphase
    top_tracks = {"XN": (-9.0, -8.0), "MN": (-13.5, -12.5), "MP": (-18.0, -17.0)}
    for name, (low, high) in top_tracks.items():
        columns = [column for column, net in enumerate(TOPS) if net == name]
        for column in columns:
            box(cell, kit.MET4, strip_centre(column) - STRIP / 2, low, strip_centre(column) + STRIP / 2, 0.4)
        box(cell, kit.MET4, strip_centre(columns[0]) - STRIP / 2, low, strip_centre(columns[-1]) + STRIP / 2, high)


def top_links(cell):
    """Top plates up to the row's end positions: MP and MN at its left end, XP and XN at its right."""
    top = PLATE_HEIGHT - PLATE_MARGIN - 0.2
    stack_low, stack_high = ROW_BOTTOM - 2.6, ROW_BOTTOM - 1.6
    half = STRIP / 2

    # MP from column 0 over to the first position; MN straight up from column 1
    riser = centre(0)
    box(cell, kit.MET4, strip_centre(0) - half, top, strip_centre(0) + half, 54.0)
    box(cell, kit.MET4, strip_centre(0) - half, 53.0, riser + half, 54.0)
    box(cell, kit.MET4, riser - half, 53.0, riser + half, stack_low + 0.5)
    box(cell, kit.MET4, centre(2) - half, top, centre(2) + half, stack_low + 0.5)
    for position in (0, 2):
        x = centre(position)
        via_stack(cell, kit.MET1, kit.MET4, x - 0.5, stack_low, x + 0.5, stack_high)
        box(cell, kit.MET1, x - 0.2, stack_high - 0.1, x + 0.2, pad_bottom() + 0.1)

    # XN and XP each join the ends of two strings, at the last four positions
    for pair, low, columns in (((POSITIONS - 4, POSITIONS - 3), 58.0, (2,)), ((POSITIONS - 2, POSITIONS - 1), 53.0, (3, 4))):
        riser = round((centre(pair[0]) + centre(pair[1])) / 2, 3)
        for column in columns:
            box(cell, kit.MET4, strip_centre(column) - half, top, strip_centre(column) + half, low + 1.0)
        box(cell, kit.MET4, strip_centre(columns[0]) - half, low, riser + half, low + 1.0)
        box(cell, kit.MET4, riser - half, low, riser + half, stack_low + 0.5)
        via_stack(cell, kit.MET1, kit.MET4, riser - 0.5, stack_low, riser + 0.5, stack_high)
        box(cell, kit.MET1, centre(pair[0]) - 0.2, stack_high - 0.6, centre(pair[1]) + 0.2, stack_high)
        for position in pair:
            box(cell, kit.MET1, centre(position) - 0.2, stack_high - 0.1, centre(position) + 0.2, pad_bottom() + 0.1)

    # YP and YN leave to the left on met2
    for position, low, name in ((1, ROW_BOTTOM - 3.9, "YP"), (3, ROW_BOTTOM - 5.4, "YN")):
        x = centre(position)
        box(cell, kit.MET1, x - 0.2, low, x + 0.2, pad_bottom() + 0.1)
        via_stack(cell, kit.MET1, kit.MET2, x - 0.4, low, x + 0.4, low + 0.8)
        box(cell, kit.MET2, EDGE, low, x + 0.4, low + 0.8)
        label(cell, kit.MET2, name, EDGE + 0.3, low + 0.4)


def ring(cell):
    """Substrate tap around the block; it is the block's VSS."""
    kit.ptap(cell, RING_LEFT, RING_BOTTOM, RING_RIGHT + RING, RING_BOTTOM + RING)
    kit.ptap(cell, RING_LEFT, RING_TOP, RING_RIGHT + RING, RING_TOP + RING)
    kit.ptap(cell, RING_LEFT, RING_BOTTOM + RING, RING_LEFT + RING, RING_TOP)
    kit.ptap(cell, RING_RIGHT, RING_BOTTOM + RING, RING_RIGHT + RING, RING_TOP)
    label(cell, kit.MET1, "VSS", RING_LEFT + RING / 2, (RING_BOTTOM + RING_TOP) / 2)


def draw(layout):
    cell = layout.create_cell("sirta_bridge")
    resistor_row(cell)
    capacitor_array(cell)
    bottom_links(cell)
    top_links(cell)
    ring(cell)
    return cell
