import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
RAILS = {"nfet": "VSS", "pfet": "VDD"}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def transistors(text, subckt):
    """MOSFETs of one subcircuit as (drain, gate, source, model, sizes), comments and continuations resolved."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0] not in "xX" or len(words) < 6 or not re.search(r"[np]fet", words[5].lower()):
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        sizes = {"m": 1.0, "nf": 1.0}
        for word in words[6:]:
            key, value = word.split("=", 1)
            sizes[key.lower()] = number(value)
        found.append((drain, gate, source, words[5].lower(), tuple(sorted(sizes.items()))))
    if not found:
        raise AssertionError(f"no subcircuit {subckt} with transistors")
    return found


def stage(devices, net):
    """The inverter whose gates are on net, its output, and the other transistors that net drives."""
    inverter, others = {}, []
    for drain, gate, source, model, sizes in devices:
        if gate != net:
            continue
        kind = "pfet" if "pfet" in model else "nfet"
        ends = {drain, source}
        outputs = ends - {RAILS[kind]}
        if RAILS[kind] in ends and len(outputs) == 1 and not outputs & set(RAILS.values()):
            inverter.setdefault(kind, []).append((outputs.pop(), (model, sizes)))
        else:
            others.append((model, sizes))
    if sorted(inverter) != ["nfet", "pfet"] or any(len(half) != 1 for half in inverter.values()):
        raise AssertionError(f"{net} drives no single inverter: {inverter}")
    (output, nmos), = inverter["nfet"]
    (other_output, pmos), = inverter["pfet"]
    if output != other_output:
        raise AssertionError(f"the inverter on {net} has two outputs, {output} and {other_output}")
    return output, (nmos, pmos), sorted(others)


def clock_load(devices, clock):
    """The two inverters from the clock and the switch gates on each of their outputs."""
    first, first_inverter, first_others = stage(devices, clock)
    if first_others:
        raise AssertionError(f"{clock} drives more than the first inverter: {first_others}")
    second, second_inverter, first_switches = stage(devices, first)
    second_switches = sorted((model, sizes) for drain, gate, source, model, sizes in devices if gate == second)
    return {"first inverter": first_inverter, "second inverter": second_inverter,
            "switches on the first output": first_switches, "switches on the second output": second_switches}


def afe_copy(text=None):
    text = (ROOT / "cir" / "sirta_afe.spice").read_text() if text is None else text
    return clock_load(transistors(text, "sirta_afe"), "DRV")


def copy_as_opamp(text):
    """The copy of sirta_afe written as an op-amp's inverter pair would be, with switches between its own nodes."""
    lines = [".subckt sirta_opamp VDD VSS CK XA XB YA YB"]
    switches = iter(["YA XA", "YB XB", "YA XB", "YB XA"])
    for line in text.splitlines():
        if line.upper().startswith("XLD"):
            words = line.split()
            words[2] = {"DRV": "CK"}.get(words[2], words[2])
            if "lvt" in words[5]:
                words[1], words[3] = next(switches).split()
            lines.append(" ".join(words))
    return "\n".join(lines + [".ends"])


def test_copy_matches_the_opamp_inverter_pair():
    opamp = (ROOT / "cir" / "sirta_opamp.spice").read_text()
    header = re.search(r"(?im)^\s*\.subckt\s+sirta_opamp\b(.*)$", opamp).group(1).split()
    assert "CK" in [port.upper() for port in header], "sirta_opamp has no CK port, so its chopper clock is not in yet"
    assert afe_copy() == clock_load(transistors(opamp, "sirta_opamp"), "CK")


def test_copy_holds_two_inverters_and_four_switches():
    copy = afe_copy()
    assert len(copy["switches on the first output"]) == 2
    assert len(copy["switches on the second output"]) == 2


def test_switch_terminals_do_not_count():
    text = (ROOT / "cir" / "sirta_afe.spice").read_text()
    assert clock_load(transistors(copy_as_opamp(text), "sirta_opamp"), "CK") == afe_copy(text)


def test_one_changed_width_fails():
    text = (ROOT / "cir" / "sirta_afe.spice").read_text()
    opamp = copy_as_opamp(text)
    for device in ("XLDI1P", "XLDI2N", "XLDS3"):
        changed = re.sub(rf"(?m)^({device} .*? W=)([\d.]+)", lambda match: match.group(1) + "1.5", opamp)
        assert changed != opamp
        assert clock_load(transistors(changed, "sirta_opamp"), "CK") != afe_copy(text), device


def test_one_changed_junction_area_fails():
    text = (ROOT / "cir" / "sirta_afe.spice").read_text()
    opamp = copy_as_opamp(text).replace("ad=1.475", "ad=2.95", 1)
    assert clock_load(transistors(opamp, "sirta_opamp"), "CK") != afe_copy(text)


def test_a_missing_inverter_is_refused():
    text = (ROOT / "cir" / "sirta_afe.spice").read_text()
    opamp = "\n".join(line for line in copy_as_opamp(text).splitlines() if not line.startswith("XLDI2P"))
    with pytest.raises(AssertionError, match="no single inverter"):
        clock_load(transistors(opamp, "sirta_opamp"), "CK")


def test_chopper_driver_copies_the_drive_chain():
    renamed = {"CK": "DRV", "CKB": "DRVB", "CKT": "DRVT", "CKP": "DP", "CKN": "DN"}
    chopper = (ROOT / "cir" / "sirta_chopper.spice").read_text()
    drive = (ROOT / "cir" / "sirta_drive.spice").read_text()
    chain = [(renamed.get(drain, drain), renamed.get(gate, gate), renamed.get(source, source), model, sizes)
             for drain, gate, source, model, sizes in transistors(chopper, "sirta_chopper")
             if not {drain, source} & {"AP", "AN", "BP", "BN"}]
    assert sorted(chain) == sorted(transistors(drive, "sirta_drive"))
