"""Front-end phase drift with supply at 27 C, at the corner's process."""

import os
import re
import sys
from pathlib import Path

import numpy as np
import spicerun

sys.path.insert(0, str(spicerun.ROOT))
from model import phase  # noqa: E402

SUPPLIES = (1.6, 1.8, 2.0)
TEMPERATURE = 27
SENSITIVITY_TEMPERATURES = (22, 32)
CLOCK = 125e-9
CYCLE = 16 * CLOCK
START_CYCLES = 3
# each group is two free cycles (theta0, then theta1) and one reset cycle, so int1 stays in range;
# the first group still settles and is not measured
GROUPS = 3
SETTLING_GROUPS = 1
THETA0_REF = (5, 13)
THETA1_REF = (3, 11)
P1 = (1, 14)
TRACES = ["ip", "in", "ckp", "ckn", "dp", "dn"]
VIRTUAL_GROUND = 0.5
# ngspice crosses a 70 ps edge in steps of up to 0.2 ns, which misplaces the edges by tens of ps
# and the current's phase by up to 0.008 deg, so a marker source puts a breakpoint every 20 ps
# after each CLK edge that moves DRV or REF in a measured cycle
EDGE_STEP = 20e-12
EDGE_WINDOW = (0.2e-9, 2.0e-9)
DECK_MINUTES = 20

LEAVES = ("sirta_bias", "sirta_retime", "sirta_drive", "sirta_bridge", "sirta_chopper", "sirta_opamp",
          "sirta_sfbuf", "sirta_ota")
DRAWN = ("sirta_bridge", "sirta_drive", "sirta_opamp")
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def subckt_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def leaf_includes():
    """Includes for the leaves that the configuration does not supply, and for the kit cells they use.

    A configuration of one drawn cell supplies that cell alone. The other drawn cells come from
    their own extractions (make gds), as in the configuration that lists them all, because the
    DRV load copy in sirta_afe holds the drawn op-amp's clock wiring. The schematics of the rest
    come from cir/ and their standard cells from the kit's library.
    """
    supplied = subckt_names(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"))
    lines, kit_cells = [], set()
    for leaf in LEAVES:
        if leaf in supplied:
            continue
        path = spicerun.ROOT / "cir" / f"{leaf}.spice"
        if leaf in DRAWN:
            path = spicerun.ROOT / "build" / "extraction" / f"{leaf}.spice"
            if not path.exists():
                raise spicerun.SimulationError(f"{path} is missing: run make gds")
        lines.append(f".include {path}")
        kit_cells |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", path.read_text().lower()))
    kit_cells -= supplied
    if kit_cells:
        library = KIT_LIBRARY.read_text()
        blocks = {name.lower(): block for name, block in
                  re.findall(r"(?ims)^(?=\.subckt\s+(\S+))(.*?^\.ends\b[^\n]*)", library)}
        absent = sorted(kit_cells - blocks.keys())
        if absent:
            raise spicerun.SimulationError(f"{KIT_LIBRARY} has no {', '.join(absent)}")
        path = spicerun.folder() / "kit_cells.spice"
        path.write_text("\n\n".join(blocks[name] for name in sorted(kit_cells)) + "\n")
        lines.append(f".include {path}")
    return "\n".join(lines)


def drive_load():
    """The copy of the op-amp's clock load that sirta_afe hangs on DRV, as a local subcircuit."""
    lines = [line for line in (spicerun.ROOT / "cir" / "sirta_afe.spice").read_text().splitlines()
             if line.upper().startswith("XLD")]
    if not lines:
        raise spicerun.SimulationError("sirta_afe holds no DRV load copy (XLD devices)")
    return "\n".join([".subckt drive_load VDD VSS DRV", *lines, ".ends drive_load"])


def pattern(high_periods):
    """PWL points of a logic input, by the rising CLK edge that takes each level into sirta_retime.

    Edge n comes at (n - 0.5) CLK periods, and the input moves half a period ahead of it, so that
    setup and hold are even.
    """
    points, level = [(0.0, 0)], 0
    for period, wanted in sorted(high_periods.items()):
        if wanted != level:
            moment = (period - 1) * CLOCK
            points += [(moment, level), (moment + 0.3e-9, wanted)]
            level = wanted
    return " ".join(f"{time:.4e} {{vdd*{value}}}" for time, value in points)


def schedule(groups=GROUPS):
    """Per-CLK-period levels of DRV, REF, P1, RST, and the start times of the free cycles."""
    cycles = START_CYCLES + 3 * groups
    drive, reference, sample, reset = {}, {}, {}, {}
    free = []
    for cycle in range(cycles):
        start = 16 * cycle + 1  # the first CLK rising edge is period 1
        in_reset = cycle < START_CYCLES or (cycle - START_CYCLES) % 3 == 2
        window = THETA0_REF if (cycle - START_CYCLES) % 3 == 0 else THETA1_REF
        if not in_reset:
            free.append((start * CLOCK - CLOCK / 2, window))
        for k in range(16):
            drive[start + k] = int(k < 8)
            reference[start + k] = int(not in_reset and window[0] <= k < window[1])
            sample[start + k] = int(P1[0] <= k < P1[1])
            reset[start + k] = int(in_reset)
    return cycles, drive, reference, sample, reset, free


def measured(free):
    """The free cycles after the settling groups, as (start, REF window)."""
    return free[2 * SETTLING_GROUPS:]


def edge_marker(drive, reference, free):
    """PWL points with a breakpoint every EDGE_STEP after each CLK edge that moves DRV or REF in a measured cycle."""
    moves = set()
    for start, _ in measured(free):
        first = round(start / CLOCK + 0.5)
        moves |= {period for levels in (drive, reference) for period in range(first, first + 16)
                  if levels.get(period, 0) != levels.get(period - 1, 0)}
    points = []
    for period in sorted(moves):
        start = (period - 0.5) * CLOCK + EDGE_WINDOW[0]
        count = int(round((EDGE_WINDOW[1] - EDGE_WINDOW[0]) / EDGE_STEP))
        points += [(start + index * EDGE_STEP, 1e-3 * (index % 2)) for index in range(count)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def front_end_deck(name, vdd, includes, groups=GROUPS, marked=True):
    """The front end's transient. Unmarked, the edges take the solver's own steps, which places the phase
    within about 0.01 deg: enough for a spread over samples, not for a slope over supply."""
    cycles, drive, reference, sample, reset, free = schedule(groups)
    marker = f"vmark mark 0 pwl({edge_marker(drive, reference, free)})\nrmark mark 0 1meg" if marked else ""
    stop = (cycles * 16 + 1) * CLOCK
    body = f"""
{includes}
.include {spicerun.ROOT}/cir/sirta_int1.spice
.include {spicerun.ROOT}/cir/sirta_int2.spice
{drive_load()}
vsupply vdd 0 {{vdd}}
vclock clocksource 0 pulse(0 {{vdd}} {CLOCK / 2:.4e} 0.2n 0.2n {CLOCK / 2 - 0.2e-9:.4e} {CLOCK:.4e})
rclock clocksource clk 50
vdrv drvs 0 pwl({pattern(drive)})
vref refs 0 pwl({pattern(reference)})
vp1 p1s 0 pwl({pattern(sample)})
vrst rsts 0 pwl({pattern(reset)})
rdrv drvs drvd 200
rref refs refd 200
rp1 p1s p1d 200
rrst rsts rstd 200
rp2 0 p2d 200
rcmpck 0 cmpckd 200
* the front end of sirta_afe, with ammeters between the bridge and int1
xbias vdd 0 vcm iopa isf iota icmp sirta_bias
xretime vdd 0 clk drvd refd p1d p2d cmpckd rstd drv ref p1 p2 cmpck rst sirta_retime
xdrive vdd 0 drv dp dn sirta_drive
xdrvload vdd 0 drv drive_load
xbridge dp dn ypb ynb 0 sirta_bridge
vyp ypb yp 0
vyn ynb yn 0
xint1 vdd 0 yp yn ref rst vcm iopa isf bp bn sirta_int1
xint2 vdd 0 bp bn p1 p2 rst vcm iota lp ln sirta_int2
xwdrv drv 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xwref ref 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* breakpoints only, joined to nothing of the front end
{marker}
.option xtrtol=7
.save i(vyp) i(vyn) v(xint1.xchin.ckp) v(xint1.xchin.ckn) v(dp) v(dn)
.tran 1n {stop:.4e} 0 5n
.control
run
wrdata {name}.txt i(vyp) i(vyn) v(xint1.xchin.ckp) v(xint1.xchin.ckn) v(dp) v(dn)
.endc
"""
    return spicerun.write_deck(name, body, temp=TEMPERATURE, vdd=vdd), free


def switch_level_deck(includes):
    """The demodulator's straight NMOS held on with its channel at the virtual-ground level.

    Its threshold there, body effect included, sets where the switch turns on and off. The
    PMOS beside it sees a source-gate voltage of 0.5 V at most, below its own threshold.
    """
    body = f"""
{includes}
vsupply vdd 0 {{vdd}}
vcm cm 0 {VIRTUAL_GROUND}
xchopper vdd 0 vdd cm cm cm cm sirta_chopper
.control
op
let level = {VIRTUAL_GROUND} + @m.xchopper.xs1n.msky130_fd_pr__nfet_01v8[vth]
let pmos = @m.xchopper.xs1p.msky130_fd_pr__pfet_01v8[vth]
echo "switch_level_v = $&level"
echo "switch_pmos_vth_v = $&pmos"
.endc
"""
    return spicerun.write_deck("switch_level", body, temp=TEMPERATURE)


def front_end_phase(path, vdd, free, level):
    """Phase of the differential bridge current against the demodulator, and the DRV-to-REF skews.

    The first skew is taken where the rising CKP and DP cross VDD/2. The second is where the
    demodulator's NMOS switches change state (both gates, both edges) against the middle of the
    drive's windows at VDD/2, since the demodulation follows the middle of each window.
    """
    columns = phase.read_columns(path, TRACES)
    time, current = columns["time"], (columns["ip"] - columns["in"]) / 2
    starts = [start for start, _ in measured(free)]
    current_phase = phase.fundamental_phase(time, current, starts, CYCLE, min_periods=len(starts))

    # the last two free cycles, theta0 and theta1
    kept = (time > starts[-2] - CLOCK / 2) & (time < starts[-1] + CYCLE - CLOCK / 2)
    time = time[kept]
    edges = {name: phase.level_edges(time, columns[name][kept], vdd / 2, 2) for name in ("ckp", "ckn", "dp", "dn")}
    skew = phase.edge_skew(edges["ckp"][0], edges["dp"][0], CLOCK)
    switches = [phase.level_edges(time, columns[gate][kept], level, 2) for gate in ("ckp", "ckn")]
    switch_skew = phase.window_skew(switches, [edges["dp"], edges["dn"]], CLOCK)

    # the demodulation follows the middle of the switches' windows, and a later one makes the
    # current lead it by more
    grid = np.asarray(starts)
    ref_delay = phase.window_skew(switches, [(grid, grid)], CLOCK)
    return current_phase + 360 * ref_delay / CYCLE, skew, switch_skew


def slope_ps_per_v(values):
    return abs(values[2.0] - values[1.6]) / 0.4 * 1e12


def measure():
    includes = leaf_includes()
    level_deck = switch_level_deck(includes)
    fronts = [front_end_deck(f"drift_{vdd:.1f}v", vdd, includes) for vdd in SUPPLIES]
    bridge = includes + "\n" + spicerun.deck_body(spicerun.ROOT / "benches" / "bridge_phase.sp")
    sensitivity_decks = [spicerun.write_deck(f"bridge_{temp}c", bridge, temp=temp) for temp in SENSITIVITY_TEMPERATURES]
    decks = [level_deck] + [deck for deck, _ in fronts] + sensitivity_decks
    results = dict(zip(decks, spicerun.run_all(decks, minutes=DECK_MINUTES)))

    level = spicerun.need(*results[level_deck], "switch_level_v", level_deck.name)
    phases, skews, switch_skews = {}, {}, {}
    for vdd, (deck, free) in zip(SUPPLIES, fronts):
        phases[vdd], skews[vdd], switch_skews[vdd] = front_end_phase(deck.with_suffix(".txt"), vdd, free, level)
        print(f"phase_{vdd * 10:.0f}_deg = {phases[vdd]:.4f}")

    bridge_phases = [spicerun.need(*results[deck], "phi_deg", deck.name) for deck in sensitivity_decks]
    sensitivity = (bridge_phases[1] - bridge_phases[0]) / (SENSITIVITY_TEMPERATURES[1] - SENSITIVITY_TEMPERATURES[0])
    if sensitivity == 0:
        raise phase.MeasurementError("the bridge phase does not move with temperature")
    slope, low, high = phase.worst_slope(phases.items())

    print(f"sensitivity_deg_per_k = {sensitivity:.5f}")
    print(f"phase_slope_deg_per_v = {slope:.5f}")
    print(f"c_per_v = {slope / abs(sensitivity):.4f}")
    print(f"skew_1v6_ns = {skews[1.6] * 1e9:.4f}")
    print(f"skew_2v0_ns = {skews[2.0] * 1e9:.4f}")
    print(f"skew_slope_ps_per_v = {slope_ps_per_v(skews):.3f}")
    print(f"switch_level_v = {level:.4f}")
    print(f"switch_pmos_vth_v = {abs(spicerun.need(*results[level_deck], 'switch_pmos_vth_v', level_deck.name)):.4f}")
    print(f"switch_skew_1v6_ns = {switch_skews[1.6] * 1e9:.4f}")
    print(f"switch_skew_2v0_ns = {switch_skews[2.0] * 1e9:.4f}")
    print(f"switch_skew_slope_ps_per_v = {slope_ps_per_v(switch_skews):.3f}")


if __name__ == "__main__":
    spicerun.main(measure)
