"""Block simulations that give the real-number model its parameters, at the corner that signoff gives."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402

DRIVE_HZ = 500e3
HARMONICS = list(range(1, 32, 2))
DECK_MINUTES = 5
# the op-amp's open-loop input, enough to hold either output at its limit
SWING_INPUT = 0.025
# the comparator's input ramp, one decision every 100 ns
COMPARE_RAMP = 0.032
COMPARE_DECISIONS = 32
COMPARE_PERIOD = 100e-9
COMPARE_FIRST = 50e-9


class CharacterisationError(RuntimeError):
    pass


def mim_size(path, instance):
    """W and L of a MIM capacitor in a schematic, as drawn there."""
    match = re.search(rf"(?im)^{instance}\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)", Path(path).read_text())
    if not match:
        raise CharacterisationError(f"{path} has no MIM capacitor {instance}")
    return match[1], match[2]


def temperature_blocks(temps, body, **fields):
    """The same control lines at every temperature. There is no reset between them, which would
    reload the circuit: every block sets its own sources, and the mismatch draw stays."""
    return "\n".join(f"option temp={temp:g}\n" + body.format(index=index, **fields) for index, temp in enumerate(temps))


def need(values, failed, name, deck):
    return spicerun.need(values, failed, name, deck.name)


def read_columns(path, columns):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if rows.shape[1] != columns or len(rows) == 0:
        raise CharacterisationError(f"{path}: {rows.shape} values, expected rows of {columns}")
    return rows


# bridge with its drive, output into a virtual ground at VCM: the drive's rails carry the ac source,
# so DP (held low) and DN (held high) follow them through the output devices
BRIDGE_DECK = """
vbvdd bvdd 0 dc {{vdd}} ac -0.5
vbvss bvss 0 dc 0 ac 0.5
vbdrv bdrv 0 0
xbdrive bvdd bvss bdrv bdp bdn sirta_drive
xbridge bdp bdn byp byn 0 sirta_bridge
vbcm bcm 0 0.5
vbyp byp bcm dc 0 ac 0
vbyn byn bcm dc 0 ac 0

* integrating capacitor of the first integrator, drawn as in its schematic
xbcint bcint 0 sky130_fd_pr__cap_mim_m3_1 W={cint_w} L={cint_l}
vbcint bcint 0 dc 0 ac 1

.control
set wr_singlescale
{blocks}
.endc
"""

BRIDGE_BLOCK = f"""alter @vbvdd[acmag]=-0.5
alter @vbvss[acmag]=0.5
alter @vbyp[acmag]=0
alter @vbyn[acmag]=0
op
let vdd_t{{index}} = v(bdn) - v(bdp)
print vdd_t{{index}}
ac lin {len(HARMONICS)} {DRIVE_HZ:g} {HARMONICS[-1] * DRIVE_HZ:g}
let forward = i(vbyp) - i(vbyn)
let cint = mag(i(vbcint))/(2*pi*frequency)
let cint_t{{index}} = real(cint[0])
print cint_t{{index}}
alter @vbvdd[acmag]=0
alter @vbvss[acmag]=0
alter @vbyp[acmag]=0.5
alter @vbyn[acmag]=-0.5
ac lin {len(HARMONICS)} {DRIVE_HZ:g} {HARMONICS[-1] * DRIVE_HZ:g}
let output = i(vbyn) - i(vbyp)
let forward = ac{{first}}.forward
wrdata bridge_t{{index}}.txt forward output
"""


def bridge(temps):
    """Differential transadmittance and output admittance at the odd harmonics, and C_int, at each temperature."""
    width, length = mim_size(ROOT / "cir" / "sirta_int1.spice", "XCINTP")
    blocks = "\n".join(f"option temp={temp:g}\n" + BRIDGE_BLOCK.format(index=index, first=2 * index + 1)
                       for index, temp in enumerate(temps))
    deck = spicerun.write_deck("model_bridge", BRIDGE_DECK.format(cint_w=width, cint_l=length, blocks=blocks))
    values, failed = run(deck)
    result = []
    for index in range(len(temps)):
        rows = read_columns(deck.parent / f"bridge_t{index}.txt", 5)
        frequency = rows[:, 0]
        if len(rows) != len(HARMONICS) or not np.allclose(frequency, np.array(HARMONICS) * DRIVE_HZ, rtol=1e-9):
            raise CharacterisationError(f"{deck.name}: harmonics at {frequency}, expected odd multiples of {DRIVE_HZ:g} Hz")
        entry = {"vdd_v": need(values, failed, f"vdd_t{index}", deck),
                 "cint_f": need(values, failed, f"cint_t{index}", deck)}
        for n, (_, forward_re, forward_im, output_re, output_im) in zip(HARMONICS, rows):
            entry.update({f"bridge_y{n}_re": forward_re, f"bridge_y{n}_im": forward_im,
                          f"bridge_yout{n}_re": output_re, f"bridge_yout{n}_im": output_im})
        result.append(entry)
    return result


# an OTA in unity gain with series injection, beside the integrator
OTA_CIRCUIT = """
vosupply ovdd 0 {vdd}
xobias ovdd 0 ovcm oiopa oisf oiota oicmp sirta_bias
voiopa ovdd oiopa 0
voisf ovdd oisf 0
voicmp ovdd oicmp 0
xota ovdd 0 oinp oinn olp oln ocmc ovcm oiota sirta_ota
voinjn olp oinn dc 0 ac 0.5
voinjp oln oinp dc 0 ac -0.5
"""

# the op-amp in opamp_loop's integrator, with the bridge and drive as its input load
AMPLIFIER_BLOCK = f"""op
set filetype=ascii
write point.raw all
let miller_t{{index}} = v(xopamp.xa) - v(xopamp.xb)
let output_t{{index}} = v(op) - v(on)
print miller_t{{index}} output_t{{index}}
ac dec 10 10 300meg
let aol = (v(op)-v(on))/(v(inp)-v(inn))
let aol_db = db(aol)
meas ac gbw_t{{index}} when aol_db=0
let first = mag((v(xopamp.ya)-v(xopamp.yb))/(v(inp)-v(inn)))
let second = mag((v(op)-v(on))/(v(xopamp.xa)-v(xopamp.xb)))
let follow = mag((v(bp)-v(bn))/(v(op)-v(on)))
let ota = mag((v(olp)-v(oln))/(v(oinp)-v(oinn)))
let ota_t{{index}} = real(ota[0])
let a1_t{{index}} = real(first[0])
let a2_t{{index}} = real(second[0])
let follower_t{{index}} = real(follow[0])
print a1_t{{index}} a2_t{{index}} follower_t{{index}} ota_t{{index}}
"""


# source stepping alone finds the integrator's point from the cold end at most corners; some mismatch
# samples need a short gmin ramp handed over to source stepping, or a start in the middle of the range
START_STEPPING = (".option gminsteps=0\n", ".option itl1=10 gminsteps=5\n")


def run(deck):
    """Runs a deck, and refuses an operating point that fell back to a transient one, whose
    latches and keepers can settle anywhere."""
    values, failed = spicerun.run(deck, DECK_MINUTES)
    if "Transient op started" in deck.with_suffix(".log").read_text(errors="replace"):
        raise CharacterisationError(f"{deck.name}: an operating point fell back to a transient run")
    return values, failed


def integrator_circuit():
    """opamp_loop's circuit without its own leaf includes, which the configuration supplies."""
    body = spicerun.deck_body(ROOT / "benches" / "opamp_loop.sp").split(".control")[0]
    lines = [line for line in body.split("\n")
             if not (line.lower().startswith(".include") and "sirta_int2" not in line)]
    return "\n".join(lines)


def amplifier_circuit():
    return integrator_circuit() + OTA_CIRCUIT


def nodesets(raw):
    """Every node voltage of an operating point written by ngspice, as nodesets."""
    lines = Path(raw).read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split("\t")[2] for index in range(count)]
    numbers = " ".join(lines[lines.index("Values:") + 1:]).split()[1:]
    return "\n".join(f".nodeset {name}={value}" for name, value in zip(names, numbers)
                     if name.startswith("v(") and "#" not in name)


def starting_point(circuit, name, temps):
    """Nodesets of one independent part of the amplifier deck. The integrator and the OTA each find
    their point alone, while source stepping of both at once fails on some mismatch samples."""
    starts = [(start, stepping) for start in (temps[0], temps[len(temps) // 2]) for stepping in START_STEPPING]
    for attempt, (start, stepping) in enumerate(starts):
        control = f".control\noption temp={start:g}\nop\nset filetype=ascii\nwrite point.raw all\n.endc\n"
        deck = spicerun.write_deck(f"model_start_{name}_{attempt}", circuit + stepping + control)
        try:
            run(deck)
            return nodesets(deck.parent / "point.raw")
        except CharacterisationError:
            if attempt == len(starts) - 1:
                raise


def amplifiers(temps):
    """Op-amp gain, GBW and offset in step with REF, follower gain and OTA gain, at each temperature.

    The integrator's operating point converges by source stepping alone, and only from the cold end
    at every corner. Each temperature therefore starts from the nodesets of the one before, from the
    coldest up, which takes about ten Newton iterations; a whole set of nodesets is needed, and each
    temperature is a run of its own because nodesets are read with the netlist."""
    circuit = amplifier_circuit()
    guess = "\n".join(starting_point(part, name, temps) for name, part in
                      (("integrator", integrator_circuit()), ("ota", OTA_CIRCUIT)))

    result = []
    for index, temp in enumerate(temps):
        block = AMPLIFIER_BLOCK.format(index=index)
        deck = spicerun.write_deck(f"model_amplifiers_{index}", f"{circuit}\n{guess}\n.option gminsteps=0\n.control\n"
                                   f"option temp={temp:g}\n{block}\n.endc\n")
        values, failed = run(deck)
        guess = nodesets(deck.parent / "point.raw")

        def get(name):
            return need(values, failed, f"{name}_t{index}", deck)

        a1, a2 = get("a1"), get("a2")
        result.append({
            "opamp_gbw_hz": get("gbw"),
            "opamp_a1": a1,
            "opamp_a2": a2,
            # the second stage's offset at the Miller node, which the op-amp's own chopper turns into a
            # square wave at its input, over A1; the first stage's offset stays put and draws no current
            "opamp_vos_ref_v": -(get("miller") + get("output") / a2) / a1,
            "follower_gain": get("follower"),
            "ota_gain": get("ota"),
        })
    return result


# one retime flop's DRV into the drive and bridge, its REF into the demodulator; DRVD and REFD
# change together between CLK edges
DELAY_DECK = """
vtvdd tvdd 0 {vdd}
vtclk tclksrc 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n)
rtclk tclksrc tclk 50
vtdata tdsrc 0 pulse(0 {vdd} 10n 0.3n 0.3n 124.7n 250n)
rtdrv tdsrc tdrvd 200
rtref tdsrc trefd 200
xtretime tvdd 0 tclk tdrvd trefd 0 0 0 0 tdrv tref tp1 tp2 tcmpck trst sirta_retime
xtdrive tvdd 0 tdrv tdp tdn sirta_drive
xtbridge tdp tdn typ tyn 0 sirta_bridge
vtcm tcm 0 0.5
vtyp typ tcm 0
vtyn tyn tcm 0
xtchop tvdd 0 tref tap tan tbp tbn sirta_chopper
vtap tap tcm 0
vtan tan tcm 0
vtbp tbp tcm 0
vtbn tbn tcm 0
.save v(tclk) v(tdrv) v(tref) v(tdp) v(tdn) v(xtchop.ckp) v(xtchop.ckn)

.control
{blocks}
.endc
"""

# the DRV edges retimed at 312.5 and 437.5 ns, after the flops have settled from the operating point
DELAY_BLOCK = """tran 2n 460n
let drive = v(tdp) - v(tdn)
let switch = v(xtchop.ckp) - v(xtchop.ckn)
meas tran clk_r_t{index} when v(tclk)={level} rise=1 td=280n
meas tran clk_f_t{index} when v(tclk)={level} rise=1 td=400n
meas tran drv_r_t{index} when v(tdrv)={level} rise=1 td=280n
meas tran drv_f_t{index} when v(tdrv)={level} fall=1 td=400n
meas tran ref_r_t{index} when v(tref)={level} rise=1 td=280n
meas tran ref_f_t{index} when v(tref)={level} fall=1 td=400n
meas tran bridge_r_t{index} when drive=0 rise=1 td=280n
meas tran bridge_f_t{index} when drive=0 fall=1 td=400n
meas tran switch_r_t{index} when switch=0 rise=1 td=280n
meas tran switch_f_t{index} when switch=0 fall=1 td=400n
"""


def delays(temps):
    """Retime, drive and chopper delays at each temperature, each the mean of a rising and a falling edge."""
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    blocks = temperature_blocks(temps, DELAY_BLOCK, level=f"{level:g}")
    deck = spicerun.write_deck("model_delays", DELAY_DECK.format(vdd="{vdd}", blocks=blocks))
    values, failed = run(deck)
    result = []
    for index in range(len(temps)):
        def edge(name):
            return (need(values, failed, f"{name}_r_t{index}", deck) + need(values, failed, f"{name}_f_t{index}", deck)) / 2
        clock, drv, ref = edge("clk"), edge("drv"), edge("ref")
        result.append({"retime_delay_s": drv - clock, "drive_delay_s": edge("bridge") - drv,
                       "chopper_delay_s": edge("switch") - ref})
    return result


# the comparator on the bias block's VCM, its differential input ramping through the decisions
COMPARE_DECK = f"""
vcvdd cvdd 0 {{{{vdd}}}}
xcbias cvdd 0 cvcm ciopa cisf ciota cicmp sirta_bias
vciopa cvdd ciopa 0
vcisf cvdd cisf 0
vciota cvdd ciota 0
vcicmp cvdd cicmp 0
vcck ccksrc 0 pulse(0 {{{{vdd}}}} {COMPARE_FIRST:g} 0.2n 0.2n {COMPARE_PERIOD / 2 - 0.2e-9:g} {COMPARE_PERIOD:g})
rcck ccksrc cck 200
vcramp cdiff 0 pwl(0 {-COMPARE_RAMP:g} {COMPARE_FIRST + COMPARE_DECISIONS * COMPARE_PERIOD:g} {COMPARE_RAMP:g})
ecinp cinp cvcm cdiff 0 0.5
ecinn cinn cvcm cdiff 0 -0.5
xccomp cvdd 0 cinp cinn cck cq cqb sirta_comp

.save v(cq) v(cdiff)

.control
set wr_singlescale
{{blocks}}
.endc
"""

COMPARE_BLOCK = f"""tran 5n {COMPARE_FIRST + COMPARE_DECISIONS * COMPARE_PERIOD:g}
wrdata compare_t{{index}}.txt v(cq) v(cdiff)
"""


# two op-amps open loop with opposite inputs, which hold their outputs at the limits
SWING_DECK = f"""
vsvdd svdd 0 {{{{vdd}}}}
xspbias svdd 0 spvcm spiopa spisf spiota spicmp sirta_bias
vspiota svdd spiota 0
vspicmp svdd spicmp 0
xspamp svdd 0 spinp spinn spop spon spbp spbn spcmc spvcm spiopa svdd sirta_opamp
xspfollow svdd 0 spop spon spbp spbn spisf sirta_sfbuf
vspp spinp spvcm {SWING_INPUT:g}
vspn spinn spvcm {-SWING_INPUT:g}
xsnbias svdd 0 snvcm sniopa snisf sniota snicmp sirta_bias
vsniota svdd sniota 0
vsnicmp svdd snicmp 0
xsnamp svdd 0 sninp sninn snop snon snbp snbn sncmc snvcm sniopa svdd sirta_opamp
xsnfollow svdd 0 snop snon snbp snbn snisf sirta_sfbuf
vsnp sninp snvcm {-SWING_INPUT:g}
vsnn sninn snvcm {SWING_INPUT:g}

.control
{{blocks}}
.endc
"""

SWING_BLOCK = """op
let swing_pos_t{index} = v(spop) - v(spon)
let swing_neg_t{index} = v(snon) - v(snop)
print swing_pos_t{index} swing_neg_t{index}
"""


def swing(temps):
    """The op-amp's differential output limits either way, at each temperature."""
    deck = spicerun.write_deck("model_swing", SWING_DECK.format(blocks=temperature_blocks(temps, SWING_BLOCK)))
    values, failed = run(deck)
    return [{"opamp_swing_pos_v": need(values, failed, f"swing_pos_t{index}", deck),
             "opamp_swing_neg_v": need(values, failed, f"swing_neg_t{index}", deck)} for index in range(len(temps))]


def comparator(temps):
    """Input offset of the comparator at each temperature: the ramp's value between its last 0 and first 1."""
    blocks = temperature_blocks(temps, COMPARE_BLOCK)
    deck = spicerun.write_deck("model_compare", COMPARE_DECK.format(blocks=blocks))
    values, failed = run(deck)
    supply = float(os.environ["SIGNOFF_VDD"])
    result = []
    for index in range(len(temps)):
        time, q, difference = read_columns(deck.parent / f"compare_t{index}.txt", 3).T
        # Q is read late in each period, after the decision and while the latch holds it
        decisions = COMPARE_FIRST + COMPARE_PERIOD * (np.arange(COMPARE_DECISIONS) + 0.9)
        bits = np.interp(decisions, time, q) > supply / 2
        inputs = np.interp(decisions - 0.9 * COMPARE_PERIOD, time, difference)
        if bits[0] or not bits[-1] or np.any(np.diff(bits.astype(int)) < 0):
            raise CharacterisationError(f"{deck.name}: the comparator does not trip once inside "
                                        f"+-{COMPARE_RAMP * 1e3:g} mV at {temps[index]:g} C")
        first = int(np.argmax(bits))
        result.append({"comp_offset_v": (inputs[first - 1] + inputs[first]) / 2})
    return result
