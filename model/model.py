"""Builds and runs the real-number model of the modulator (model/sirta_model.sv) with its control logic."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
SOURCES = [ROOT / "rtl" / "sirta_ctrl.sv", ROOT / "model" / "sirta_model.sv", ROOT / "model" / "sirta_system.sv"]
ICARUS_TOP = ROOT / "model" / "sirta_system_tb.sv"
VERILATOR_MAIN = ROOT / "model" / "sirta_system_main.cpp"
CHOP_CYCLES = 2500

DRIVE_HZ = 500e3
HARMONICS = range(1, 32, 2)
REFERENCE_RISE_S = {"theta0": 625e-9, "theta1": 375e-9}
ROW = np.dtype([("bit", "u1"), ("chop", "u1"), ("valid", "u1")])

# design values of the bridge and the kit's res_generic_po temperature coefficients about 27 C
BRIDGE_R = 64e3
BRIDGE_C = 5e-12
RESISTOR_TC1 = 8.916e-4
RESISTOR_TC2 = 8.443e-7
NOMINAL_VDD = 1.8


class ModelError(RuntimeError):
    pass


def int2_ratios(path=ROOT / "cir" / "sirta_int2.spice"):
    """Sampling and feedforward capacitance over integrating capacitance, from the MIM areas of one side."""
    area = {}
    for words in (line.split() for line in Path(path).read_text().splitlines()):
        if len(words) > 4 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            pair = frozenset(word.lower() for word in words[1:3])
            area[pair] = area.get(pair, 0.0) + float(size["w"]) * float(size["l"])
    try:
        sampling = area[frozenset({"rsp", "lsp"})]
        integrating = area[frozenset({"sumn", "lp"})]
        feedforward = area[frozenset({"sumn", "bn"})]
    except KeyError as missing:
        raise ModelError(f"{path} has no capacitor between {sorted(missing.args[0])}") from None
    return sampling / integrating, feedforward / integrating


def wien_admittances(resistance, capacitance, frequency):
    """One half of the bridge: transadmittance from the drive and output admittance at the virtual ground."""
    s = 2j * math.pi * frequency
    series = resistance + 1 / (s * capacitance)
    node = s * capacitance + 1 / resistance + 1 / series
    forward = 1 / (series * node * resistance)
    output = 1 / (resistance + 1 / (s * capacitance + 1 / series))
    return forward, output


def ideal_parameters(temp):
    """Parameters of an ideal modulator on the bridge equations, with the design's R and C, the kit's
    nominal temperature coefficients and a nominal supply, and no simulation.

    This is not a corner's parameter set: the op-amp, OTA and followers are ideal, and every delay,
    offset and noise source is zero. It serves the logic's bench and the model's own tests."""
    delta = temp - 27.0
    resistance = BRIDGE_R * (1 + RESISTOR_TC1 * delta + RESISTOR_TC2 * delta * delta)
    cs_ci, cff_ci = int2_ratios()
    parameters = {
        "vdd_v": NOMINAL_VDD, "cint_f": 23e-12,
        "retime_delay_s": 0.0, "drive_delay_s": 0.0, "chopper_delay_s": 0.0,
        "opamp_gbw_hz": 1e15, "opamp_a1": 1e6, "opamp_a2": 1e6, "opamp_vos_ref_v": 0.0,
        "opamp_swing_pos_v": 1e3, "opamp_swing_neg_v": 1e3, "follower_gain": 1.0,
        "int2_cs_ci": cs_ci, "int2_cff_ci": cff_ci, "ota_gain": 1e9, "comp_offset_v": 0.0,
        "noise_in_a_rthz": 0.0, "noise_vm_v_rthz": 0.0, "noise_vm_corner_hz": 0.0,
    }
    for n in HARMONICS:
        forward, output = wien_admittances(resistance, BRIDGE_C, n * DRIVE_HZ)
        parameters.update({f"bridge_y{n}_re": forward.real, f"bridge_y{n}_im": forward.imag,
                           f"bridge_yout{n}_re": output.real, f"bridge_yout{n}_im": output.imag})
    return parameters


def ideal_mean(temp, harmonics=2001):
    """Bitstream mean of the ideal modulator on the bridge equations: square-wave drive and references,
    REF rising 5 and 3 CLK periods after DRV, every odd harmonic up to the given one."""
    delta = temp - 27.0
    resistance = BRIDGE_R * (1 + RESISTOR_TC1 * delta + RESISTOR_TC2 * delta * delta)
    products = {}
    for name, rise in REFERENCE_RISE_S.items():
        total = 0.0
        for n in range(1, harmonics + 1, 2):
            forward, _ = wien_admittances(resistance, BRIDGE_C, n * DRIVE_HZ)
            total += (forward * np.exp(2j * math.pi * n * DRIVE_HZ * rise)).real / (n * n)
        products[name] = total
    return products["theta1"] / (products["theta1"] - products["theta0"])


NOISE = {"noise_in_a_rthz": 0.0, "noise_vm_v_rthz": 0.0, "noise_vm_corner_hz": 0.0}
LEAVES = ("sirta_bias", "sirta_retime", "sirta_drive", "sirta_bridge", "sirta_chopper", "sirta_opamp",
          "sirta_sfbuf", "sirta_ota", "sirta_comp")


def characterise(temps):
    """Block simulations at the corner that signoff gives, for the parameters at each of temps.

    The bridge is simulated at every temperature in one ngspice session. The op-amp, OTA and
    followers are simulated at the ends and the middle of the range, one temperature after another
    because each starts from the operating point of the one before. The delays, the op-amp's output
    limits and the comparator's offset move by a few percent over the range and none of them moves
    the mean visibly, so each is simulated once, in the middle. Values between those temperatures are
    interpolated, which keeps the whole within its CPU budget.
    Returns {"temp": temperatures, name: values}; a failed simulation raises."""
    from model import params

    temps = sorted({float(temp) for temp in temps})
    if not temps:
        raise ModelError("no temperatures to characterise")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace").lower()
    absent = [leaf for leaf in LEAVES if not re.search(rf"(?m)^\s*\.subckt\s+{leaf}\b", netlist)]
    if absent:
        raise ModelError(f"the configuration supplies no {', '.join(absent)}: list every leaf in the bench's cell")

    middle = [(temps[0] + temps[-1]) / 2]
    span = sorted({temps[0], middle[0], temps[-1]})
    rows = [dict() for _ in temps]
    for block, points in ((params.bridge, temps), (params.amplifiers, span), (params.delays, middle),
                          (params.swing, middle), (params.comparator, middle)):
        found = block(points)
        for name in found[0]:
            values = [entry[name] for entry in found]
            for row, temp in zip(rows, temps):
                row[name] = float(np.interp(temp, points, values))
    cs_ci, cff_ci = int2_ratios()
    for row in rows:
        row.update({"int2_cs_ci": cs_ci, "int2_cff_ci": cff_ci})
    table = {"temp": np.array(temps)}
    for name in rows[0]:
        table[name] = np.array([row[name] for row in rows])
    return table


def parameters(table, temp):
    """The model's parameters at one temperature, by a polynomial through the nearest (up to four)
    characterised temperatures, with the noise sources off."""
    temps = np.asarray(table["temp"], dtype=float)
    if not temps[0] - 1e-6 <= temp <= temps[-1] + 1e-6:
        raise ModelError(f"{temp} C is outside the characterised {temps[0]:g} to {temps[-1]:g} C")
    nearest = np.sort(np.argsort(np.abs(temps - temp), kind="stable")[:4])
    points = temps[nearest]
    weights = np.array([np.prod([(temp - other) / (point - other) for other in points if other != point])
                        for point in points])
    result = {name: float(np.dot(weights, np.asarray(values)[nearest]))
              for name, values in table.items() if name != "temp"}
    result.update(NOISE)
    return result


def write_parameters(parameters, path):
    Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in parameters.items()))


def binary(engine, chop_cycles):
    """The simulator command for the harness; the default chop period is built by make model."""
    if engine == "verilator":
        folder = BUILD / ("verilator" if chop_cycles == CHOP_CYCLES else f"verilator_chop{chop_cycles}")
        executable = folder / "Vsirta_system"
        if not executable.exists():
            if chop_cycles == CHOP_CYCLES:
                raise ModelError(f"{executable} is missing: run make model")
            build_verilator(folder, chop_cycles)
        return [str(executable)]
    if engine == "icarus":
        if chop_cycles == CHOP_CYCLES:
            program = BUILD / "sirta_system.vvp"
            if not program.exists():
                raise ModelError(f"{program} is missing: run make model")
        else:
            program = BUILD / f"sirta_system_chop{chop_cycles}.vvp"
            build_icarus(program, chop_cycles)
        return ["vvp", "-n", str(program)]
    raise ModelError(f"unknown engine {engine}, expected verilator or icarus")


def build_icarus(program, chop_cycles):
    program.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program), "-s", "sirta_system_tb",
               f"-Psirta_system_tb.CHOP_CYCLES={chop_cycles}", *map(str, SOURCES), str(ICARUS_TOP)]
    subprocess.run(command, check=True, capture_output=True, timeout=300)


def build_verilator(folder, chop_cycles):
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-O3", "--unroll-count", "1", "--Mdir", str(folder),
               "-o", "Vsirta_system", "--top-module", "sirta_system", f"-GCHOP_CYCLES={chop_cycles}",
               "-CFLAGS", "-O2", *map(str, SOURCES), str(VERILATOR_MAIN)]
    subprocess.run(command, check=True, capture_output=True, timeout=1200)


def run(parameters, cycles, seeds, chop_cycles, engine):
    command = binary(engine, chop_cycles)
    with tempfile.TemporaryDirectory(prefix="sirta_model_") as folder:
        parameter_file = Path(folder) / "parameters.txt"
        seed_file = Path(folder) / "seeds.txt"
        write_parameters(parameters, parameter_file)
        seed_file.write_text("".join(f"{int(seed)}\n" for seed in seeds))
        command += [f"+params={parameter_file}", f"+seeds={seed_file}", f"+cycles={int(cycles)}"]
        # every conversion is about 0.1 CPU-second a 5000 cycles in Verilator, Icarus is a hundred times slower
        limit = 60 + len(seeds) * cycles * (2e-4 if engine == "verilator" else 2e-2)
        done = subprocess.run(command, capture_output=True, timeout=limit)
    output = done.stdout
    if done.returncode != 0 or b"sirta_model:" in output or b"sirta_system:" in output:
        message = (output + done.stderr).decode(errors="replace").strip().splitlines()
        raise ModelError(f"the model failed (exit {done.returncode}): {' '.join(message[-3:])}")
    lines = re.findall(rb"(?m)^([01]) ([01]) ([01])$", output)
    if len(lines) != cycles * len(seeds):
        raise ModelError(f"the model gave {len(lines)} drive cycles, expected {cycles * len(seeds)}")
    rows = np.array(lines, dtype=np.uint8).reshape(len(seeds), cycles, 3)
    result = []
    for conversion in rows:
        record = np.zeros(cycles, dtype=ROW)
        record["bit"], record["chop"], record["valid"] = conversion.T
        result.append(record)
    return result


def convert(parameters, cycles, seed=1, chop_cycles=CHOP_CYCLES, engine="verilator"):
    """Drive cycles after RST's first release: bit, chop and valid (0 in the reset cycle of each inversion)."""
    return run(parameters, cycles, [seed], chop_cycles, engine)[0]


def convert_many(parameters, cycles, seeds, chop_cycles=CHOP_CYCLES, engine="verilator"):
    """One conversion a seed, all in one simulator start."""
    if len(seeds) == 0:
        raise ModelError("no seeds")
    return run(parameters, cycles, list(seeds), chop_cycles, engine)
