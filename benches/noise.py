"""Resolution of a 10 ms conversion: the front end's .noise at the corner, fed into the model."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import drift
import spicerun

sys.path.insert(0, str(spicerun.ROOT))
from model import decimate, model, resolution, trim  # noqa: E402
from model.trim_polynomial import COEFFICIENTS  # noqa: E402

DRIVE_HZ = 500e3
CYCLE_S = 1 / DRIVE_HZ
CYCLES = 2 * decimate.CHOP_CYCLES
CHARACTERISED = (-40, 125)
SEEDS = range(1, 201)
QUANTIZATION_STEPS = 40
QUANTIZATION_SPAN_K = 0.2
# REF rises 5 (bit 1) and 3 (bit 0) CLK periods after DRV
REFERENCE_LAG_S = (625e-9, 375e-9)
STATES = ("ref1", "ref0")
START_NODESET = ".nodeset v(bp)=0.75 v(bn)=0.75 v(xint1.cmc)=0.64 v(op)=0.5 v(on)=0.5 v(ypi)=0.5 v(yni)=0.5\n"
# direct Newton never converges here, so it gives up early and a short gmin ramp hands over to
# source stepping: 1.5 s an operating point in place of 4 to 6 s
STEPPING = ".option itl1=10 gminsteps=5\n"
COLD_START_C = -40.0
# the transfer from itest to the charge on C_int at the drive frequency, against 2/(w C_int): far
# from 1, the integrator has lost its virtual ground
TRANSFER_RANGE = (0.7, 1.3)
ESTIMATE = "(estimate from .noise with REF held, model conversions)"
# the demodulator folds every odd harmonic, each weighted by the share of its current that reaches
# C_int; that share peaks near the loop's crossover (about 35 MHz at ss_cold, 125 C) and falls above
# it, so the sum runs well past the peak
HARMONICS = 255
LOW_FREQUENCIES = (10, 100, 1e3, 10e3)
DECK_MINUTES = 4
READINGS_FILE = "readings.csv"
# the op-amp's nets after its output chopper; a device on one of them, or on a resistor string
# that ends on one, stands outside the chopper
SECOND_STAGE_NETS = {"xa", "xb", "ga", "gb", "outp", "outn", "pb", "cmc", "ckb", "ckd"}
KIT_DEVICE = re.compile(r"sky130_fd_pr__(\w+)")
# a device's own total in a noise summary, not its parts (1overf, thermal, id and so on)
DEVICE_NOISE = re.compile(r"^onoise\.m\.(.+\.m[^.]+)$|^onoise_r\.(.+\.[^.]+)$")
PARTS = re.compile(r"_(1overf|thermal)$")
GROUPS = (("xbridge.", "bridge"), ("xint1.xopamp.", "opamp"), ("xint1.xh", "hold"), ("xbias.", "bias"),
          ("xdrive.", "drive"), ("xint1.xchin.", "chopper"))


def int1_copy():
    """sirta_int1 as drawn in cir/, with the op-amp inputs and C_int's plates brought out, and C_int
    bridged for the operating point.

    The op-amp's inputs become ports YPI/YNI, so that a source in series with them can refer the
    second stage's noise to the input. C_int's plates (SP, SN, OP, ON) become ports so that the bench
    can read the charge that the demodulated current leaves on them. An inductor across each C_int
    gives the differential loop a dc path; it is open at every frequency measured and makes no noise.
    """
    text = (spicerun.ROOT / "cir" / "sirta_int1.spice").read_text()
    changes = [
        (r"(?im)^\.subckt\s+sirta_int1\s+(.*)$", r".subckt sirta_int1_noise \1 YPI YNI SP SN OP ON"),
        (r"(?im)^(XOPAMP\s+\S+\s+\S+\s+)YP\s+YN\b", r"\1YPI YNI"),
        (r"(?im)^\.ends\b.*$", "LHOLDP SP ON 1e6\nLHOLDN SN OP 1e6\n.ends"),
    ]
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise spicerun.SimulationError(f"cir/sirta_int1.spice: {pattern} matched {count} times, not once")
    return text


def front_end_circuit(includes):
    return f"""
{includes}
.include {spicerun.ROOT}/cir/sirta_int2.spice
{int1_copy()}
vsupply vdd 0 {{vdd}}

* bias, drive held high, bridge, comparator bias returned to vdd
xbias vdd 0 vcm iopa isf iota icmp sirta_bias
vcmp vdd icmp 0
vdrv drvsrc 0 {{vdd}}
rdrv drvsrc drv 200
xdrive vdd 0 drv dp dn sirta_drive
xbridge dp dn yp yn 0 sirta_bridge

* reference and reset held static
vref refsrc 0 {{vdd}}
rref refsrc ref 200
vrst rstsrc 0 0
rrst rstsrc rst 200

* a differential current at the virtual ground, as the bridge gives it, and a source in series
* with each op-amp input
itest yp yn dc 0 ac 1
vinjp ypi yp dc 0 ac 0
vinjn yni yn dc 0 ac 0
xint1 vdd 0 yp yn ref rst vcm iopa isf bp bn ypi yni sp sn op on sirta_int1_noise

* the voltage across both integrating capacitors: the charge of the demodulated current alone,
* without the op-amp's own voltage noise that the output carries beside it
bcharge charge 0 v = v(sp) - v(on) - v(sn) + v(op)

* second integrator sampling; its reset held on gives the ota a dc point
vp1 p1src 0 {{vdd}}
rp1 p1src p1 200
vp2 p2src 0 0
rp2 p2src p2 200
vrst2 rst2src 0 {{vdd}}
rrst2 rst2src rst2 200
xint2 vdd 0 bp bn p1 p2 rst2 vcm iota lp ln sirta_int2
"""


def front_end_deck(circuit, name, states, nodesets=START_NODESET):
    """Densities at the odd harmonics of the drive with REF held in each of states, and with REF
    high, the second stage's noise at low frequency referred to the op-amp input."""
    harmonics = f"lin {(HARMONICS + 1) // 2} {DRIVE_HZ:g} {HARMONICS * DRIVE_HZ:g}"
    low = f"dec 1 {LOW_FREQUENCIES[0]:g} {LOW_FREQUENCIES[-1]:g}"
    control = []
    for state in states:
        control.append(f"""alter vref dc={os.environ["SIGNOFF_VDD"] if state == "ref1" else 0}
alter @vinjp[acmag]=0
alter @itest[acmag]=1
noise v(charge) itest {harmonics} 1
setplot previous
write noise_{state}.raw
""")
        if state == "ref1":
            control.append(f"""alter @itest[acmag]=0
alter @vinjp[acmag]=1
noise v(op,on) vinjp {low} 1
setplot previous
write noise_low.raw
""")
    body = f"{circuit}\n{nodesets}\n{STEPPING}.control\nset filetype=ascii\n{''.join(control)}.endc\n"
    return spicerun.write_deck(name, body)


def chained_nodesets(circuit, state, temp):
    """Nodesets for one REF state at temp: the operating point found at -40 C and carried to the
    middle of the range, each step starting from the one before, from which the deck at temp starts."""
    nodesets = START_NODESET
    for step, point in enumerate(sorted({COLD_START_C, (COLD_START_C + temp) / 2})):
        level = os.environ["SIGNOFF_VDD"] if state == "ref1" else 0
        control = (f".control\noption temp={point:g}\nalter vref dc={level}\nop\nset filetype=ascii\n"
                   f"write chain_{state}_{step}.raw all\n.endc\n")
        deck = spicerun.write_deck(f"noise_chain_{state}_{step}", circuit + nodesets + STEPPING + control)
        spicerun.run(deck, DECK_MINUTES)
        if transient_start(deck):
            raise spicerun.SimulationError(f"{deck.name}: an operating point fell back to a transient run")
        names, rows = spicerun.read_raw(deck.parent / f"chain_{state}_{step}.raw")
        nodesets = "\n".join(f".nodeset {name}={value:.9g}" for name, value in zip(names, rows[0])
                              if name.startswith("v(") and "#" not in name) + "\n"
    return nodesets


def transient_start(deck):
    return "Transient op started" in deck.with_suffix(".log").read_text(errors="replace")


def kit_devices(subckt):
    """{instance: (nodes, kit model)} of the kit devices in one subcircuit of the simulated netlist."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    found = re.search(rf"(?ims)^\.subckt\s+{subckt}\b.*?^\.ends", text)
    if not found:
        raise spicerun.SimulationError(f"the netlist holds no {subckt}")
    devices = {}
    for line in found.group(0).lower().replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        for index, word in enumerate(words[1:], start=1):
            if KIT_DEVICE.match(word):
                devices[words[0]] = (words[1:index], word)
                break
    return devices


def second_stage(devices):
    """The op-amp's devices after its output chopper: a transistor with a terminal on one of its nets,
    or a resistor in a string that reaches one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for nodes, model in devices.values():
        if "res" in model:
            ends = [node for node in nodes[:2] if node not in ("vdd", "vss")]
            if len(ends) == 2:
                parent[root(ends[0])] = root(ends[1])
    reached = {root(net) for net in SECOND_STAGE_NETS}
    found = set()
    for name, (nodes, model) in devices.items():
        terminals = nodes[:2] if "res" in model else nodes[:3]
        if "fet" in model and SECOND_STAGE_NETS & set(terminals):
            found.add(name)
        elif "res" in model and any(root(node) in reached for node in terminals):
            found.add(name)
    if not found:
        raise spicerun.SimulationError("no op-amp device stands after the output chopper")
    return found


def contributions(path):
    """Frequencies, input-referred total density, each device's input-referred density, and the
    transfer from the input source to the output, from a noise summary."""
    names, rows = spicerun.read_raw(path)
    index = {name: position for position, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in index:
            raise spicerun.SimulationError(f"{path} holds no {needed}")
    frequency = rows[:, index["frequency"]]
    total = rows[:, index["inoise_spectrum"]]
    gain = rows[:, index["onoise_spectrum"]] / total
    devices = {}
    for name, position in index.items():
        match = DEVICE_NOISE.match(name)
        if match and not PARTS.search(name):
            path_name = match.group(1) or match.group(2)
            devices[path_name] = devices.get(path_name, 0.0) + (rows[:, position] / gain) ** 2
    if not devices:
        raise spicerun.SimulationError(f"{path} holds no device's noise")
    return frequency, total, {name: np.sqrt(power) for name, power in devices.items()}, gain


def group(name):
    for prefix, label in GROUPS:
        if name.startswith(prefix):
            return label
    return "other"


def front_end_noise(cint_f):
    """The model's noise parameters from the front end's .noise at the corner."""
    circuit = front_end_circuit(drift.leaf_includes())
    deck = front_end_deck(circuit, "noise_front", STATES)
    spicerun.run(deck, DECK_MINUTES)

    # a transient operating point can leave the integrator latched; where gmin and source stepping
    # fail, each REF state starts again from -40 C
    if transient_start(deck):
        temp = float(os.environ["SIGNOFF_TEMP"])
        print("operating_point_chained = 1")
        for state in STATES:
            deck = front_end_deck(circuit, f"noise_{state}", [state], chained_nodesets(circuit, state, temp))
            spicerun.run(deck, DECK_MINUTES)
            if transient_start(deck):
                raise spicerun.SimulationError(f"{deck.name}: an operating point fell back to a transient run")
    folder = spicerun.folder()

    # white current at the virtual ground, REF in each state
    powers = []
    for state in STATES:
        frequency, total, devices, transfer = contributions(folder / f"noise_{state}.raw")
        shares_to_cint = transfer * 2 * math.pi * frequency * cint_f / 2
        share = shares_to_cint[0]
        print(f"transfer_{state} = {share:.4f}")
        print(f"transfer_peak_{state} = {np.max(shares_to_cint):.3f}")
        print(f"transfer_peak_{state}_mhz = {frequency[np.argmax(shares_to_cint)] / 1e6:.1f}")
        if not TRANSFER_RANGE[0] < share < TRANSFER_RANGE[1]:
            raise spicerun.SimulationError(f"{deck.name}: with REF {state[-1]} the charge on C_int takes {share:.3f} "
                                           f"of the test current, so the integrator has lost its virtual ground")
        # the current that reaches C_int, which the demodulator folds
        powers.append((total * shares_to_cint) ** 2)
        shares = {}
        for name, density in devices.items():
            shares[group(name)] = shares.get(group(name), 0.0) + density[0] ** 2
        resistors = sum(density[0] ** 2 for name, density in devices.items()
                        if name.startswith("xbridge.") and "res_generic_po" in name)
        if resistors <= 0:
            raise spicerun.SimulationError("the bridge's poly resistors make no noise")
        for label in sorted(shares):
            print(f"in_{label}_{state}_fa_rthz = {math.sqrt(shares[label]) * 1e15:.2f}")
    density = np.sqrt(np.mean(powers, axis=0))
    for order in (1, 3, 9, 31, 63, 127, 255):
        print(f"in_h{order}_fa_rthz = {density[(order - 1) // 2] * 1e15:.2f}")
    folded = resolution.folded_density(frequency, density, DRIVE_HZ)
    print(f"in_folded_fa_rthz = {folded * 1e15:.2f}")

    # second stage, in step with REF
    frequency, total, devices, _ = contributions(folder / "noise_low.raw")
    after = second_stage(kit_devices("sirta_opamp"))
    power = np.zeros_like(total)
    for name, density in devices.items():
        parts = name.split(".")
        if parts[:2] == ["xint1", "xopamp"] and parts[2] in after:
            power += density ** 2
    for value, hertz in zip(np.sqrt(power), frequency):
        print(f"vm_{hertz:.0f}hz_nv_rthz = {value * 1e9:.4f}")
    white, corner = resolution.flicker_fit(frequency, np.sqrt(power))

    # itest carries one half's current, and the model integrates the difference of the halves
    return {"noise_in_a_rthz": float(2 * folded), "noise_vm_v_rthz": float(white), "noise_vm_corner_hz": float(corner)}


def harmonic_sum(parameters, name, lag_s=0.0):
    """sum over n of Re(Y_n exp(j n w lag)) / n^2 for one of the model's bridge admittances."""
    total = 0.0
    for order in model.HARMONICS:
        value = complex(parameters[f"{name}{order}_re"], parameters[f"{name}{order}_im"])
        total += (value * np.exp(2j * math.pi * order * DRIVE_HZ * lag_s)).real / order ** 2
    return total


def reading(parameters, seed=1):
    return decimate.reading(model.convert(parameters, CYCLES, seed=seed))


def measure():
    temp = float(os.environ["SIGNOFF_TEMP"])
    table = model.characterise(list(CHARACTERISED))
    quiet = model.parameters(table, temp)
    noise = front_end_noise(quiet["cint_f"])
    for name, value in noise.items():
        if quiet.get(name) != 0:
            raise spicerun.SimulationError(f"the characterised parameters already hold {name}")
        print(f"{name} = {value:.4e}")

    # the trim's slope at this corner, from noise-free conversions at the trim points
    fit = trim.TwoPoint.from_means(reading(model.parameters(table, trim.TRIM_LOW_C)),
                                   reading(model.parameters(table, trim.TRIM_HIGH_C)), COEFFICIENTS)

    noisy = dict(quiet, **noise)
    readings = [decimate.reading(stream) for stream in model.convert_many(noisy, CYCLES, SEEDS)]
    rms, uncertainty = resolution.rms_with_uncertainty(readings)
    slope = abs(fit.slope(float(np.mean(readings))))
    np.savetxt(spicerun.folder() / READINGS_FILE, (np.array(readings) - np.mean(readings)) * slope * 1e3, fmt="%.6f",
               header=f"reading less the mean, mK, {len(readings)} conversions at {os.environ['SIGNOFF_CORNER']}, "
                      f"{temp:g} C, estimate from .noise")
    print(f"slope_k = {slope:.2f}")
    print(f"res_mk = {rms * slope * 1e3:.4f} {ESTIMATE}")
    print(f"res_mk_uncertainty = {uncertainty * slope * 1e3:.4f} {ESTIMATE}")

    # deterministic estimate: the densities through the decimator's weights, in units of the bitstream
    # mean, and the quantization error left by a noise-free sweep across a few steps of the reading
    vdd = quiet["vdd_v"]
    swing = abs(vdd * 8 / math.pi ** 2 * (harmonic_sum(quiet, "bridge_y", REFERENCE_LAG_S[1])
                                           - harmonic_sum(quiet, "bridge_y", REFERENCE_LAG_S[0])))
    conductance = 8 / math.pi ** 2 * harmonic_sum(quiet, "bridge_yout")
    current = resolution.white_rms(noise["noise_in_a_rthz"], CYCLE_S) / swing
    vm = math.hypot(resolution.white_rms(noise["noise_vm_v_rthz"], CYCLE_S),
                    resolution.flicker_rms(noise["noise_vm_v_rthz"], noise["noise_vm_corner_hz"], CYCLE_S))
    vm *= conductance / swing
    first, last = float(table["temp"][0]), float(table["temp"][-1])
    low = min(max(temp - QUANTIZATION_SPAN_K / 2, first), last - QUANTIZATION_SPAN_K)
    steps = np.linspace(low, low + QUANTIZATION_SPAN_K, QUANTIZATION_STEPS)
    sweep = np.array([reading(model.parameters(table, float(step))) for step in steps])
    quantization = float(np.std(sweep - np.polyval(np.polyfit(steps, sweep, 1), steps), ddof=2))
    for label, value in (("in", current), ("vm", vm), ("quantization", quantization)):
        print(f"res_det_{label}_mk = {value * slope * 1e3:.4f} {ESTIMATE}")
    print(f"res_det_mk = {math.sqrt(current ** 2 + vm ** 2 + quantization ** 2) * slope * 1e3:.4f} {ESTIMATE}")


if __name__ == "__main__":
    spicerun.main(measure)
