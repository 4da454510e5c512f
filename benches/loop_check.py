"""First-integrator differential loop by double injection, on opamp_loop's circuit."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import spicerun

SWEEP = "dec 40 10k 1g"
DRAWN = ("sirta_opamp", "sirta_drive", "sirta_bridge")
LEAVES = ("sirta_bias", "sirta_chopper", "sirta_sfbuf", "sirta_ota", "sirta_opamp", "sirta_drive", "sirta_bridge")

# REF and P1 levels of the four chopper and follower-load states, as in opamp_loop
STATES = {"hh": ("{vdd}", "{vdd}"), "lh": ("0", "{vdd}"), "ll": ("0", "0"), "hl": ("{vdd}", "0")}

# current injection at the driving side of the break, off until its own run; opamp_loop holds the
# same two sources, so only the known-answer test adds these
CURRENT_SOURCES = """
iinjp 0 yp dc 0 ac 0
iinjn 0 yn dc 0 ac 0
"""


def injection_runs(tag, sweep=SWEEP):
    """Control lines for one state: a differential voltage injection, then a differential current
    injection, each writing the break's differential voltages and current to its own file."""
    lines = []
    for kind, (volts, amps) in (("v", (0.5, 0)), ("i", (0, 0.5))):
        lines += [
            f"alter @vinjp[acmag]={volts}",
            f"alter @vinjn[acmag]={-volts}",
            f"alter @iinjp[acmag]={amps}",
            f"alter @iinjn[acmag]={-amps}",
            f"ac {sweep}",
            "let va = v(yp)-v(yn)",
            "let vb = v(inp)-v(inn)",
            "let ib = i(vinjp)-i(vinjn)",
            "let out = v(op)-v(on)" if kind == "v" else "let out = vb",
            f"wrdata {tag}_{kind}.txt real(va) imag(va) real(vb) imag(vb) real(ib) imag(ib) real(out) imag(out)",
        ]
    return "\n".join(lines) + "\n"


def read_run(path):
    """Frequency and the complex va, vb, ib and out of one wrdata file."""
    rows = np.loadtxt(path)
    rows = rows[np.newaxis, :] if rows.ndim == 1 else rows
    frequency = rows[:, 0]
    values = rows[:, 1::2]
    return frequency, [values[:, index] + 1j * values[:, index + 1] for index in range(0, values.shape[1], 2)]


def double_injection(voltage_run, current_run, injected=1.0):
    """Loop gain by Middlebrook's double injection, and the voltage-injection ratio alone.

    vinjp runs from the op-amp input (inp) to the driving side (yp), so i(vinjp) flows from the
    op-amp side into the driving side, and the driving side takes the injected current plus it."""
    va, vb, _, _ = voltage_run
    _, _, ib, _ = current_run
    tv = -va / vb
    ti = (injected + ib) / -ib
    return (tv * ti - 1) / (tv + ti + 2), tv


def unwrapped_phase(gain):
    """Phase in degrees, continuous over frequency and between -180 and 180 at the sweep's start."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * round(phase[0] / 360)


def crossings(frequency, values, level):
    """Log-frequency interpolated points where values falls through level."""
    points = []
    for index in range(len(values) - 1):
        if values[index] >= level > values[index + 1]:
            share = (values[index] - level) / (values[index] - values[index + 1])
            low, high = np.log(frequency[index]), np.log(frequency[index + 1])
            points.append((index, math.exp(low + share * (high - low))))
    return points


def at(frequency, values, point):
    return float(np.interp(np.log(point), np.log(frequency), values))


def margins(frequency, gain):
    """Unity-gain frequency and phase margin at the lowest unity crossing, the smallest phase
    margin over every crossing, and the gain margin at the worst -180 degree crossing below unity."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)
    unity = crossings(frequency, magnitude, 0.0)
    if not unity:
        raise spicerun.SimulationError("the loop gain never falls through 1")
    phase_margins = [180 + at(frequency, phase, point) for _, point in unity]
    gain_margins = []
    for turn in range(1, 4):
        for _, point in crossings(frequency, phase, 180 - 360 * turn):
            level = at(frequency, magnitude, point)
            if level < 0:
                gain_margins.append((-level, point))
    gain_margin, phase_crossing = min(gain_margins) if gain_margins else (math.inf, math.nan)
    return {
        "unity_mhz": unity[0][1] / 1e6,
        "pm_deg": phase_margins[0],
        "pm_worst_deg": min(phase_margins),
        "unity_count": len(unity),
        "gm_db": gain_margin,
        "phase_crossing_mhz": phase_crossing / 1e6,
        "peak": float(np.max(np.abs(1 / (1 + gain)))),
        "peak_mhz": float(frequency[np.argmax(np.abs(1 / (1 + gain)))] / 1e6),
    }


def cells(drawn=DRAWN):
    """signoff's cells with the drawn ones taken from their extractions, as the sign-off
    configuration takes them; a command bench is only given the schematics."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for cell in drawn:
        extracted = spicerun.ROOT / "build" / "extraction" / f"{cell}.spice"
        if not extracted.exists():
            raise spicerun.SimulationError(f"{extracted} is missing (make gds)")
        text = re.sub(rf"(?ims)^\.subckt {cell}\s.*?^\.ends\b[^\n]*\n?", "", text)
        text += "\n" + extracted.read_text()
    path = spicerun.folder() / "loop_cells.spice"
    path.write_text(text)
    return path


def loop_deck(drawn=DRAWN):
    circuit = spicerun.deck_body(spicerun.ROOT / "benches" / "opamp_loop.sp").split(".control")[0]
    # the deck's own copies of the leaves would stand beside the library's
    circuit = re.sub(r"(?m)^\.include \S+/(cir|build/extraction)/(sirta_\w+)\.spice\n",
                     lambda match: "" if match.group(2) in LEAVES else match.group(0), circuit)
    control = [".control"]
    for tag, (ref, p1) in STATES.items():
        control += [f"alter vref dc={ref}", f"alter vp1 dc={p1}", "op", injection_runs(tag)]
    control.append(".endc")
    control = "\n".join(control).replace("{vdd}", "$supply_level")
    control = control.replace(".control\n", ".control\nop\nlet supply = v(vdd)\nset supply_level = \"$&supply\"\n", 1)
    path = spicerun.folder() / "loop_check.sp"
    path.write_text("\n".join([f"loop_check at {os.environ['SIGNOFF_CORNER']}",
                               f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {cells(drawn)}", circuit + control, ".end", ""]))
    return path


def measure():
    # --schematic-opamp keeps the op-amp's schematic while the drive and bridge stay extracted,
    # to compare changes to the op-amp before they are drawn
    drawn = tuple(cell for cell in DRAWN if cell != "sirta_opamp") if "--schematic-opamp" in sys.argv else DRAWN
    deck = loop_deck(drawn)
    spicerun.run(deck, minutes=20)
    folder = spicerun.folder()
    worst = {}
    for tag in STATES:
        frequency, voltage_run = read_run(folder / f"{tag}_v.txt")
        _, current_run = read_run(folder / f"{tag}_i.txt")
        gain, single = double_injection(voltage_run, current_run)
        loop = margins(frequency, gain)
        alone = margins(frequency, single)
        opamp = 20 * np.log10(np.abs(voltage_run[3] / voltage_run[1]))
        gbw = crossings(frequency, opamp, 0.0)[0][1] / 1e6
        print(f"{tag}_unity_mhz = {loop['unity_mhz']:.4g}")
        print(f"{tag}_pm_deg = {loop['pm_deg']:.4g}")
        print(f"{tag}_pm_worst_deg = {loop['pm_worst_deg']:.4g}")
        print(f"{tag}_gm_db = {loop['gm_db']:.4g}")
        print(f"{tag}_phase_crossing_mhz = {loop['phase_crossing_mhz']:.4g}")
        print(f"{tag}_peak = {loop['peak']:.4g}")
        print(f"{tag}_peak_mhz = {loop['peak_mhz']:.4g}")
        print(f"{tag}_single_pm_deg = {alone['pm_deg']:.4g}")
        print(f"{tag}_single_gm_db = {alone['gm_db']:.4g}")
        print(f"{tag}_gbw_mhz = {gbw:.4g}")
        low = frequency <= 1e6
        mismatch = float(np.max(np.abs(gain[low] / single[low] - 1)))
        print(f"{tag}_single_error_pct = {100 * mismatch:.3g}")
        for name, value in (("unity_mhz", loop["unity_mhz"]), ("gbw_mhz", gbw), ("pm_deg", loop["pm_worst_deg"]),
                            ("gm_db", loop["gm_db"]), ("single_pm_deg", alone["pm_deg"]), ("peak", -loop["peak"])):
            worst[name] = min(worst.get(name, value), value)
    worst["peak"] = -worst["peak"]
    for name, value in worst.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spicerun.main(measure)
