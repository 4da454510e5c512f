"""Prints each bridge resistor's capacitance to substrate, as the first cut estimated it and as the simulated netlist holds it.

The estimate is W x L of every segment times the kit's poly-to-substrate area coefficient. The extracted figure is
the body capacitance that the project's extraction added (named Cbody_*) plus the capacitance to VSS of the wiring
inside the string. Both carry the kit's corner factor for poly over field oxide. A netlist without bodies (the
schematic) gives the estimate alone.
"""

import os
import re
import sys
from pathlib import Path

CELL = "sirta_bridge"
RESISTOR = "sky130_fd_pr__res_generic_po"
AREA_FF_PER_UM2 = 0.106
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def farads_ff(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpn]?)f?", word.lower())
    if not match:
        sys.exit(f"cannot read the capacitance {word}")
    return float(match[1]) * (SCALE[match[2]] if match[2] else 1e15)


def corner_factor():
    """sw_fox_poly_cap of the corner's capacitor set, from the kit's parameter file."""
    kind = {"high": "high", "low": "low"}.get(os.environ.get("SIGNOFF_CAP", ""), "nom")
    path = Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.tech/combined/continuous/parameters_cap_{kind}.spice"
    match = re.search(r"sw_fox_poly_cap\s*=\s*\{1\.0\+corner_factor\*([-\d.e]+)\}", path.read_text())
    if not match:
        sys.exit(f"{path} gives no sw_fox_poly_cap")
    return 1.0 + float(match[1])


def bridge(path):
    """Ports and element lines of the bridge's subcircuit."""
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        sys.exit(f"{path} holds no .subckt {CELL}")
    ports = [word for word in match[1].split() if "=" not in word]
    lines = [re.sub(r"[;$].*$", "", line).strip() for line in match[2].split("\n")]
    return ports, [line.split() for line in lines if line and line[0] not in "*."]


def strings(elements):
    """{resistor: [its segment lines]}, found from the ports and the nets that join exactly two segments."""
    resistors = [words for words in elements if len(words) > 3 and words[3].lower() == RESISTOR]
    devices = [words for words in elements if words[0][0] in "Xx"]
    users = {}
    for words in devices:
        for node in words[1:3]:
            users.setdefault(node, []).append(words)
    inner = {node for node, found in users.items() if len(found) == 2 and all(one in resistors for one in found)}

    groups, seen = [], set()
    for start in resistors:
        if id(start) in seen:
            continue
        group, queue = [], [start]
        while queue:
            words = queue.pop()
            if id(words) in seen:
                continue
            seen.add(id(words))
            group.append(words)
            queue += [other for node in words[1:3] if node in inner for other in users[node]]
        ends = [node for words in group for node in words[1:3] if node not in inner]
        groups.append((group, ends))
    return groups, inner


def main():
    ports, elements = bridge(Path(os.environ["SIGNOFF_NETLIST"]))
    dp, dn, yp, yn, vss = ports[:5]
    groups, inner = strings(elements)

    named = {}
    for half, output in (("p", yp), ("n", yn)):
        parallel = next((group, ends) for group, ends in groups if output in ends)
        middle = next(node for node in parallel[1] if node != output)
        series = next((group, ends) for group, ends in groups if middle in ends and group is not parallel[0])
        named[f"rs{half}"], named[f"rp{half}"] = series[0], parallel[0]

    factor = corner_factor()
    bodies = {}
    wiring = {}
    for words in elements:
        if words[0][0] not in "Cc" or len(words) < 4 or vss not in words[1:3]:
            continue
        node = words[1] if words[2] == vss else words[2]
        value = farads_ff(words[3])
        if match := re.fullmatch(r"Cbody_(\S+)_[ab]", words[0]):
            bodies[match[1]] = bodies.get(match[1], 0.0) + value * factor
        elif node in inner:
            wiring[node] = wiring.get(node, 0.0) + value

    for name, group in named.items():
        sizes = [dict(word.lower().split("=", 1) for word in words[4:] if "=" in word) for words in group]
        estimate = sum(float(size["w"]) * float(size["l"]) for size in sizes) * AREA_FF_PER_UM2 * factor
        print(f"csub_{name}_est_ff = {estimate:.2f}")
        if bodies:
            nodes = {node for words in group for node in words[1:3] if node in inner}
            extracted = sum(bodies.get(words[0], 0.0) for words in group) + sum(wiring.get(node, 0.0) for node in nodes)
            print(f"csub_{name}_ext_ff = {extracted:.2f}")


if __name__ == "__main__":
    main()
