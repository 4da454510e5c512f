import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "bridge_substrate.py"

# one half of a bridge as the extraction writes it: Rs from MP to XP and Rp from XP to YP,
# two segments each, with body capacitors named after their segment and wiring on one inner node
HALF = """X{0}1 M{1} {1}s1 sky130_fd_pr__res_generic_po w=1 l=10
X{0}2 {1}s1 X{1} sky130_fd_pr__res_generic_po w=1 l=10
X{0}3 X{1} {1}p1 sky130_fd_pr__res_generic_po w=1 l=20
X{0}4 {1}p1 Y{1} sky130_fd_pr__res_generic_po w=1 l=20
X{0}5 M{1} D{1} sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X{0}6 X{1} VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cbody_X{0}1_a M{1} VSS 1e-15 m={{sw_fox_poly_cap}}
Cbody_X{0}1_b {1}s1 VSS 1e-15 m={{sw_fox_poly_cap}}
Cbody_X{0}2_a {1}s1 VSS 1e-15 m={{sw_fox_poly_cap}}
Cbody_X{0}2_b X{1} VSS 1e-15 m={{sw_fox_poly_cap}}
Cbody_X{0}3_a X{1} VSS 3f m={{sw_fox_poly_cap}}
Cbody_X{0}3_b {1}p1 VSS 3f m={{sw_fox_poly_cap}}
Cbody_X{0}4_a {1}p1 VSS 3f m={{sw_fox_poly_cap}}
Cbody_X{0}4_b Y{1} VSS 3f m={{sw_fox_poly_cap}}
C{0}w {1}s1 VSS 0.5f
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def run(netlist_path, cap=""):
    environment = {"SIGNOFF_NETLIST": str(netlist_path), "SIGNOFF_CAP": cap, "PDK_ROOT": os.environ["PDK_ROOT"]}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr


def whole(tmp_path):
    body = HALF.format("P", "P") + HALF.format("N", "N")
    return netlist(tmp_path, f".subckt sirta_bridge DP DN YP YN VSS\n{body}.ends sirta_bridge\n")


def test_known_capacitance_per_resistor(tmp_path):
    code, figures, error = run(whole(tmp_path))
    assert code == 0, error

    # estimate: 2 x 1 x 10 um2 and 2 x 1 x 20 um2 at 0.106 fF/um2
    assert figures["csub_rsp_est_ff"] == pytest.approx(2.12)
    assert figures["csub_rpp_est_ff"] == pytest.approx(4.24)

    # extracted: four 1 fF halves and the 0.5 fF wire on the one inner node of rs; four 3 fF halves for rp
    assert figures["csub_rsp_ext_ff"] == pytest.approx(4.5)
    assert figures["csub_rpp_ext_ff"] == pytest.approx(12.0)
    assert figures["csub_rsn_ext_ff"] == pytest.approx(4.5)


def test_corner_factor_scales_both(tmp_path):
    code, figures, error = run(whole(tmp_path), cap="high")
    assert code == 0, error
    assert figures["csub_rsp_est_ff"] == pytest.approx(2.12 * 1.19, abs=0.006)
    assert figures["csub_rsp_ext_ff"] == pytest.approx(4.0 * 1.19 + 0.5, abs=0.006)

    code, low, error = run(whole(tmp_path), cap="low")
    assert low["csub_rpp_ext_ff"] == pytest.approx(12.0 * 0.81, abs=0.006)


def test_schematic_gives_the_estimate_alone(tmp_path):
    text = whole(tmp_path).read_text()
    text = "\n".join(line for line in text.split("\n") if not line.startswith("Cbody"))
    code, figures, error = run(netlist(tmp_path, text))
    assert code == 0, error
    assert "csub_rsp_est_ff" in figures and "csub_rsp_ext_ff" not in figures


def test_garbled_capacitance_fails(tmp_path):
    text = whole(tmp_path).read_text().replace("Cbody_XP1_a MP VSS 1e-15", "Cbody_XP1_a MP VSS one")
    code, figures, error = run(netlist(tmp_path, text))
    assert code != 0 and "cannot read" in error


def test_missing_bridge_fails(tmp_path):
    code, figures, error = run(netlist(tmp_path, ".subckt sirta_drive VDD VSS DRV DP DN\n.ends\n"))
    assert code != 0 and "no .subckt sirta_bridge" in error
