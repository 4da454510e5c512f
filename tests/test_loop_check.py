import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("loop_check", ROOT / "benches" / "loop_check.py")
loop_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_check)

# differential transconductor with a resistive return path; its input is loaded hard enough that
# a voltage injection alone misreads the loop
GM = 1e-3
RO, CO = 1e6, 1e-12
R1 = 10e3
R2, C2 = 1e3, 1e-12
RIN, CIN = 2e3, 2e-12

TOY = f"""toy differential loop
gp op 0 inp inn {GM / 2}
gn on 0 inn inp {GM / 2}
rop op 0 {RO}
ron on 0 {RO}
cop op 0 {CO}
con on 0 {CO}
r1p op yp {R1}
r1n on yn {R1}
r2p yp 0 {R2}
r2n yn 0 {R2}
c2p yp 0 {C2}
c2n yn 0 {C2}
rinp inp 0 {RIN}
rinn inn 0 {RIN}
cinp inp 0 {CIN}
cinn inn 0 {CIN}
vinjp inp yp dc 0 ac 0
vinjn inn yn dc 0 ac 0
{loop_check.CURRENT_SOURCES}
.control
{loop_check.injection_runs("toy", "dec 20 1k 10g")}
.endc
.end
"""


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def return_ratio(frequency):
    """The transconductor's return ratio: its output current through the output node's impedance,
    divided down to its own input."""
    s = 2j * np.pi * frequency
    low = parallel(R2, 1 / (s * C2), RIN, 1 / (s * CIN))
    return GM * parallel(RO, 1 / (s * CO), R1 + low) * low / (R1 + low)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_double_injection_matches_return_ratio(tmp_path):
    (tmp_path / "toy.sp").write_text(TOY)
    subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, voltage_run = loop_check.read_run(tmp_path / "toy_v.txt")
    _, current_run = loop_check.read_run(tmp_path / "toy_i.txt")
    gain, single = loop_check.double_injection(voltage_run, current_run)
    expected = return_ratio(frequency)
    assert np.allclose(gain, expected, rtol=1e-4)

    # the voltage injection alone is off by the input's loading
    assert np.max(np.abs(single / expected - 1)) > 0.5


def test_margins_of_known_loop():
    # integrator and a double pole, at -180 degrees exactly at the pole
    pole = 2 * math.pi * 40e6
    unity = 2 * math.pi * 20e6
    scale = unity * (1 + (unity / pole) ** 2)
    frequency = np.logspace(4, 9, 2001)
    s = 2j * np.pi * frequency
    gain = scale / (s * (1 + s / pole) ** 2)
    result = loop_check.margins(frequency, gain)
    assert result["unity_mhz"] == pytest.approx(20, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(90 - 2 * math.degrees(math.atan(unity / pole)), abs=0.05)
    assert result["phase_crossing_mhz"] == pytest.approx(40, rel=1e-3)
    assert result["gm_db"] == pytest.approx(20 * math.log10(2 * pole / scale), abs=0.02)
    assert result["unity_count"] == 1
