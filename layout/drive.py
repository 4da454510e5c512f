"""sirta_drive: the bridge's complementary drive, DP = DRV and DN = not DRV."""

import klayout.db as db

import kit
import mos

# two mirrored bands about the VSS rail at y = 0, each with its nmos row next to the rail,
# the gate gap, the pmos row and a VDD rail on the outside
RAIL = 0.5
NMOS_TOP = 5.8
PMOS_BOTTOM = 8.0
VDD_RAIL = 13.9
JUMPER = (6.73, 7.07)
WELL_BOTTOM = 6.9
FINGER = 5.0
L = 0.15

# stage, its nmos and pmos as (width, fingers), as in the schematic
DP_CHAIN = [("XMI0", (1.0, 1), (2.5, 1)), ("XMA1", (1.0, 1), (2.5, 1)),
            ("XMA2", (FINGER, 2), (FINGER, 5)), ("XMA3", (FINGER, 12), (FINGER, 44))]
DN_CHAIN = [("XMT0", (2.0, 1), (5.0, 1)), ("XMB1", (1.0, 1), (2.5, 1)),
            ("XMB2", (FINGER, 2), (FINGER, 5)), ("XMB3", (FINGER, 12), (FINGER, 44))]

LEFT = 3.0
STAGE_SPACE = 1.1
OUTPUT_VIA = 0.5


def strip_via2(cell, x, y1, y2):
    """Via2 cuts down a 0.3 um met2 strip."""
    mos.cuts(cell, kit.VIA2, 0.2, 0.2, x - 0.1, y1 + 0.085, x + 0.1, y2 - 0.085)


def drain_strap(cell, device, plate_right):
    """Met2 over the drains, via1 on every drain strip and via2 up to the stage's output plate."""
    low, high = device.y + 0.06, device.y + device.w - 0.06
    if device.fingers == 1:
        centre = device.drains()[0]
        mos.via1_column(cell, centre, low, high, width=0.3)
        strip_via2(cell, centre, low, high)
        return
    for centre in device.drains():
        mos.cuts(cell, kit.VIA1, 0.15, 0.17, centre - 0.075, low + 0.085, centre + 0.075, high - 0.085)
    left, right = device.columns[0] - 0.13, device.columns[-1] + 0.13
    kit.box(cell, kit.MET2, left, low, right, high)
    mos.cuts(cell, kit.VIA2, 0.2, 0.2, left + 0.1, low + 0.1, min(right, plate_right) - 0.1, high - 0.1)


def sources_to_rails(cell, nmos, pmos):
    for centre in nmos.sources():
        kit.box(cell, kit.MET1, centre - 0.13, RAIL - 0.1, centre + 0.13, nmos.y + 0.1)
    for centre in pmos.sources():
        kit.box(cell, kit.MET1, centre - 0.13, pmos.y + pmos.w - 0.1, centre + 0.13, VDD_RAIL - RAIL + 0.1)


def band(layout, name, chain):
    """One drive chain: the first stage, then three inverters, each output a met3 plate."""
    cell = layout.create_cell(name)
    x = LEFT
    stages = []
    for stage, (nw, nf), (pw, pf) in chain:
        nmos = mos.mosfet(cell, "nfet", x, NMOS_TOP - nw, nw, L, nf, gate="top")
        pmos = mos.mosfet(cell, "pfet", x, PMOS_BOTTOM, pw, L, pf, gate="bottom")
        # the plate spans the nmos alone, and the pmos strap carries its current along met2
        plate_right = max(nmos.right, nmos.bar[0] + 0.3 + 0.58 + OUTPUT_VIA) + 0.1
        drain_strap(cell, nmos, plate_right)
        drain_strap(cell, pmos, plate_right)
        output = plate_right - 0.1 - OUTPUT_VIA / 2
        kit.box(cell, kit.MET3, x, nmos.y + 0.06, plate_right, pmos.y + pmos.w - 0.06)
        stages.append((stage, nmos, pmos, output, plate_right))
        x = max(plate_right, pmos.right) + STAGE_SPACE

    # supply rails, taps and well
    right = x - STAGE_SPACE + 0.6
    kit.box(cell, kit.MET1, 0, -RAIL, right, RAIL)
    kit.box(cell, kit.MET2, 0, -RAIL, right, RAIL)
    mos.cuts(cell, kit.VIA1, 0.15, 0.17, 0.1, -RAIL + 0.1, right - 0.1, RAIL - 0.1)
    mos.tap(cell, "ptap", 0.3, -mos.TAP_HEIGHT / 2, right - 0.3)
    kit.box(cell, kit.MET1, 0, VDD_RAIL - RAIL, right, VDD_RAIL + RAIL)
    kit.box(cell, kit.MET2, 0, VDD_RAIL - RAIL, right, VDD_RAIL + RAIL)
    mos.cuts(cell, kit.VIA1, 0.15, 0.17, 0.1, VDD_RAIL - RAIL + 0.1, right - 0.1, VDD_RAIL + RAIL - 0.1)
    mos.tap(cell, "ntap", 0.3, VDD_RAIL - mos.TAP_HEIGHT / 2, right - 0.3)
    kit.box(cell, kit.NWELL, -0.2, WELL_BOTTOM, right + 0.2, VDD_RAIL + RAIL + 0.2)

    # gates and the jumpers between stages
    previous = None
    for stage, nmos, pmos, output, plate_right in stages:
        if stage == "XMT0":
            previous = transmission_gate(cell, nmos, pmos, output)
            continue
        sources_to_rails(cell, nmos, pmos)
        link = nmos.bar[0]
        kit.box(cell, kit.MET1, link, nmos.bar[1], link + 0.3, pmos.bar[3])
        mos.cuts(cell, kit.VIA1, 0.15, 0.17, link + 0.075, JUMPER[0] + 0.075, link + 0.225, JUMPER[1] - 0.075)
        start = previous if previous is not None else 0.0
        kit.box(cell, kit.MET2, start, JUMPER[0], link + 0.35, JUMPER[1])
        previous = output - OUTPUT_VIA / 2
        strip_via2(cell, output, JUMPER[0] - 0.1, JUMPER[1] + 0.1)
        kit.box(cell, kit.MET2, output - OUTPUT_VIA / 2, JUMPER[0], output + OUTPUT_VIA / 2, JUMPER[1])
    return cell, right, stages


def transmission_gate(cell, nmos, pmos, output):
    """The dn chain's first stage: DRV passes to DRVT through an nmos on VDD and a pmos on VSS."""
    # DRV side, a met2 column joining both sources and the input jumper
    column = nmos.sources()[0]
    kit.box(cell, kit.MET2, column - 0.15, nmos.y + 0.06, column + 0.15, pmos.y + pmos.w - 0.06)
    for device in (nmos, pmos):
        mos.cuts(cell, kit.VIA1, 0.15, 0.17, column - 0.075, device.y + 0.145, column + 0.075, device.y + device.w - 0.145)
    kit.box(cell, kit.MET2, 0.0, JUMPER[0], column + 0.15, JUMPER[1])

    # nmos gate out to the left and up to VDD, pmos gate out to the right and down to VSS
    up = nmos.x - 0.9
    kit.box(cell, kit.MET1, up, nmos.bar[1], nmos.bar[2], nmos.bar[3])
    kit.box(cell, kit.MET1, up, nmos.bar[1], up + 0.3, VDD_RAIL)
    down = max(nmos.right, pmos.right) + 0.35
    kit.box(cell, kit.MET1, pmos.bar[0], pmos.bar[1], down + 0.3, pmos.bar[3])
    kit.box(cell, kit.MET1, down, 0.0, down + 0.3, pmos.bar[3])

    strip_via2(cell, output, JUMPER[0] - 0.1, JUMPER[1] + 0.1)
    kit.box(cell, kit.MET2, output - OUTPUT_VIA / 2, JUMPER[0], output + OUTPUT_VIA / 2, JUMPER[1])
    return output - OUTPUT_VIA / 2


def draw(layout):
    top = layout.create_cell("sirta_drive")
    dp_band, dp_right, dp_stages = band(layout, "sirta_drive_dp", DP_CHAIN)
    dn_band, dn_right, dn_stages = band(layout, "sirta_drive_dn", DN_CHAIN)
    top.insert(db.CellInstArray(dp_band.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(dn_band.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    right = max(dp_right, dn_right)

    # DRV enters on met3 at the left and drops to both bands' input jumpers
    kit.box(top, kit.MET3, 0.2, -JUMPER[1] - 0.1, 0.8, JUMPER[1] + 0.1)
    for sign in (1, -1):
        strip_via2(top, 0.5, min(sign * JUMPER[0], sign * JUMPER[1]) - 0.1, max(sign * JUMPER[0], sign * JUMPER[1]) + 0.1)
        kit.box(top, kit.MET2, 0.2, min(sign * JUMPER[0], sign * JUMPER[1]), 0.8, max(sign * JUMPER[0], sign * JUMPER[1]))

    # both VDD rails joined on met3 at the right
    kit.box(top, kit.MET3, right + 0.2, -VDD_RAIL - RAIL, right + 1.4, VDD_RAIL + RAIL)
    for sign in (1, -1):
        kit.box(top, kit.MET2, right - 0.6, sign * VDD_RAIL - RAIL, right + 1.4, sign * VDD_RAIL + RAIL)
        mos.cuts(top, kit.VIA2, 0.2, 0.2, right + 0.3, sign * VDD_RAIL - RAIL + 0.1, right + 1.3, sign * VDD_RAIL + RAIL - 0.1)

    # ports
    kit.label(top, kit.MET3, "DRV", 0.5, 0.0)
    kit.label(top, kit.MET1, "VSS", 1.6, 0.0)
    kit.label(top, kit.MET1, "VDD", 1.0, VDD_RAIL)
    for name, stages, sign in (("DP", dp_stages, 1), ("DN", dn_stages, -1)):
        _, nmos, pmos, output, plate_right = stages[-1]
        kit.label(top, kit.MET3, name, (nmos.x + plate_right) / 2, sign * (NMOS_TOP + PMOS_BOTTOM) / 2)
    return top
