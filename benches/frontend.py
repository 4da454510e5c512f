"""Front-end phase of one mismatch sample at 27 C and the corner's supply, in degrees and in degrees Celsius."""

import os

import drift
import spicerun
from model import phase

# one settling group and one measured pair of free cycles, without the edge markers that the
# supply slope needs: the spread over samples does not depend on where the solver puts an edge
GROUPS = 2


def measure():
    includes = drift.leaf_includes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    level_deck = drift.switch_level_deck(includes)
    front, free = drift.front_end_deck("frontend", vdd, includes, groups=GROUPS, marked=False)
    # the sensitivity that turns the phase into degrees Celsius is the nominal bridge's, so the
    # sample's own mismatch moves the phase alone
    bridge = includes + "\n.param MC_MM_SWITCH=0\n" + spicerun.deck_body(spicerun.ROOT / "benches" / "bridge_phase.sp")
    sensitivity_decks = [spicerun.write_deck(f"bridge_{temp}c", bridge, temp=temp)
                         for temp in drift.SENSITIVITY_TEMPERATURES]
    decks = [level_deck, front] + sensitivity_decks
    results = dict(zip(decks, spicerun.run_all(decks, minutes=drift.DECK_MINUTES)))

    level = spicerun.need(*results[level_deck], "switch_level_v", level_deck.name)
    front_phase, _, _ = drift.front_end_phase(front.with_suffix(".txt"), vdd, free, level)
    bridge_phases = [spicerun.need(*results[deck], "phi_deg", deck.name) for deck in sensitivity_decks]
    low, high = drift.SENSITIVITY_TEMPERATURES
    sensitivity = (bridge_phases[1] - bridge_phases[0]) / (high - low)
    if sensitivity == 0:
        raise phase.MeasurementError("the bridge phase does not move with temperature")

    print(f"phase_deg = {front_phase:.4f}")
    print(f"sensitivity_deg_per_k = {sensitivity:.5f}")
    print(f"phase_c = {front_phase / sensitivity:.3f}")


if __name__ == "__main__":
    spicerun.main(measure)
