"""MOS transistors and well taps of sky130A, drawn from the kit's rules (sizes in um)."""

from dataclasses import dataclass

import kit

GRID = 0.005

# transistor rules
CONTACT = 0.17
CONTACT_SPACE = 0.17
CONTACT_TO_GATE = 0.065
DIFF_AROUND_CONTACT = 0.06
ENDCAP = 0.13
SOURCE_DRAIN = CONTACT + 2 * CONTACT_TO_GATE
END = DIFF_AROUND_CONTACT + CONTACT + CONTACT_TO_GATE
IMPLANT_AROUND_DIFF = 0.125
LVTN_AROUND_DIFF = 0.18
WELL_AROUND_PDIFF = 0.18

# gate bar: poly contacts kept 0.25 from the diffusion (licon.14, psdm.5a)
BAR_GAP = 0.20
BAR = 0.27
POLY_AROUND_CONTACT = 0.08
NPC_AROUND_CONTACT = 0.10

# strips over each source and drain
LI_WIDTH = 0.17
LI_PAST_CONTACT = 0.08
MCON = 0.17
MCON_SPACE = 0.19
MET1_STRIP = 0.26
MET1_PAST_MCON = 0.06

TAP_HEIGHT = 0.41


def snap(value):
    return round(value / GRID) * GRID


def cuts(cell, layer, size, space, x1, y1, x2, y2):
    """Square cuts in a row or column filling the rectangle, centred on the grid; returns their count."""
    pitch = size + space
    columns = max(int((x2 - x1 - size) / pitch + 1e-6) + 1, 1)
    rows = max(int((y2 - y1 - size) / pitch + 1e-6) + 1, 1)
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        raise ValueError(f"no {layer} cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    left = snap((x1 + x2 - (columns * pitch - space)) / 2)
    bottom = snap((y1 + y2 - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            kit.box(cell, layer, x, y, x + size, y + size)
    return columns * rows


@dataclass
class Mos:
    """Where a drawn transistor's terminals are, for routing in the parent."""
    x: float
    y: float
    w: float
    l: float
    fingers: int
    length: float
    columns: list
    gates: list
    bar: tuple

    def sources(self):
        return self.columns[0::2]

    def drains(self):
        return self.columns[1::2]

    @property
    def right(self):
        return self.x + self.length


def mosfet(cell, kind, x, y, w, l, fingers=1, lvt=False, gate="top"):
    """A transistor of fingers gates of width w and length l, its diffusion's lower left corner at (x, y).

    Sources and drains alternate, the first column a source, and each carries a li strip and a
    met1 strip of its own. The gates join in a poly bar above (gate="top") or below the
    diffusion, contacted to a li and met1 bar.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"no transistor kind {kind}")
    pitch = l + SOURCE_DRAIN
    length = snap(2 * END + fingers * l + (fingers - 1) * SOURCE_DRAIN)
    kit.box(cell, kit.DIFF, x, y, x + length, y + w)
    implant = kit.NSDM if kind == "nfet" else kit.PSDM
    kit.box(cell, implant, x - IMPLANT_AROUND_DIFF, y - IMPLANT_AROUND_DIFF,
            x + length + IMPLANT_AROUND_DIFF, y + w + IMPLANT_AROUND_DIFF)
    if lvt:
        kit.box(cell, kit.LVTN, x - LVTN_AROUND_DIFF, y - LVTN_AROUND_DIFF,
                x + length + LVTN_AROUND_DIFF, y + w + LVTN_AROUND_DIFF)

    # source and drain strips
    columns = [snap(x + DIFF_AROUND_CONTACT + CONTACT / 2 + index * pitch) for index in range(fingers + 1)]
    for centre in columns:
        low, high = y + DIFF_AROUND_CONTACT, y + w - DIFF_AROUND_CONTACT
        cuts(cell, kit.LICON, CONTACT, CONTACT_SPACE, centre - CONTACT / 2, low, centre + CONTACT / 2, high)
        kit.box(cell, kit.LI, centre - LI_WIDTH / 2, low - LI_PAST_CONTACT, centre + LI_WIDTH / 2, high + LI_PAST_CONTACT)
        cuts(cell, kit.MCON, MCON, MCON_SPACE, centre - MCON / 2, low, centre + MCON / 2, high)
        kit.box(cell, kit.MET1, centre - MET1_STRIP / 2, low - MET1_PAST_MCON,
                centre + MET1_STRIP / 2, high + MET1_PAST_MCON)

    # gates and their bar
    gates = [snap(x + END + index * pitch) for index in range(fingers)]
    middle = (gates[0] + gates[-1] + l) / 2
    half = max((gates[-1] + l - gates[0]) / 2, 0.2)
    bar_left, bar_right = snap(middle - half), snap(middle + half)
    if gate == "top":
        bar_low = snap(y + w + BAR_GAP)
        poly_low, poly_high = y - ENDCAP, bar_low + BAR
    else:
        bar_low = snap(y - BAR_GAP - BAR)
        poly_low, poly_high = bar_low, y + w + ENDCAP
    bar_high = bar_low + BAR
    for left in gates:
        kit.box(cell, kit.POLY, left, poly_low, left + l, poly_high)
    kit.box(cell, kit.POLY, bar_left, bar_low, bar_right, bar_high)
    contact_low = bar_low + (BAR - CONTACT) / 2
    contact_left, contact_right = bar_left + POLY_AROUND_CONTACT, bar_right - POLY_AROUND_CONTACT
    cuts(cell, kit.LICON, CONTACT, CONTACT_SPACE, contact_left, contact_low, contact_right, contact_low + CONTACT)
    kit.box(cell, kit.NPC, contact_left - NPC_AROUND_CONTACT, contact_low - NPC_AROUND_CONTACT,
            contact_right + NPC_AROUND_CONTACT, contact_low + CONTACT + NPC_AROUND_CONTACT)
    kit.box(cell, kit.LI, bar_left, contact_low, bar_right, contact_low + CONTACT)
    cuts(cell, kit.MCON, MCON, MCON_SPACE, contact_left, contact_low, contact_right, contact_low + CONTACT)
    kit.box(cell, kit.MET1, bar_left, contact_low - 0.03, bar_right, contact_low + CONTACT + 0.03)
    return Mos(x, y, w, l, fingers, length, columns, gates, (bar_left, contact_low - 0.03, bar_right, contact_low + CONTACT + 0.03))


def tap(cell, kind, x1, y, x2):
    """A substrate (kind "ptap") or well (kind "ntap") tap from x1 to x2 with its bottom at y, contacted to met1."""
    implant = kit.PSDM if kind == "ptap" else kit.NSDM
    top = y + TAP_HEIGHT
    kit.box(cell, kit.TAP, x1, y, x2, top)
    kit.box(cell, implant, x1 - IMPLANT_AROUND_DIFF, y - IMPLANT_AROUND_DIFF, x2 + IMPLANT_AROUND_DIFF, top + IMPLANT_AROUND_DIFF)
    low = y + (TAP_HEIGHT - CONTACT) / 2
    cuts(cell, kit.LICON, CONTACT, CONTACT_SPACE, x1 + 0.12, low, x2 - 0.12, low + CONTACT)
    kit.box(cell, kit.LI, x1, low, x2, low + CONTACT)
    cuts(cell, kit.MCON, MCON, MCON_SPACE, x1 + 0.12, low, x2 - 0.12, low + CONTACT)
    return low + CONTACT / 2


def via1_column(cell, x, y1, y2, width=MET1_STRIP):
    """Via1 cuts down a met1 strip, with met2 over them."""
    cuts(cell, kit.VIA1, 0.15, 0.17, x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085)
    kit.box(cell, kit.MET2, x - width / 2, y1, x + width / 2, y2)
