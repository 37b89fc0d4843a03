import json
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Supply pins of each top and the use its LEF must give them
SUPPLIES = {
    "nirs_tia": {"vdd": "POWER", "vss": "GROUND"},
    "nirs_dual": {"vdd_a": "POWER", "vss_a": "GROUND", "vdd_b": "POWER", "vss_b": "GROUND"},
}

LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


def existing(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing (the LEF comes from make layout)")
    return path


# READERS

def yosys_ports(verilog, module, work):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    netlist = work / f"{module}.json"
    result = subprocess.run([yosys, "-q", "-p", f"read_verilog \"{verilog}\"; write_json \"{netlist}\""],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"yosys could not read {verilog}:\n{result.stdout}{result.stderr}")
    modules = json.loads(netlist.read_text())["modules"]
    if module not in modules:
        pytest.fail(f"yosys found no module {module} in {verilog}")
    if int(modules[module]["attributes"].get("blackbox", "0"), 2) != 1:
        pytest.fail(f"{module} in {verilog} is not a black box")
    return [(name, port["direction"]) for name, port in modules[module]["ports"].items()]


def spice_ports(path, subckt):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subckt:
            return words[2:]
    pytest.fail(f"no .subckt {subckt} in {path.relative_to(ROOT)}")


def lef_pins(path, macro):
    text = path.read_text()
    body = re.search(rf"^\s*MACRO {macro}\s*$(.*?)^\s*END {macro}\s*$", text, re.M | re.S)
    if body is None:
        pytest.fail(f"no MACRO {macro} in {path.relative_to(ROOT)}")
    pins = {}
    for name, block in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body.group(1), re.M | re.S):
        direction = re.search(r"DIRECTION (\S+) ;", block)
        use = re.search(r"USE (\S+) ;", block)
        if direction is None or use is None:
            pytest.fail(f"pin {name} of {macro} in {path.relative_to(ROOT)} lacks a DIRECTION or USE")
        pins[name] = (direction.group(1), use.group(1))
    if not pins:
        pytest.fail(f"MACRO {macro} in {path.relative_to(ROOT)} has no pins")
    return pins


# COMPARISON

def view_faults(ports, spice, lef, supplies):
    faults = []
    names = [name for name, _ in ports]
    if names != spice:
        faults.append(f"ports {names} differ from the subcircuit's {spice}")
    if set(names) != set(lef):
        faults.append(f"ports missing from the LEF {sorted(set(names) - set(lef))}, "
                      f"LEF pins missing from the Verilog {sorted(set(lef) - set(names))}")
    for name, direction in ports:
        if name in lef and LEF_DIRECTIONS.get(lef[name][0]) != direction:
            faults.append(f"{name} is {direction} here and {lef[name][0]} in the LEF")
    lef_supplies = {name: use for name, (_, use) in lef.items() if use in ("POWER", "GROUND")}
    if lef_supplies != supplies:
        faults.append(f"LEF supply pins {lef_supplies} differ from {supplies}")
    return faults


def views(top, verilog, work):
    ports = yosys_ports(verilog, top, work)
    spice = spice_ports(existing(ROOT / "spice" / f"{top}.spice"), top)
    lef = lef_pins(existing(ROOT / "build" / "layout" / f"{top}.lef"), top)
    return ports, spice, lef


# TESTS

@pytest.mark.parametrize("top", sorted(SUPPLIES))
def test_black_box_matches_subcircuit_and_lef(top, tmp_path):
    ports, spice, lef = views(top, existing(ROOT / "verilog" / f"{top}.v"), tmp_path)
    assert view_faults(ports, spice, lef, SUPPLIES[top]) == []


@pytest.mark.parametrize("top", sorted(SUPPLIES))
def test_supply_pins_are_inout_ports(top, tmp_path):
    ports = dict(yosys_ports(existing(ROOT / "verilog" / f"{top}.v"), top, tmp_path))
    assert {name: ports.get(name) for name in SUPPLIES[top]} == {name: "inout" for name in SUPPLIES[top]}


# The copy's port list is still legal Verilog, so only the comparison can catch the slip.
@pytest.mark.parametrize("slip, pattern, replacement", [
    pytest.param("port dropped", r"^\s*input\s+hold,.*\n", "", id="port_dropped"),
    pytest.param("direction changed", r"^(\s*)output(\s+out)", r"\1inout\2", id="direction_changed"),
])
def test_altered_copy_fails(slip, pattern, replacement, tmp_path):
    text = existing(ROOT / "verilog" / "nirs_tia.v").read_text()
    altered, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, f"the {slip} edit found nothing to change"
    copy = tmp_path / "nirs_tia.v"
    copy.write_text(altered)
    faults = view_faults(*views("nirs_tia", copy, tmp_path), SUPPLIES["nirs_tia"])
    assert faults, f"the comparison passed a copy with a {slip}"
