"""Front-end phase drift with supply at 27 C, at the corner's process."""

import sys

import spicerun

sys.path.insert(0, str(spicerun.ROOT))
from model import phase  # noqa: E402

SUPPLIES = (1.6, 1.8, 2.0)
TEMPERATURE = 27
SENSITIVITY_TEMPERATURES = (22, 32)
CLOCK = 125e-9
CYCLE = 16 * CLOCK
START_CYCLES = 3
# each group is two free cycles (theta0, then theta1) and one reset cycle, so int1 stays in range
GROUPS = 5
THETA0_REF = (5, 13)
THETA1_REF = (3, 11)
P1 = (1, 14)
TRACES = ["ip", "in", "ckp", "dp", "dn"]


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


def schedule():
    """Per-CLK-period levels of DRV, REF, P1, RST, and the start times of the free cycles."""
    cycles = START_CYCLES + 3 * GROUPS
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


def front_end_deck(name, vdd):
    cycles, drive, reference, sample, reset, free = schedule()
    stop = (cycles * 16 + 1) * CLOCK
    body = f"""
.include {spicerun.ROOT}/cir/sirta_int1.spice
.include {spicerun.ROOT}/cir/sirta_int2.spice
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
xdrvload vdd 0 drv 0 0 0 0 sirta_chopper
xbridge dp dn ypb ynb 0 sirta_bridge
vyp ypb yp 0
vyn ynb yn 0
xint1 vdd 0 yp yn ref rst vcm iopa isf bp bn sirta_int1
xint2 vdd 0 bp bn p1 p2 rst vcm iota lp ln sirta_int2
.option xtrtol=7
.save i(vyp) i(vyn) v(xint1.xchin.ckp) v(dp) v(dn)
.tran 1n {stop:.4e} 0 5n
.control
run
wrdata {name}.txt i(vyp) i(vyn) v(xint1.xchin.ckp) v(dp) v(dn)
.endc
"""
    return spicerun.write_deck(name, body, temp=TEMPERATURE, vdd=vdd), free


def front_end_phase(path, vdd, free):
    """Phase of the differential bridge current against REF at the chopper, and the DRV-to-REF skew."""
    columns = phase.read_columns(path, TRACES)
    time, current = columns["time"], (columns["ip"] - columns["in"]) / 2
    starts = [start for start, _ in free]
    current_phase = phase.fundamental_phase(time, current, starts, CYCLE, min_periods=2 * GROUPS)

    ref_edges = phase.crossings(time, columns["ckp"], vdd / 2)
    drive_edges = phase.crossings(time, columns["dp"], vdd / 2)
    if len(ref_edges) < 2 * GROUPS or len(drive_edges) < 2 * GROUPS:
        raise phase.MeasurementError(f"{path}: {len(ref_edges)} REF and {len(drive_edges)} DP edges, too few")
    ref_delay = phase.edge_skew(ref_edges, starts, CLOCK)
    skew = phase.edge_skew(ref_edges, drive_edges, CLOCK)
    # a later REF edge makes the current lead it by more
    return current_phase + 360 * ref_delay / CYCLE, skew


def measure():
    fronts = [front_end_deck(f"drift_{vdd:.1f}v", vdd) for vdd in SUPPLIES]
    bridge = spicerun.deck_body(spicerun.ROOT / "benches" / "bridge_phase.sp")
    sensitivity_decks = [spicerun.write_deck(f"bridge_{temp}c", bridge, temp=temp) for temp in SENSITIVITY_TEMPERATURES]
    results = spicerun.run_all([deck for deck, _ in fronts] + sensitivity_decks, minutes=12)

    phases, skews = {}, {}
    for vdd, (deck, free) in zip(SUPPLIES, fronts):
        phases[vdd], skews[vdd] = front_end_phase(deck.with_suffix(".txt"), vdd, free)
        print(f"phase_{vdd * 10:.0f}_deg = {phases[vdd]:.4f}")

    bridge_phases = [spicerun.need(values, failed, "phi_deg", deck.name)
                     for deck, (values, failed) in zip(sensitivity_decks, results[len(fronts):])]
    sensitivity = (bridge_phases[1] - bridge_phases[0]) / (SENSITIVITY_TEMPERATURES[1] - SENSITIVITY_TEMPERATURES[0])
    if sensitivity == 0:
        raise phase.MeasurementError("the bridge phase does not move with temperature")
    slope, low, high = phase.worst_slope(phases.items())

    print(f"sensitivity_deg_per_k = {sensitivity:.5f}")
    print(f"phase_slope_deg_per_v = {slope:.5f}")
    print(f"c_per_v = {slope / abs(sensitivity):.4f}")
    print(f"skew_1v6_ns = {skews[1.6] * 1e9:.4f}")
    print(f"skew_2v0_ns = {skews[2.0] * 1e9:.4f}")
    print(f"skew_slope_ps_per_v = {abs(skews[2.0] - skews[1.6]) / 0.4 * 1e12:.3f}")


if __name__ == "__main__":
    spicerun.main(measure)
