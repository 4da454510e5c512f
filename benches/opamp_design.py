"""First-integrator op-amp design figures at the corner's process, supply and temperature."""

import math
import os
import re
from pathlib import Path

import numpy as np

import spicerun

# the op-amp's devices after its output chopper, whose noise the chopper does not move; a resistor drawn
# as a string of pieces (xrga1, xrga2, ...) counts under its own name
SECOND_STAGE = {
    "xm5p", "xm5n", "xm6p", "xm6n", "xm7p", "xm7n", "xrga", "xrgb", "xrza", "xrzb", "xrma", "xrmb",
    "xmon", "xmob", "xmt1", "xmt2", "xma1", "xmb1", "xma2", "xmb2", "xmpa", "xmpb", "xmpc", "xmpd",
    "xmnd", "xmne", "xmi0", "xmcm", "xmcd", "xmrs", "xmrf",
    "xswa", "xswb", "xsxa", "xsxb", "xckin", "xckip", "xckdn", "xckdp",
}
NOISE_FREQUENCIES = (100, 500e3, 1.5e6)
STEP_WINDOW = 200e-9
STEP_LEVEL = 0.1
MOS_NOISE = re.compile(r"^onoise\.m\.xopamp\.(\w+)\.m[^.]+$")
RES_NOISE = re.compile(r"^onoise_r\.xopamp\.(\w+)\.[^._]+$")


def opamp_text():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return re.search(r"(?ims)^\.subckt sirta_opamp .*?^\.ends", text).group(0).lower()


def first_stage_outputs(opamp):
    """The first stage's outputs: before the output chopper where the op-amp holds one, else the Miller node."""
    if re.search(r"(?m)^x\w+ ya ", opamp):
        return "ya", "yb"
    return "xa", "xb"


def chopper_conductance(opamp):
    """The on-state channel conductance of one path of the output chopper, as an ngspice expression."""
    switch = re.search(r"(?m)^(xswa) \S+ \S+ \S+ \S+ (sky130_fd_pr__\w+)", opamp)
    if switch:
        return f"@m.xopamp.{switch.group(1)}.m{switch.group(2)}[gds]"
    # the first cut's output chopper is a sirta_chopper transmission gate at the op-amp outputs
    return "@m.xchout.xs1n.msky130_fd_pr__nfet_01v8[gds] + @m.xchout.xs1p.msky130_fd_pr__pfet_01v8[gds]"


def loop_deck(opamp):
    """opamp_loop's integrator, REF and P1 held high: first-stage gain, noise and the chopper at its level."""
    ya, yb = first_stage_outputs(opamp)
    circuit = spicerun.deck_body(spicerun.ROOT / "benches" / "opamp_loop.sp").split(".control")[0]
    body = circuit + f"""
.control
op
let ron_ohm = 1/({chopper_conductance(opamp)})
let stage_level_v = v(xopamp.{ya})
print ron_ohm stage_level_v

* differential drive for the first stage's gain, then a source in series with the + input,
* to which the noise run refers
ac lin 1 1 1
let a1 = mag((v(xopamp.{ya})-v(xopamp.{yb}))/(v(inp)-v(inn)))
print a1
alter @vinjp[acmag]=1
alter @vinjn[acmag]=0
set filetype=ascii
ac lin 3 {NOISE_FREQUENCIES[0]:g} {3 * NOISE_FREQUENCIES[0]:g}
let out_low = mag(v(op)-v(on))
let stage_low = mag((v(xopamp.{ya})-v(xopamp.{yb}))/(v(inp)-v(inn)))
let gain_100hz = out_low[0]
let a1_100hz = stage_low[0]
print gain_100hz a1_100hz
ac lin 3 {NOISE_FREQUENCIES[1]:g} {NOISE_FREQUENCIES[2]:g}
let out_high = mag(v(op)-v(on))
let gain_500khz = out_high[0]
let gain_1500khz = out_high[2]
print gain_500khz gain_1500khz
noise v(op,on) vinjp lin 3 {NOISE_FREQUENCIES[0]:g} {3 * NOISE_FREQUENCIES[0]:g} 1
setplot previous
write noise_low.raw
noise v(op,on) vinjp lin 3 {NOISE_FREQUENCIES[1]:g} {NOISE_FREQUENCIES[2]:g} 1
setplot previous
write noise_high.raw
.endc
"""
    return spicerun.write_deck("opamp_noise", body)


def step_deck():
    body = spicerun.deck_body(spicerun.ROOT / "benches" / "int1_step.sp")
    body = re.sub(r"(?m)^\.(save|meas|tran|end)\b.*$", "", body)
    body += """
.save v(yp) v(yn) v(ref) v(rst)
.tran 0.2n 38u 0 0.5n
.control
run
set wr_singlescale
wrdata step.txt v(yp)-v(yn) v(ref) v(rst)
.endc
"""
    return spicerun.write_deck("opamp_step", body)


def opamp_noise(path):
    """Per frequency, the op-amp's output noise power in all and from its second stage alone."""
    names, rows = spicerun.read_raw(path)
    result = []
    for row in rows:
        total = second = 0.0
        for name, value in zip(names, row):
            match = MOS_NOISE.match(name) or RES_NOISE.match(name)
            if match:
                total += value * value
                if match.group(1) in SECOND_STAGE or match.group(1).rstrip("0123456789") in SECOND_STAGE:
                    second += value * value
        result.append((total, second))
    if not any(total for total, _ in result):
        raise spicerun.SimulationError(f"{path}: no op-amp device in the noise summary")
    return result


def read_columns(path):
    rows = np.loadtxt(path, skiprows=1)
    return rows if rows.ndim == 2 else rows[np.newaxis, :]


def input_steps(path):
    """Peak and duration of the differential input's move after each REF edge while the reset is open."""
    time, vin, ref, rst = read_columns(path).T
    level = ref.max() / 2
    edges = time[1:][np.diff(np.sign(ref - level)) != 0]
    peaks, durations = [], []
    for edge in edges:
        if np.interp(edge, time, rst) > level or edge + STEP_WINDOW > time[-1]:
            continue
        before = np.interp(edge - 2e-9, time, vin)
        inside = (time >= edge) & (time <= edge + STEP_WINDOW)
        move = np.abs(vin[inside] - before)
        peak = move.max()
        above = time[inside][move >= STEP_LEVEL * peak]
        peaks.append(peak)
        durations.append(above[-1] - edge)
    if len(peaks) < 8:
        raise spicerun.SimulationError(f"{path}: {len(peaks)} REF edges with the reset open, too few")
    return max(peaks), max(durations), len(peaks)


def measure():
    opamp = opamp_text()
    decks = [loop_deck(opamp), step_deck()]
    (values, failed), _ = spicerun.run_all(decks, minutes=20)
    folder = spicerun.folder()

    def need(name):
        return spicerun.need(values, failed, name, decks[0].name)

    print(f"a1 = {need('a1'):.1f}")
    print(f"chopper_ron_ohm = {need('ron_ohm'):.1f}")
    print(f"stage_level_v = {need('stage_level_v'):.4f}")

    # the second stage referred to the Miller node: a source there reaches the output A1 times
    # less than one at the op-amp input, whose closed-loop gain the noise run divides by
    _, second = opamp_noise(folder / "noise_low.raw")[0]
    print(f"second_stage_nv_100hz = {math.sqrt(second) * need('a1_100hz') / need('gain_100hz') * 1e9:.1f}")
    # the high-frequency runs take 500 kHz, 1 MHz and 1.5 MHz
    for (total, _), frequency in zip(opamp_noise(folder / "noise_high.raw")[::2], NOISE_FREQUENCIES[1:]):
        print(f"noise_nv_{frequency / 1e3:.0f}khz = {math.sqrt(total) / need(f'gain_{frequency / 1e3:.0f}khz') * 1e9:.3f}")

    peak, duration, count = input_steps(folder / "step.txt")
    print(f"input_step_peak_mv = {peak * 1e3:.3f}")
    print(f"input_step_ns = {duration * 1e9:.2f}")
    print(f"input_step_edges = {count}")


if __name__ == "__main__":
    spicerun.main(measure)
