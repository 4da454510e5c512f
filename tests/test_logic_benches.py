import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow/run.py")
bits = load("benches/chop_afe_bits.py")
sys.path.insert(0, str(ROOT))
ctrl = load("benches/ctrl_tb.py")

REPORT = """antenna_violations 0
setup_slack_slow {slow_setup}
hold_slack_slow {slow_hold}
setup_slack_fast 36.7
hold_slack_fast 0.181
"""


# worst slack of a corner
@pytest.mark.parametrize("setup, hold, worst", [(35.4, 0.8, 0.8), (0.8, 35.4, 0.8), (-0.2, 0.3, -0.2), (0.3, -0.2, -0.2)])
def test_worst_slack_either_order(setup, hold, worst):
    report = REPORT.format(slow_setup=setup, slow_hold=hold)
    assert flow.worst_slack(report, "slow") == worst
    assert flow.worst_slack(report, "fast") == pytest.approx(0.181)


def test_worst_slack_missing_figure_fails():
    report = REPORT.format(slow_setup=1.0, slow_hold=2.0).replace("hold_slack_fast 0.181\n", "")
    with pytest.raises(RuntimeError):
        flow.worst_slack(report, "fast")


def test_worst_slack_garbled_figure_fails():
    report = REPORT.format(slow_setup="1.0ns", slow_hold=2.0)
    with pytest.raises(RuntimeError):
        flow.worst_slack(report, "slow")


# halves of the transistor run
def levels(pattern, inverted):
    """pattern: 0 or 1 a valid bit, r a reset cycle; inverted: 1 where DRV is inverted."""
    return {
        "bit": [int(letter == "1") for letter in pattern],
        "valid": [int(letter != "r") for letter in pattern],
        "rst": [int(letter == "r") for letter in pattern],
        "drv": [1 - int(state) for state in inverted],
    }


def test_halves_known_bits():
    found = bits.halves(levels("1101" "r000" "r1", "0000" "1111" "00"), half_cycles=4)
    assert [half["bits"] for half in found] == ["1101", "-000", "-1"]
    assert found[0]["mean"] == pytest.approx(0.75)
    assert found[1]["mean"] == pytest.approx(0.0)
    assert found[1]["valid"] == 3
    assert found[0]["inverted"] == [0] and found[1]["inverted"] == [1]
    assert found[1]["resets"] == [4] and found[2]["resets"] == [8]


def test_halves_reset_bit_left_out():
    # a 1 in the reset cycle must not count
    pattern = levels("0000" "r000", "0000" "1111")
    pattern["bit"][4] = 1
    found = bits.halves(pattern, half_cycles=4)
    assert found[1]["mean"] == 0.0


def test_measures_missing_cycle_fails():
    log = "".join(f"bit_{n} = 1.8 \n" for n in range(bits.CYCLES) if n != 7)
    with pytest.raises(ValueError):
        bits.measures(log, "bit")


def test_measures_garbled_value_fails():
    log = "".join(f"bit_{n} = {'1.8' if n != 3 else 'nan'} \n" for n in range(bits.CYCLES))
    with pytest.raises(ValueError):
        bits.measures(log, "bit")


# the chopped mean and its rise with temperature
def test_chopped_mean():
    assert ctrl.chopped_mean(0.42, 0.58) == pytest.approx(0.42)
    assert ctrl.chopped_mean(0.40, 0.58) == pytest.approx(0.41)


def test_rises():
    assert ctrl.rises([0.41, 0.47, 0.55], 3)
    assert not ctrl.rises([0.47, 0.41, 0.55], 3)
    assert not ctrl.rises([0.41, 0.55, 0.47], 3)
    assert not ctrl.rises([0.41, 0.41, 0.55], 3)
    assert not ctrl.rises([0.41, 0.47], 3)
