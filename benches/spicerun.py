"""Runs ngspice decks for the command benches, at the corner that signoff gives."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# Icarus can't step back when ngspice rejects a time step just after a logic event, so the
# logic runs up to a nanosecond ahead. Every logic output is retimed on a CLK edge at least
# half a period (62.5 ns) later, so a reversal under this bound can't move any pin.
REVERSAL_LIMIT = 5e-9
REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|could not find|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def deck_body(path):
    """A bench deck's lines after its title, with $ROOT resolved and the control logic linked locally."""
    text = Path(path).read_text().split("\n", 1)[1]
    text = text.replace("$ROOT", str(ROOT))
    # ngspice lowers the case of sim_args, so the logic is linked in under a lower-case name
    for index, target in enumerate(re.findall(r'sim_args=\["([^"]+)"\]', text)):
        link = folder() / f"logic{index}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(target)
        text = text.replace(f'sim_args=["{target}"]', f'sim_args=["./{link.name}"]')
    return text


def write_deck(name, body, temp=None, vdd=None):
    """A deck at signoff's corner, with the temperature or supply changed where given."""
    lines = [f"{name} at {os.environ['SIGNOFF_CORNER']}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    path = folder() / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
    return path


def run(deck, minutes):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    reversals = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)]
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line) and not REVERSAL.search(line)]
    if any(reversal > REVERSAL_LIMIT for reversal in reversals):
        failures.append(f"the logic ran {max(reversals) * 1e9:.2f} ns ahead of the circuit")
    failed_measures = re.findall(r"(?m)^\s*(\w+)\s*=\s*failed", text) + re.findall(r"(?im)measure\s+(\w+)\s+failed", text)
    if done.returncode != 0 or failures:
        raise SimulationError(f"{deck.name}: ngspice failed ({failures[:2] or 'exit ' + str(done.returncode)}), see {log}")
    values = {"cosim_reversals": len(reversals), "cosim_reversal_max_ns": max(reversals, default=0.0) * 1e9}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", text):
        values[name.lower()] = float(value)
    return values, set(name.lower() for name in failed_measures)


def run_all(decks, minutes):
    """Runs the decks one after another, so that the bench never holds more than the one
    ngspice process that signoff scheduled for it, and returns their values in order."""
    return [run(deck, minutes) for deck in decks]


def read_raw(path):
    """Names and rows of a real ascii raw file."""
    lines = Path(path).read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split("\t")[2] for index in range(count)]
    numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    rows = np.array([float(x) for x in numbers]).reshape(points, count + 1)[:, 1:]
    return names, rows


def need(values, failed, name, deck):
    if name in failed or name not in values:
        raise SimulationError(f"{deck}: the measure {name} has no value")
    return values[name]


def main(body):
    try:
        body()
    except Exception as error:  # every failure must end the bench with a non-zero exit
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
