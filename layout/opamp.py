"""sirta_opamp: rows of devices on both sides of a wiring spine, the two halves mirrored about the spine's axis.

Every row's sources and drains leave downwards and its gates upwards, each on a met1 stub, to met2 tracks in the
channels between the rows. A net that reaches more than one channel runs up or down the spine on met1.
"""

import re
from pathlib import Path

import klayout.db as db

import kit
import mos
from kit import box

SCHEMATIC = Path(__file__).resolve().parents[1] / "cir" / "sirta_opamp.spice"
POWER = ("VDD", "VSS")
MIRRORED = [("INP", "INN"), ("OUTP", "OUTN"), ("SENP", "SENN"), ("DA", "DB"), ("YA", "YB"), ("SA", "SB"), ("RA", "RB"),
            ("XA", "XB"), ("GA", "GB"), ("ZA", "ZB"), ("CMA", "CMB"), ("QT1", "QT2"), ("CT1", "CT2")]

# island of fingers
UNIT_GAP = 1.0
BAR_GAP = 0.2
BAR = 0.27
IMPLANT = 0.125
LVTN = 0.18
WELL = 0.18
TAP_WIDTH = 0.41

# channels and spine
STUB = 0.26
TRACK = 0.3
POWER_TRACK = 0.8
TRACK_SPACE = 0.3
COLUMN = 0.3
POWER_COLUMN = 1.2
COLUMN_SPACE = 0.4
CHANNEL_MARGIN = 0.6
SPINE_MARGIN = 1.5

# res_high_po heads as the kit's Magic generator draws them
HEAD = 2.08
RES_CONTACT = 2.0
RES_PITCH_SPACE = 0.6
RPM_AROUND = 0.2
RPM_WIDTH = 1.27
PSDM_AROUND = 0.11
NPC_AROUND = 0.095

# MIM capacitor
PLATE_MARGIN = 0.2


def parse():
    """{name: (model, nets, parameters)} of the schematic's devices."""
    devices = {}
    text = re.sub(r"\n\+", " ", SCHEMATIC.read_text())
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        parameters = dict(word.split("=") for word in words[model + 1:])
        devices[words[0]] = (words[model], words[1:model], {key: float(value) for key, value in parameters.items()})
    return devices


DEVICES = parse()


class Unit:
    """A drawn cell and where its wires leave: [(x, y, net, "up" or "down")] in the cell's own coordinates."""

    def __init__(self, cell, width, bottom, top, terminals):
        self.cell, self.width, self.bottom, self.top, self.terminals = cell, width, bottom, top, terminals


def columns_of(fingers):
    """Source and drain nets of each column, each finger turned so that neighbours share a column."""
    for first in (0, 1):
        columns, ok = [], True
        for index, name in enumerate(fingers):
            _, nets, _ = DEVICES[name]
            drain, source = nets[0], nets[2]
            if index == 0:
                columns = [source, drain] if first == 0 else [drain, source]
            elif columns[-1] == source:
                columns.append(drain)
            elif columns[-1] == drain:
                columns.append(source)
            else:
                ok = False
                break
        if ok:
            return columns
    raise ValueError(f"fingers {fingers} share no columns")


def island(layout, title, fingers):
    """One diffusion with fingers of one or more devices of equal size, gate bars above it."""
    model, _, parameters = DEVICES[fingers[0]]
    for name in fingers:
        other, _, sizes = DEVICES[name]
        if other != model or sizes["L"] != parameters["L"] or sizes["W"] / sizes["nf"] != parameters["W"] / parameters["nf"]:
            raise ValueError(f"{name} differs from {fingers[0]} in one island")
    w = round(parameters["W"] / parameters["nf"], 3)
    l = parameters["L"]
    pmos = "pfet" in model
    cell = layout.create_cell(title)
    count = len(fingers)
    pitch = l + mos.SOURCE_DRAIN
    length = mos.snap(2 * mos.END + count * l + (count - 1) * mos.SOURCE_DRAIN)
    box(cell, kit.DIFF, 0, 0, length, w)
    box(cell, kit.PSDM if pmos else kit.NSDM, -IMPLANT, -IMPLANT, length + IMPLANT, w + IMPLANT)
    if "lvt" in model:
        box(cell, kit.LVTN, -LVTN, -LVTN, length + LVTN, w + LVTN)

    # source and drain strips
    terminals = []
    nets = columns_of(fingers)
    for index, net in enumerate(nets):
        centre = mos.snap(mos.DIFF_AROUND_CONTACT + mos.CONTACT / 2 + index * pitch)
        low, high = mos.DIFF_AROUND_CONTACT, w - mos.DIFF_AROUND_CONTACT
        mos.cuts(cell, kit.LICON, 0.17, 0.17, centre - 0.085, low, centre + 0.085, high)
        box(cell, kit.LI, centre - 0.085, low - 0.08, centre + 0.085, high + 0.08)
        mos.cuts(cell, kit.MCON, 0.17, 0.19, centre - 0.085, low, centre + 0.085, high)
        box(cell, kit.MET1, centre - STUB / 2, 0, centre + STUB / 2, w)
        terminals.append((centre, 0.0, net, "down"))

    # gates, one bar over each run of fingers on one gate net
    gates = [mos.snap(mos.END + index * pitch) for index in range(count)]
    bar_low = mos.snap(w + BAR_GAP)
    contact_low = bar_low + (BAR - 0.17) / 2
    for left in gates:
        box(cell, kit.POLY, left, -mos.ENDCAP, left + l, bar_low + BAR)
    runs = []
    for index, name in enumerate(fingers):
        gate = DEVICES[name][1][1]
        if runs and runs[-1][0] == gate:
            runs[-1][2] = index
        else:
            runs.append([gate, index, index])
    bars = []
    for gate, first, last in runs:
        middle = (gates[first] + gates[last] + l) / 2
        half = max((gates[last] + l - gates[first]) / 2, 0.2)
        left, right = mos.snap(middle - half), mos.snap(middle + half)
        box(cell, kit.POLY, left, bar_low, right, bar_low + BAR)
        mos.cuts(cell, kit.LICON, 0.17, 0.17, left + 0.08, contact_low, right - 0.08, contact_low + 0.17)
        box(cell, kit.LI, left, contact_low, right, contact_low + 0.17)
        mos.cuts(cell, kit.MCON, 0.17, 0.19, left + 0.08, contact_low, right - 0.08, contact_low + 0.17)
        box(cell, kit.MET1, left, contact_low - 0.03, right, contact_low + 0.2)
        terminals.append((mos.snap(middle), contact_low - 0.03, gate, "up"))
        bars.append((left, right))
    box(cell, kit.NPC, bars[0][0] - 0.02, contact_low - 0.1, bars[-1][1] + 0.02, contact_low + 0.27)
    return Unit(cell, length, -mos.ENDCAP, contact_low + 0.2, terminals)


def tap(layout, title, kind, height, net):
    """A contacted tap column, its met1 left downwards like a source."""
    cell = layout.create_cell(title)
    box(cell, kit.TAP, 0, 0, TAP_WIDTH, height)
    box(cell, kit.NSDM if kind == "ntap" else kit.PSDM, -IMPLANT, -IMPLANT, TAP_WIDTH + IMPLANT, height + IMPLANT)
    centre = TAP_WIDTH / 2
    mos.cuts(cell, kit.LICON, 0.17, 0.17, centre - 0.085, 0.12, centre + 0.085, height - 0.12)
    box(cell, kit.LI, centre - 0.085, 0.04, centre + 0.085, height - 0.04)
    mos.cuts(cell, kit.MCON, 0.17, 0.19, centre - 0.085, 0.12, centre + 0.085, height - 0.12)
    box(cell, kit.MET1, centre - STUB / 2, 0, centre + STUB / 2, height)
    return Unit(cell, TAP_WIDTH, -IMPLANT, height + IMPLANT, [(centre, 0.0, net, "down")])


def own_well(layout, title, name):
    """A pmos whose body is its source, in a well of its own with a tap on that net."""
    device = island(layout, title + "_mos", [name])
    body = DEVICES[name][1][3]
    height = DEVICES[name][2]["W"]
    contact = tap(layout, title + "_tap", "ntap", height, body)
    cell = layout.create_cell(title)
    cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
    offset = device.width + UNIT_GAP
    cell.insert(db.CellInstArray(contact.cell.cell_index(), db.Trans(kit.nm(offset), 0)))
    box(cell, kit.NWELL, -WELL - 0.2, -WELL - 0.2, offset + TAP_WIDTH + WELL + 0.2, height + WELL + 0.2)
    terminals = device.terminals + [(x + offset, y, net, side) for x, y, net, side in contact.terminals]
    return Unit(cell, offset + TAP_WIDTH, device.bottom, device.top, terminals)


def string(name):
    """The schematic's pieces of a res_high_po, in series order."""
    if name in DEVICES:
        return [name]
    pieces = sorted((key for key in DEVICES if re.fullmatch(name + r"\d+", key)), key=lambda key: int(key[len(name):]))
    for first, second in zip(pieces, pieces[1:]):
        if DEVICES[first][1][1] != DEVICES[second][1][0]:
            raise ValueError(f"{first} and {second} are not in series")
    return pieces


def resistor(layout, title, name):
    """A res_high_po string, its pieces side by side and joined head to head on met1."""
    pieces = string(name)
    sizes = {(DEVICES[piece][2]["W"], DEVICES[piece][2]["L"]) for piece in pieces}
    if len(sizes) != 1:
        raise ValueError(f"{name}: pieces of different sizes {sizes}")
    (w, length), = sizes
    nets = (DEVICES[pieces[0]][1][0], DEVICES[pieces[-1]][1][1])
    segments = len(pieces)
    cell = layout.create_cell(title)
    pitch = w + RES_PITCH_SPACE
    centres = [round(w / 2 + index * pitch, 3) for index in range(segments)]
    half = w / 2
    if w < 0.5:
        contacts, mcons, metal = [0.0], [0.0], 0.125
    else:
        contacts, mcons, metal = [-0.355, 0.355], [-0.54, -0.18, 0.18, 0.54], w / 2 - 0.05
    for centre in centres:
        box(cell, kit.POLY, centre - half, -HEAD, centre + half, length + HEAD)
        box(cell, kit.POLY_RES, centre - half, 0, centre + half, length)
        for low, high in ((-RES_CONTACT, 0), (length, length + RES_CONTACT)):
            for offset in contacts:
                box(cell, kit.LICON, centre + offset - 0.095, low, centre + offset + 0.095, high)
            li_low, li_high = (-HEAD, 0.08) if low < 0 else (length - 0.08, length + HEAD)
            box(cell, kit.LI, centre - half, li_low, centre + half, li_high)
            for offset in mcons:
                for step in range(6):
                    y = low + 0.01 + step * 0.36 if low < 0 else high - 0.01 - 0.17 - step * 0.36
                    box(cell, kit.MCON, centre + offset - 0.085, y, centre + offset + 0.085, y + 0.17)
            met_low, met_high = (-HEAD + 0.03, 0.055) if low < 0 else (length - 0.055, length + HEAD - 0.03)
            box(cell, kit.MET1, centre - metal, met_low, centre + metal, met_high)

    # series links alternate between the top and bottom heads
    for index in range(segments - 1):
        low, high = (length + 0.5, length + 1.5) if index % 2 == 0 else (-1.5, -0.5)
        box(cell, kit.MET1, centres[index] - metal, low, centres[index + 1] + metal, high)

    left, right = -RPM_AROUND, centres[-1] + half + RPM_AROUND
    if right - left < RPM_WIDTH:
        grow = (RPM_WIDTH - (right - left)) / 2
        left, right = left - grow, right + grow
    box(cell, kit.RPM, left, -HEAD - RPM_AROUND, right, length + HEAD + RPM_AROUND)
    box(cell, kit.PSDM, -PSDM_AROUND, -HEAD - PSDM_AROUND, centres[-1] + half + PSDM_AROUND, length + HEAD + PSDM_AROUND)
    box(cell, kit.NPC, -NPC_AROUND, -HEAD - NPC_AROUND, centres[-1] + half + NPC_AROUND, length + HEAD + NPC_AROUND)

    end = (centres[-1], length + HEAD - 0.3, nets[1], "up") if segments % 2 else (centres[-1], -HEAD + 0.3, nets[1], "down")
    terminals = [(centres[0], -HEAD + 0.3, nets[0], "down"), end]
    shift = -left
    cell.transform(db.Trans(kit.nm(shift), 0))
    return Unit(cell, right - left, -HEAD - RPM_AROUND, length + HEAD + RPM_AROUND,
                [(x + shift, y, net, side) for x, y, net, side in terminals])


def mim(layout, title, name):
    """cap_mim_m3_1: the bottom plate rises on a via stack at its left, the top plate on met4 at its middle."""
    _, nets, parameters = DEVICES[name]
    w, l = parameters["W"], parameters["L"]
    cell = layout.create_cell(title)
    plate_right, plate_top = w + 2 * PLATE_MARGIN, l + 2 * PLATE_MARGIN
    box(cell, kit.MET3, 0, 0, plate_right, plate_top)
    box(cell, kit.CAPM, PLATE_MARGIN, PLATE_MARGIN, PLATE_MARGIN + w, PLATE_MARGIN + l)
    middle = plate_right / 2
    kit.cut_array(cell, kit.VIA3, middle - 0.5, PLATE_MARGIN, middle + 0.5, PLATE_MARGIN + l, margin=0.14)
    box(cell, kit.MET4, middle - 0.5, PLATE_MARGIN + 0.1, middle + 0.5, plate_top + 2.4)
    kit.via_stack(cell, kit.MET1, kit.MET4, middle - 0.5, plate_top + 1.4, middle + 0.5, plate_top + 2.4)
    box(cell, kit.MET3, 1.0, plate_top - 0.5, 3.0, plate_top + 1.4)
    kit.via_stack(cell, kit.MET1, kit.MET3, 1.0, plate_top + 0.4, 3.0, plate_top + 1.4)
    terminals = [(2.0, plate_top + 1.0, nets[1], "up"), (middle, plate_top + 2.0, nets[0], "up")]
    return Unit(cell, plate_right, 0, plate_top + 2.4, terminals)


# rows from the bottom, each as (region, items from the axis outwards on the left, the same on the right)
PAIR = (["XM1"] * 2 + ["XM2"] * 4 + ["XM1"] * 2) * 4
LOADS = [["XM3", "XM3"], ["XM4", "XM4"]] * 3
ROWS = [
    ("mim", [("mim", "XCBA")], [("mim", "XCBB")]),
    ("res", [("res", "XR3"), ("res", "XRZA"), ("res", "XRGA"), ("res", "XRMA"), ("res", "XRLD")],
            [("res", "XR4"), ("res", "XRZB"), ("res", "XRGB"), ("res", "XRMB"), ("res", "XRCN")]),
    ("n", [["XCC2A"], ["XCC2A"]], [["XCC2B"], ["XCC2B"]]),
    ("n", [["XCC1A"], ["XCC1A"]], [["XCC1B"], ["XCC1B"]]),
    ("n", [["XMXD"], ["XMQA", "XMQB"], ["XMA1", "XMB1"], ["XSWA"], ["XSXA"], ["XCKIN"]],
          [["XMQC", "XMQD"], ["XMA2", "XMB2"], ["XSWB"], ["XSXB"], ["XCKDN"], ("well", "XMRF")]),
    ("n", [["XMRN"], ["XMON"], ["XMCPN"], ["XMQT1"], ["XMT1"], ["XMND"], ["XMCM"]],
          [["XMTBN"], ["XMQT2"], ["XMT2"], ["XMNE"]]),
    ("n", LOADS + [["XMLD"]], LOADS + [["XMCN"]]),
    ("n", [["XM3C"] * 15, ["XMLDC"], ["XM5P"] * 14, ["XM7P"]], [["XM4C"] * 15, ["XM5N"] * 14, ["XM7N"]]),
    ("p", [["XM6P"] * 10, ["XMOB"], ["XMQP"], ["XMPA", "XMPB"], ["XMCP"], ["XCKIP"]],
          [["XM6N"] * 10, ["XMQR"], ["XMPC", "XMPD"], ["XMTB"], ["XCKDP"]]),
    ("p", [["XM1C"] * 18], [["XM2C"] * 18]),
    ("p", [PAIR[:16], PAIR[16:]], [PAIR[:16], PAIR[16:]]),
    ("p", [["XMTC"] * 11, ["XMTV"], ["XMRLC"]], [["XMTC"] * 11, ["XMTV"]]),
    ("p", [["XMB", "XMR"], ["XMT"] * 10, ["XMT"] * 9, ["XMCNP"], ["XMRS"]],
          [["XMB", "XMR"], ["XMT"] * 10, ["XMT"] * 9, ["XMRL"] * 2, ["XMXR"], ["XMI0"]]),
]

# latch-up: every diffusion within 15 um of a tap of the other kind
TAP_REACH = 14.5


def build(layout, item, title):
    if isinstance(item, list):
        return island(layout, title, item)
    if item[0] == "res":
        return resistor(layout, title, item[1])
    if item[0] == "mim":
        return mim(layout, title, item[1])
    return own_well(layout, title, item[1])


def check_fingers():
    """Every device drawn exactly once, with the schematic's finger count."""
    drawn = {}
    for _, left, right in ROWS:
        for item in left + right:
            names = item if isinstance(item, list) else string(item[1]) if item[0] == "res" else [item[1]]
            for name in names:
                drawn[name] = drawn.get(name, 0) + 1
    for name, (model, _, parameters) in DEVICES.items():
        wanted = int(parameters.get("nf", 1)) if "fet" in model else 1
        if drawn.get(name) != wanted:
            raise ValueError(f"{name}: {drawn.get(name, 0)} drawn, {wanted} in the schematic")


def place_rows(layout):
    """[(region, [(unit, side, distance from the axis to its inner edge)])] with the spine taken as zero wide.

    A tap column as tall as the row's tallest diffusion stands at each end of a half-row and wherever the
    diffusion would otherwise run more than TAP_REACH past the last one.
    """
    placed = []
    for row, (region, left, right) in enumerate(ROWS):
        units = []
        kind = "ntap" if region == "p" else "ptap"
        net = "VDD" if region == "p" else "VSS"
        for side, items in ((-1, left), (1, right)):
            half = "lr"[side > 0]
            built = [build(layout, item, f"sirta_opamp_r{row}{half}{index}") for index, item in enumerate(items)]
            if region == "mim":
                distance = 0.0
                for unit in built:
                    units.append((unit, side, distance))
                    distance += unit.width + UNIT_GAP
                continue
            height = max(DEVICES[item[0]][2]["W"] / DEVICES[item[0]][2].get("nf", 1) for item in items if isinstance(item, list)) \
                if region != "res" else 2.0
            taps = []

            def add_tap(distance):
                unit = tap(layout, f"sirta_opamp_r{row}{half}t{len(taps)}", kind, height, net)
                taps.append(unit)
                units.append((unit, side, distance))
                return distance + unit.width + UNIT_GAP

            distance = add_tap(0.0)
            last = distance - UNIT_GAP
            for unit in built:
                if distance + unit.width - last > TAP_REACH and distance - UNIT_GAP > last:
                    distance = add_tap(distance)
                    last = distance - UNIT_GAP
                units.append((unit, side, distance))
                distance += unit.width + UNIT_GAP
                if distance - UNIT_GAP - last > TAP_REACH:
                    distance = add_tap(distance)
                    last = distance - UNIT_GAP
            if units[-1][0] is not taps[-1]:
                add_tap(distance)
        placed.append((region, units))
    return placed


def terminal_x(unit, side, distance, x, inner):
    """A terminal's x in the top cell; the right side is the left side's mirror image."""
    return inner + distance + unit.width - x if side > 0 else x - (inner + distance + unit.width)


def halves(placed, inner):
    """{(channel, half): {net: [x]}}; channel r is below row r, half 1 its upper part."""
    found = {}
    for row, (_, units) in enumerate(placed):
        for unit, side, distance in units:
            for x, _, net, direction in unit.terminals:
                key = (row, 1) if direction == "down" else (row + 1, 0)
                found.setdefault(key, {}).setdefault(net, []).append(terminal_x(unit, side, distance, x, inner))
    return found


def spine(found):
    """{net: (x, width)} for every net that reaches more than one half-channel.

    Nets of the two halves take columns mirrored about the axis, the rest the middle, each in the order
    of where it is used.
    """
    reach, spread = {}, {}
    for nets in found.values():
        for net, xs in nets.items():
            reach[net] = reach.get(net, 0) + 1
            spread.setdefault(net, []).extend(xs)
    wired = {net for net in reach if reach[net] > 1}
    mean = {net: sum(spread[net]) / len(spread[net]) for net in wired}
    pairs = sorted((pair for pair in MIRRORED if set(pair) <= wired), key=lambda pair: abs(mean[pair[0]] - mean[pair[1]]))
    paired = {net for pair in pairs for net in pair}
    middle = sorted(wired - paired, key=lambda net: mean[net])
    widths = [POWER_COLUMN if net in POWER else COLUMN for net in middle]
    total = sum(widths) + COLUMN_SPACE * (len(middle) - 1)
    columns, x = {}, -total / 2
    for net, width in zip(middle, widths):
        columns[net] = (round(x + width / 2, 3), width)
        x += width + COLUMN_SPACE
    for pair in pairs:
        left, right = sorted(pair, key=lambda net: mean[net])
        x += COLUMN_SPACE + COLUMN / 2
        columns[left], columns[right] = (round(-x, 3), COLUMN), (round(x, 3), COLUMN)
        x += COLUMN / 2
    return columns, 2 * x


def levels(nets, columns):
    """[(width, [(net, x1, x2)])] packed so that tracks on one level keep their spacing."""
    tracks = []
    for net, xs in nets.items():
        xs = xs + ([columns[net][0]] if net in columns else [])
        reach = columns[net][1] / 2 + 0.1 if net in columns else 0
        tracks.append((net, min(xs) - max(0.16, reach), max(xs) + max(0.16, reach)))
    tracks.sort(key=lambda track: (track[0] not in POWER, track[1]))
    packed = []
    for net, x1, x2 in tracks:
        width = POWER_TRACK if net in POWER else TRACK
        for level in packed:
            if level[0] == width and net not in POWER and level[1][-1][2] + TRACK_SPACE + 0.1 <= x1:
                level[1].append((net, x1, x2))
                break
        else:
            packed.append((width, [(net, x1, x2)]))
    return packed


def via1(cell, x, y):
    box(cell, kit.VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def draw(layout):
    check_fingers()
    top = layout.create_cell("sirta_opamp")
    placed = place_rows(layout)
    columns, spine_width = spine(halves(placed, 0.0))
    inner = round(spine_width / 2 + SPINE_MARGIN, 3)
    found = halves(placed, inner)
    packed = {key: levels(nets, columns) for key, nets in found.items()}

    # rows and channels from the bottom up
    tracks = {}
    cursor = 0.0
    row_y = []
    for row in range(len(placed) + 1):
        below, above = packed.get((row, 0), []), packed.get((row, 1), [])
        y = cursor + CHANNEL_MARGIN
        for width, level in below:
            for net, x1, x2 in level:
                tracks[(row, 0, net)] = (x1, x2, round(y + width / 2, 3), width)
            y += width + TRACK_SPACE
        y += CHANNEL_MARGIN if below and above else 0
        for width, level in reversed(above):
            for net, x1, x2 in level:
                tracks[(row, 1, net)] = (x1, x2, round(y + width / 2, 3), width)
            y += width + TRACK_SPACE
        y += CHANNEL_MARGIN
        if row == len(placed):
            break
        units = placed[row][1]
        bottom = min(unit.bottom for unit, _, _ in units)
        ground = mos.snap(y - bottom)
        row_y.append(ground)
        cursor = ground + max(unit.top for unit, _, _ in units)

    # units and their stubs
    for row, (_, units) in enumerate(placed):
        for unit, side, distance in units:
            if side < 0:
                trans = db.Trans(kit.nm(-(inner + distance + unit.width)), kit.nm(row_y[row]))
            else:
                trans = db.Trans(db.Trans.M90, kit.nm(inner + distance + unit.width), kit.nm(row_y[row]))
            top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
            for x, y, net, direction in unit.terminals:
                x = round(terminal_x(unit, side, distance, x, inner), 3)
                y = row_y[row] + y
                key = (row, 1, net) if direction == "down" else (row + 1, 0, net)
                track = tracks[key][2]
                if direction == "down":
                    box(top, kit.MET1, x - STUB / 2, track - 0.16, x + STUB / 2, y)
                else:
                    box(top, kit.MET1, x - STUB / 2, y, x + STUB / 2, track + 0.16)
                via1(top, x, track)

    # tracks and the spine
    for (row, half, net), (x1, x2, y, width) in tracks.items():
        box(top, kit.MET2, x1, y - width / 2, x2, y + width / 2)
    for net, (x, width) in columns.items():
        ys = [(y, track_width) for (row, half, name), (_, _, y, track_width) in tracks.items() if name == net]
        low = min(y - track_width / 2 for y, track_width in ys)
        high = max(y + track_width / 2 for y, track_width in ys)
        box(top, kit.MET1, x - width / 2, low - 0.1, x + width / 2, high + 0.1)
        for y, track_width in ys:
            kit.cut_array(top, kit.VIA1, x - width / 2, y - track_width / 2, x + width / 2, y + track_width / 2, margin=0.055)

    # pmos well over its rows, spine included
    pmos_rows = [row for row, (region, _) in enumerate(placed) if region == "p"]
    reach = max(inner + distance + unit.width for _, units in placed for unit, _, distance in units)
    first, last = pmos_rows[0], pmos_rows[-1]
    low = row_y[first] - 1.0
    high = row_y[last] + max(unit.top for unit, _, _ in placed[last][1]) + 0.5
    box(top, kit.NWELL, -reach - 1.0, low, reach + 1.0, high)

    # every net named on its first track, ports and inner nets alike
    # the inner names keep the extracted netlist's nodes those of the schematic, which the benches' nodesets use
    for net in sorted({key[2] for key in tracks}):
        key = min(key for key in tracks if key[2] == net)
        x1, x2, y, _ = tracks[key]
        kit.label(top, kit.MET2, net, (x1 + x2) / 2, y)

    # flat, so that Magic sees every device with its well
    top.flatten(-1, True)
    return top
