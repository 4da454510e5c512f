import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import model  # noqa: E402

# ideal modulator on the bridge equations, tt, plain design values (architecture, bridge and phase table)
HAND_MEANS = {-40: 0.416, 27: 0.470, 125: 0.553}


@pytest.mark.parametrize("temp", sorted(HAND_MEANS))
def test_ideal_mean_matches_the_hand_table(temp):
    assert model.ideal_mean(temp) == pytest.approx(HAND_MEANS[temp], abs=1e-3)


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_model_on_ideal_parameters_gives_the_ideal_mean(temp):
    rows = model.convert(model.ideal_parameters(temp), 2000)
    assert rows["valid"].all() and not rows["chop"].any()
    assert rows["bit"].mean() == pytest.approx(model.ideal_mean(temp), abs=0.004)


def test_mean_rises_with_temperature():
    cold, hot = (model.convert(model.ideal_parameters(temp), 1000)["bit"].mean() for temp in (-40, 125))
    assert hot - cold > 0.1


def test_inverted_drive_gives_one_minus_the_mean():
    chop_cycles = 300
    rows = model.convert(model.ideal_parameters(27), 2 * chop_cycles, chop_cycles=chop_cycles, engine="icarus")
    normal = rows[(rows["chop"] == 0) & (rows["valid"] == 1)]["bit"]
    inverted = rows[(rows["chop"] == 1) & (rows["valid"] == 1)]["bit"]
    assert len(normal) > 250 and len(inverted) > 250
    assert (rows["valid"] == 0).sum() >= 1
    expected = model.ideal_mean(27)
    assert normal.mean() == pytest.approx(expected, abs=0.02)
    assert inverted.mean() == pytest.approx(1 - expected, abs=0.02)


def test_seeds_give_one_conversion_each_and_noise_moves_the_bits():
    parameters = dict(model.ideal_parameters(27), noise_in_a_rthz=2e-12)
    first, second, again = model.convert_many(parameters, 200, [1, 2, 1])
    assert not np.array_equal(first["bit"], second["bit"])
    assert np.array_equal(first["bit"], again["bit"])


def run_text(text, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    command = model.binary("icarus", model.CHOP_CYCLES) + [f"+params={path}", "+cycles=2"]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def parameter_text():
    return "".join(f"{name} {value!r}\n" for name, value in model.ideal_parameters(27).items())


def test_a_whole_parameter_file_runs(tmp_path):
    done = run_text("# ideal\n\n" + parameter_text(), tmp_path)
    assert done.returncode == 0 and "sirta_model:" not in done.stdout


@pytest.mark.parametrize("change", [
    lambda text: text.replace("vdd_v 1.8", "vdd_v 1.8x"),
    lambda text: text.replace("vdd_v 1.8", "vdd_v one"),
    lambda text: text.replace("vdd_v 1.8", "vdd_v 1.8 2"),
    lambda text: text[:len(text) // 2],
    lambda text: text + "bridge_y1_re 1e-6\n",
    lambda text: text + "speed_of_light 3e8\n",
    lambda text: "",
], ids=["garbage after a number", "no number", "two values", "truncated", "twice", "unknown", "empty"])
def test_a_bad_parameter_file_ends_the_run(tmp_path, change):
    done = run_text(change(parameter_text()), tmp_path)
    assert done.returncode != 0 or "sirta_model:" in done.stdout


def test_convert_raises_on_a_missing_parameter():
    parameters = model.ideal_parameters(27)
    del parameters["comp_offset_v"]
    with pytest.raises(model.ModelError):
        model.convert(parameters, 4, engine="icarus")


def test_int2_ratios_from_the_schematic():
    assert model.int2_ratios() == pytest.approx((0.5, 1.0))


def test_parameters_interpolate_and_refuse_to_extrapolate():
    temps = np.array([-40.0, 0.0, 60.0, 125.0])
    table = {"temp": temps, "opamp_gbw_hz": 1e6 * (30 + 0.01 * temps + 1e-4 * temps ** 2)}
    assert model.parameters(table, 27)["opamp_gbw_hz"] == pytest.approx(1e6 * (30 + 0.27 + 0.0729))
    assert model.parameters(table, 125)["opamp_gbw_hz"] == pytest.approx(table["opamp_gbw_hz"][-1])
    assert model.parameters(table, 27)["noise_in_a_rthz"] == 0.0
    with pytest.raises(model.ModelError):
        model.parameters(table, 130)
