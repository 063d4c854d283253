"""Tests of the leaf cells' xschem symbols"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_DIR = ROOT / "xschem"
CASE = Path("tests/cases/symbols.sch")

PORTS = {
    "tia_core": ["in_m", "fb_m", "out_m", "lx_m", "in_d", "fb_d", "out_d", "lx_d",
                 "vcas", "vss", "vbp", "vdd", "vk", "vcl"],
    "sf_buffer": ["in", "out", "vrb", "vbn", "vdd", "vss"],
    "bias": ["vdd", "vss", "vcas", "vrb", "vbn", "vbp"],
    "alc": ["out_m", "out_d", "vk", "vcl", "alc_en", "vbn", "vbp", "vdd", "vss"],
}

# the nets of tests/cases/symbols.sch, in each cell's port order
CASE_INSTANCES = {
    "xcore": ("tia_core", ["in", "fb", "out_m", "lx_m", "in_d", "fb_d", "out_d", "lx_d",
                           "vcas", "vss", "vbp", "vdd", "vk", "vcl"]),
    "xbuf": ("sf_buffer", ["out_m", "out", "vrb", "vbn", "vdd", "vss"]),
    "xbias": ("bias", ["vdd", "vss", "vcas", "vrb", "vbn", "vbp"]),
    "xalc": ("alc", ["out_m", "out_d", "vk", "vcl", "alc_en", "vbn", "vbp", "vdd", "vss"]),
}

PORT_SYMBOLS = ("iopin.sym", "ipin.sym", "opin.sym")


class SymbolError(Exception):
    pass


def attributes(text, where):
    """The name=value pairs of an xschem property string"""
    pairs = re.findall(r'(\w+)=("[^"]*"|\S+)', text)
    if not pairs:
        raise SymbolError(f"{where}: no attributes in {{{text}}}")
    return {key: value.strip('"') for key, value in pairs}


def symbol_pins(path):
    """The pin names of a .sym file, in the order of its pin boxes (layer 5)"""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path}: no such file")
    pins = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        found = re.fullmatch(r"B 5( -?[\d.]+){4} \{(.*)\}", line.strip())
        if not found:
            raise SymbolError(f"{path}:{number}: unparsed pin line: {line}")
        props = attributes(found.group(2), f"{path}:{number}")
        if "name" not in props or "dir" not in props:
            raise SymbolError(f"{path}:{number}: pin without name or dir: {line}")
        pins.append(props["name"])
    if not pins:
        raise SymbolError(f"{path}: no pins")
    return pins


def schematic_ports(path):
    """The port labels of a .sch file, in the order of its pin instances"""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path}: no such file")
    ports = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        found = re.match(r"C \{([^}]*)\} .*\{(.*)\}\s*$", line)
        if not found or Path(found.group(1)).name not in PORT_SYMBOLS:
            continue
        props = attributes(found.group(2), f"{path}:{number}")
        if "lab" not in props:
            raise SymbolError(f"{path}:{number}: port without lab: {line}")
        ports.append(props["lab"])
    if not ports:
        raise SymbolError(f"{path}: no ports")
    return ports


def check_cell(folder, cell):
    """Fails unless the cell's symbol lists its pins in the schematic's port order"""
    pins = symbol_pins(Path(folder) / f"{cell}.sym")
    ports = schematic_ports(Path(folder) / f"{cell}.sch")
    if pins != ports:
        raise SymbolError(f"{cell}: symbol pins {' '.join(pins)}, schematic ports {' '.join(ports)}")


def netlist(root, schematic, out_dir):
    """Netlist a schematic with the Makefile's xschem command, from the folder root"""
    Path(os.environ["HOME"], ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory", "-o", str(out_dir), "-N", "case.spice", str(schematic)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    path = Path(out_dir) / "case.spice"
    if result.returncode != 0 or not path.is_file():
        raise SymbolError(f"xschem exited {result.returncode} without {path}: {result.stderr[-500:]}")
    return path.read_text()


def check_instances(text, expected):
    """Fails unless every expected instance line carries its nets in port order, and
    every expanded .subckt lists the schematic's ports"""
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    for name, (cell, nets) in expected.items():
        words = lines.get(name)
        if words is None:
            raise SymbolError(f"no instance line {name} in the netlist")
        if words[1:] != nets + [cell]:
            raise SymbolError(f"{name}: {' '.join(words[1:])}, expected {' '.join(nets)} {cell}")
    subckts = {line.split()[1]: line.split()[2:] for line in text.splitlines() if line.startswith(".subckt ")}
    for cell, ports in PORTS.items():
        if subckts.get(cell) != ports:
            raise SymbolError(f".subckt {cell}: {subckts.get(cell)}, expected {' '.join(ports)}")


def swap_pins(source, target, first, second):
    """Copy a symbol with the pin lines of two ports exchanged"""
    lines = Path(source).read_text().splitlines(keepends=True)
    index = {name: i for i, line in enumerate(lines) for name in (first, second)
             if line.startswith("B 5 ") and f"name={name} " in line}
    lines[index[first]], lines[index[second]] = lines[index[second]], lines[index[first]]
    Path(target).write_text("".join(lines))


# pin order of each committed symbol

@pytest.mark.parametrize("cell", sorted(PORTS))
def test_symbol_pins_follow_schematic(cell):
    assert symbol_pins(XSCHEM_DIR / f"{cell}.sym") == PORTS[cell]
    assert schematic_ports(XSCHEM_DIR / f"{cell}.sch") == PORTS[cell]
    check_cell(XSCHEM_DIR, cell)


@pytest.mark.parametrize("cell, first, second", [
    ("tia_core", "in_m", "fb_m"), ("sf_buffer", "out", "in"), ("bias", "vbn", "vrb")])
def test_swapped_pins_fail(tmp_path, cell, first, second):
    shutil.copy(XSCHEM_DIR / f"{cell}.sch", tmp_path)
    swap_pins(XSCHEM_DIR / f"{cell}.sym", tmp_path / f"{cell}.sym", first, second)
    with pytest.raises(SymbolError, match="symbol pins"):
        check_cell(tmp_path, cell)


def test_missing_symbol_fails(tmp_path):
    shutil.copy(XSCHEM_DIR / "bias.sch", tmp_path)
    with pytest.raises(SymbolError, match="no such file"):
        check_cell(tmp_path, "bias")


def test_unparsed_pin_line_fails(tmp_path):
    text = (XSCHEM_DIR / "bias.sym").read_text().replace(
        "B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=inout}", "B 5 77.5 -2.5 82.5 {name=vbn dir=inout}")
    (tmp_path / "bias.sym").write_text(text)
    with pytest.raises(SymbolError, match="unparsed pin line"):
        symbol_pins(tmp_path / "bias.sym")


def test_pin_without_name_fails(tmp_path):
    text = (XSCHEM_DIR / "bias.sym").read_text().replace("{name=vbn dir=inout}", "{dir=inout}")
    (tmp_path / "bias.sym").write_text(text)
    with pytest.raises(SymbolError, match="without name"):
        symbol_pins(tmp_path / "bias.sym")


# the three symbols placed in a schematic and netlisted by xschem

def test_placed_symbols_netlist_in_port_order(tmp_path):
    check_instances(netlist(ROOT, CASE, tmp_path), CASE_INSTANCES)


def test_placed_swapped_symbol_fails(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(XSCHEM_DIR, project / "xschem")
    (project / CASE).parent.mkdir(parents=True)
    shutil.copy(ROOT / CASE, project / CASE)
    swap_pins(XSCHEM_DIR / "sf_buffer.sym", project / "xschem" / "sf_buffer.sym", "in", "out")
    with pytest.raises(SymbolError, match="xbuf: out out_m"):
        check_instances(netlist(project, CASE, tmp_path), CASE_INSTANCES)


def test_missing_instance_fails():
    text = "xcore in fb out_m lx_m in_d fb_d out_d lx_d vcas vss vbp vdd vk vcl tia_core\n"
    with pytest.raises(SymbolError, match="no instance line xbuf"):
        check_instances(text, CASE_INSTANCES)
