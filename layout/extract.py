"""The project's own extraction of the drawn core, which the benches simulate in place of Magic's plain one.

Magic extracts a res_generic_po body (poly under poly.res) as a device with no parasitic, so a bridge segment's
substrate capacitance, which lags the bridge phase, would be missing from the simulated netlist. Each body's
area and exposed edge are read from the GDS, and its capacitance is put half on each terminal as a plain
capacitor to VSS, multiplied by the kit's own corner factor for poly over field oxide.

The drive and the op-amp are drawn as fingers, which Magic extracts as one device each. Their parallel fingers
are merged back into one device with m fingers, as the schematic has them, so a whole-modulator run does not
evaluate each finger on its own. The bridge keeps every unit apart, because each draws its own mismatch.

In the merged cells every coupling capacitor under 1 fF is split to VSS at both of its nodes, and each node's
capacitors to VSS are summed into one. Every node keeps its total capacitance, and the op-amp's thousand small
couplings no longer fill its block of the circuit matrix, which had cost a whole-modulator run a third of its time.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

import kit

BRIDGE = "sirta_bridge"
PORTS = {
    "sirta_bridge": ("DP", "DN", "YP", "YN", "VSS"),
    "sirta_drive": ("VDD", "VSS", "DRV", "DP", "DN"),
    "sirta_opamp": ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENP", "SENN", "CMC", "VCM", "IB", "CK"),
}
RESISTOR = "sky130_fd_pr__res_generic_po"

# poly over field oxide: the area term of the kit's sky130_fd_pr__model__parasitic__cap_p2ps (crpf_precision),
# and the fringe term of the kit's Magic extraction rules for poly over field
AREA_FF_PER_UM2 = 0.106
FRINGE_FF_PER_UM = 0.05527
CORNER_FACTOR = "sw_fox_poly_cap"
SMALL_COUPLING = 1e-15
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}

MAGIC = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
load {cell}
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge {merge}
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.magic.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def run_magic(gds, cell, folder):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = folder / "extract.tcl"
    merge = "none" if cell == BRIDGE else "aggressive"
    script.write_text(MAGIC.format(gds=gds.resolve(), cell=cell, merge=merge))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if "SCRIPT FINISHED" not in done.stdout:
        sys.exit(f"magic stopped early; see {folder / 'extract.log'}")
    unit = float(re.search(r"^UNIT (\S+)", done.stdout, re.M)[1])
    return (folder / f"{cell}.ext").read_text(), (folder / f"{cell}.magic.spice").read_text(), unit


def resistor_terminals(ext, unit):
    """{(x, y) in um of each body's corner: (first terminal, second terminal)} from Magic's device records."""
    found = {}
    pattern = rf'^device rsubckt {RESISTOR} (-?\d+) (-?\d+) \S+ \S+ .*?"None" "[^"]+" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)"'
    for x, y, first, second in re.findall(pattern, ext, re.M):
        found[round(int(x) * unit, 3), round(int(y) * unit, 3)] = (first, second)
    return found


def bodies(gds):
    """[(corner x, corner y, area um2, exposed edge um)] of every res_generic_po body as drawn."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(BRIDGE)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    poly = region(kit.POLY)
    body = poly & region(kit.POLY_RES)
    heads = poly - body
    found = []
    for polygon in body.each():
        piece = db.Region(polygon)
        shared = piece.edges() & heads.edges()
        exposed = (piece.perimeter() - shared.length()) * layout.dbu
        corner = polygon.bbox().p1
        found.append((round(corner.x * layout.dbu, 3), round(corner.y * layout.dbu, 3), piece.area() * layout.dbu ** 2, exposed))
    return found


def netlist(magic, cell):
    """Magic's element lines, with flattened names made plain. Its .subckt line lists no ports, but the
    labelled nets bear their names."""
    text = re.sub(r"\n\+", " ", magic)
    head = re.search(rf"^\.subckt {cell}\b.*$", text, re.M | re.I)
    if not head:
        sys.exit(f"Magic's netlist has no .subckt {cell}")
    body = text[head.end():text.lower().index(".ends")]
    lines = [re.sub(r"\s\$.*$", "", line).strip() for line in body.split("\n")]
    lines = [re.sub(r"[/#]", "_", line) for line in lines if line and not line.startswith("*")]
    lines = [with_mult(line) for line in lines]
    nodes = {node for line in lines for node in line.split()[1:-1] if "=" not in node}
    if missing := [port for port in PORTS[cell] if port not in nodes]:
        sys.exit(f"Magic's netlist of {cell} has no net {' '.join(missing)}")
    return lines


def with_mult(line):
    """A merged transistor's M= repeated as the kit's mult, which scales its mismatch.

    The kit divides a transistor's mismatch by sqrt(l * w * mult), and ngspice's M= does not reach
    mult, so 32 merged fingers would otherwise each carry the mismatch of one finger, and all the same.
    """
    found = re.search(r"\bM=(\d+)\b", line)
    if found and re.search(r"sky130_fd_pr__[np]fet", line) and "mult=" not in line:
        return f"{line} mult={found.group(1)}"
    return line


def farads(text):
    found = re.fullmatch(r"([-+\d.e]+)([afpn]?)", text.lower())
    if not found:
        sys.exit(f"Magic's netlist has a capacitor of value {text}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def ground_small_couplings(lines):
    """Couplings under SMALL_COUPLING split to VSS at both nodes, and one capacitor to VSS for each node."""
    kept, grounded = [], {}
    for line in lines:
        words = line.split()
        if words[0][0] not in "Cc":
            kept.append(line)
            continue
        if len(words) != 4:
            sys.exit(f"Magic's netlist has a capacitor line that is not 'name node node value': {line}")
        first, second, value = words[1], words[2], farads(words[3])
        if "VSS" in (first, second):
            node = second if first == "VSS" else first
            grounded[node] = grounded.get(node, 0.0) + value
        elif value < SMALL_COUPLING:
            for node in (first, second):
                grounded[node] = grounded.get(node, 0.0) + value
        else:
            kept.append(line)
    grounded.pop("VSS", None)
    return kept + [f"Cg_{node} {node} VSS {value:.6g}" for node, value in sorted(grounded.items())]


def device_names(elements):
    """{(node, node): [names]} of Magic's resistor lines, which come in another order than its device records."""
    names = {}
    for line in elements:
        words = line.split()
        if len(words) > 3 and words[3] == RESISTOR:
            names.setdefault(tuple(sorted(words[1:3])), []).append(words[0])
    return names


def bridge_bodies(gds, ext, unit, elements):
    """Capacitor lines for every segment's body, half at each end, and their total in farads at tt."""
    terminals = resistor_terminals(ext, unit)
    drawn = {(x, y): (area, edge) for x, y, area, edge in bodies(gds)}
    if set(drawn) != set(terminals):
        sys.exit(f"{len(terminals)} resistors in Magic's netlist against {len(drawn)} bodies drawn, or at other places")

    # a dummy shorted to VSS adds nothing
    names = device_names(elements)
    added, total = [], 0.0
    for place in sorted(drawn):
        first, second = (re.sub(r"[/#]", "_", node) for node in terminals[place])
        if first == second:
            continue
        area, edge = drawn[place]
        farads = (area * AREA_FF_PER_UM2 + edge * FRINGE_FF_PER_UM) * 1e-15
        total += farads
        if not names.get(pair := tuple(sorted((first, second)))):
            sys.exit(f"Magic's netlist has no resistor between {first} and {second}")
        name = names[pair].pop(0)
        for end, node in (("a", first), ("b", second)):
            added.append(f"Cbody_{name}_{end} {node} VSS {farads / 2:.6g} m={{{CORNER_FACTOR}}}")
    return added, total


def extract(cell, gds, out):
    folder = out.parent / "magic" / cell
    folder.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)

    ext, magic, unit = run_magic(gds, cell, folder)
    elements = netlist(magic, cell)
    added, note = [], "parallel fingers merged, couplings under 1 fF grounded"
    if cell != BRIDGE:
        elements = ground_small_couplings(elements)
    if cell == BRIDGE:
        added, total = bridge_bodies(gds, ext, unit, elements)
        note = f"each res_generic_po body's capacitance to substrate added, {total * 1e15:.2f} fF at tt"
    out.write_text("\n".join([
        f"* {cell}, extracted by Magic from {gds}, {note}",
        f".subckt {cell} {' '.join(PORTS[cell])}",
        *elements,
        *added,
        f".ends {cell}",
        "",
    ]))
    devices = sum(1 for line in elements if line[0] in "Xx")
    print(f"wrote {out}: {devices} devices, {note}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("cells", nargs="+", choices=sorted(PORTS))
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="build/extraction", help="folder for CELL.spice")
    args = parser.parse_args()
    for cell in args.cells:
        extract(cell, Path(args.gds) / f"{cell}.gds", Path(args.out) / f"{cell}.spice")


if __name__ == "__main__":
    main()
