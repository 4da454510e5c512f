import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cir" / "sirta_int1.spice"
BENCH = ROOT / "benches" / "opamp_loop.sp"

# the bench breaks the differential loop at the op-amp inputs and measures its supply current
BREAK = {"xopamp": {"yp": "inp", "yn": "inn", "vdd": "vdda"}}
# injection sources, loop breaks and the surroundings that the bench adds to the integrator
BENCH_ONLY = {
    "vinjp", "vinjn", "iinjp", "iinjn", "vopamp", "lholdp", "lholdn", "icmc", "csenp", "csenn",
    "vsupply", "xbias", "vcmp", "vdrv", "rdrv", "xdrive", "xbridge", "vref", "rref", "vrst", "rrst",
    "vp1", "rp1", "vp2", "rp2", "vrst2", "rrst2", "xint2",
}


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s\$|\s;", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def device(line):
    tokens = line.lower().split()
    params = {}
    while "=" in tokens[-1]:
        key, value = tokens.pop().split("=", 1)
        params[key] = value
    return tokens[0], tokens[1:-1], tokens[-1], params


def schematic_devices(text):
    lines = logical_lines(text)
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    ports = header.lower().split()[2:]
    devices = {}
    for line in lines:
        if line[0].lower() in "xrcmlvi" and not line.startswith("."):
            name, nodes, model, params = device(line)
            devices[name] = (nodes, model, params)
    return ports, devices


def bench_devices(text):
    devices = {}
    for line in logical_lines(text.split("\n", 1)[1].split(".control")[0]):
        if not line.startswith("."):
            name, nodes, model, params = device(line)
            devices[name] = (nodes, model, params)
    return devices


def as_number(value):
    try:
        return float(value)
    except ValueError:
        return value


def compare(schematic_text, bench_text):
    """Every difference between the integrator in the schematic and its copy in the bench."""
    ports, wanted = schematic_devices(schematic_text)
    rebuilt = bench_devices(bench_text)
    nets = {port: port for port in ports}
    nets["vss"] = "0"
    differences = []

    for name, (nodes, model, params) in wanted.items():
        if name not in rebuilt:
            differences.append(f"{name}: missing from the bench")
            continue
        bench_nodes, bench_model, bench_params = rebuilt[name]
        renamed = [BREAK.get(name, {}).get(node, nets.get(node, node)) for node in nodes]
        if renamed != bench_nodes:
            differences.append(f"{name}: terminals {bench_nodes}, schematic {renamed}")
        if bench_model != model:
            differences.append(f"{name}: model {bench_model}, schematic {model}")
        for key in sorted(set(params) | set(bench_params)):
            if as_number(params.get(key, "")) != as_number(bench_params.get(key, "")):
                differences.append(f"{name}: {key} = {bench_params.get(key)}, schematic {params.get(key)}")

    for name in sorted(set(rebuilt) - set(wanted) - BENCH_ONLY):
        differences.append(f"{name}: in the bench but not in the schematic")
    return differences


def test_bench_rebuilds_the_integrator():
    assert compare(SCHEMATIC.read_text(), BENCH.read_text()) == []


def test_a_changed_size_is_caught():
    bench = BENCH.read_text()
    changed, count = re.subn(r"(?im)^(xcintp .*?)W=107", r"\1W=106", bench)
    assert count == 1
    differences = compare(SCHEMATIC.read_text(), changed)
    assert differences == ["xcintp: w = 106, schematic 107"]


def test_a_device_left_in_the_bench_is_caught():
    bench = BENCH.read_text().replace(
        "xfollow vdd 0 op on bp bn isf sirta_sfbuf",
        "xfollow vdd 0 op on bp bn isf sirta_sfbuf\nxchout vdd 0 ref op on sp sn sirta_chopper")
    assert compare(SCHEMATIC.read_text(), bench) == ["xchout: in the bench but not in the schematic"]


@pytest.mark.parametrize("name", ["xopamp", "xchin", "xcintp", "xcintn", "xfollow"])
def test_core_devices_are_compared(name):
    _, wanted = schematic_devices(SCHEMATIC.read_text())
    assert name in wanted
