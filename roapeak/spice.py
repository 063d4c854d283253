"""SPICE text and ngspice runs of the roapeak benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from roapeak.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent


class SpiceError(MeasureError):
    """A SPICE text, or a file that ngspice wrote, that cannot be read as expected."""


# --- SPICE text ------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE value such as 250f, 5.711053e-08 or 1.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise SpiceError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """(ports, element lines) of `.subckt name` in a SPICE text."""
    found, inside, ports, body = 0, False, [], []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found, inside, ports = found + 1, True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if found != 1 or inside:
        raise SpiceError(f"subcircuit {name}: found {found} times{' with no .ends' if inside else ''}")
    return ports, body


def elements(lines, name):
    """{element name (lower case): (nodes, value)} of a subcircuit of R, C and L only."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() not in "rcl" or len(words) < 4:
            raise SpiceError(f"{name}: only resistors, capacitors and inductors are read: {line!r}")
        found[words[0].lower()] = ((words[1], words[2]), spice_number(words[3]))
    return found


def element(found, name, nodes, subckt):
    """The value of one element, which must sit between `nodes` (in either order)."""
    if name not in found or set(found[name][0]) != set(nodes):
        raise SpiceError(f"{subckt}: no element {name} between {' and '.join(nodes)}")
    return found[name][1]


def two_port(text, name):
    """(ports, elements) of a passive two-port subcircuit."""
    ports, lines = subcircuit(text, name)
    if len(ports) != 2:
        raise SpiceError(f"{name}: ports {ports}, two expected")
    return ports, elements(lines, name)


def mismatch_header(text, seed):
    """The run's corner header with each device family's section turned into its mismatch
    section and the seed fixed."""
    lines, changed = [], 0
    for line in text.splitlines():
        match = re.fullmatch(r"(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_(?:tt|ss|ff|sf|fs|typ|bcs|wcs))(_mismatch)?\s*", line, re.I)
        if match:
            line, changed = f"{match.group(1)}{match.group(2)}_mismatch", changed + 1
        elif re.match(r"\.option", line, re.I) and "seed=" in line.lower():
            line = re.sub(r"seed=\d+", f"seed={seed}", line, flags=re.I)
        lines.append(line)
    if not any(re.match(r"\.lib\s+\S+\s+mos_\w+_mismatch", line, re.I) for line in lines):
        raise SpiceError("the corner header names no MOS section")
    if not any("seed=" in line.lower() for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def header_temperature(path):
    """The temperature (Celsius) of a corner header: its one `.temp` value."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file (the run's corner header)")
    values = {spice_number(line.split()[1]) for line in logical_lines(path.read_text())
              if line.split()[0].lower() == ".temp" and len(line.split()) == 2}
    if len(values) != 1:
        raise SpiceError(f"{path}: {len(values)} .temp values, not one")
    return values.pop()


# --- what ngspice wrote ------------------------------------------------------------------

def printed_values(path, names):
    """Values of an ngspice `print` listing (`v(in) = 5.53e-01`), by name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file (did the deck run?)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SpiceError(f"{path}:{number}: not 'name = value': {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number: {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{path}: no value of {', '.join(missing)}")
    return values


def point(table, path, f_hz):
    """The row of a block run's table at exactly the frequency f_hz."""
    row = np.nonzero(np.abs(table["frequency"] / f_hz - 1) < 1e-3)[0]
    if len(row) != 1:
        raise SpiceError(f"{path}: no point at {f_hz:.4g} Hz")
    return row[0]


def complex_at(table, path, vector, f_hz):
    row = point(table, path, f_hz)
    return complex(table[f"real({vector})"][row], table[f"imag({vector})"][row])


def noise_point(path, f_hz):
    """A .noise run's density (unit^2/Hz) at f_hz."""
    table = read_table(path, ["onoise_spectrum"])
    return float(table["onoise_spectrum"][point(table, path, f_hz)]) ** 2


# --- the runs ----------------------------------------------------------------------------

def run_files():
    """The corner header and netlists that signoff gives the command."""
    files = {}
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        value = os.environ.get(variable)
        if not value or not Path(value).is_file():
            raise SpiceError(f"${variable} names no file ({value!r}): run as a signoff command bench")
        files[name] = Path(value).resolve()
    return files


def prepare_deck(deck, run_dir, files, name=None, add_includes=()):
    """Copy `deck` into the run folder with every .include made a full path: the run's own
    files from `files`, the rest beside the deck. `add_includes` go after the title line."""
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"{deck}: no such deck")
    lines = deck.read_text().splitlines()
    out = lines[:1] + [f'.include "{files[item]}"' for item in add_includes]
    for line in lines[1:]:
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if match:
            target = match.group(1)
            path = files.get(target) or (deck.parent / target).resolve()
            if not Path(path).is_file():
                raise SpiceError(f"{deck}: include {target} not found")
            line = f'.include "{path}"'
        out.append(line)
    written = Path(run_dir) / (name or deck.name)
    written.write_text("\n".join(out) + "\n")
    return written


def ngspice(deck, run_dir, who="spice"):
    """Run one deck in the run folder; fail on a non-zero exit or an error line."""
    log = Path(run_dir) / (Path(deck).stem + ".log")
    print(f"# {who}: ngspice {Path(deck).name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SpiceError(f"{Path(deck).name}: ngspice exit {result.returncode}{', ' + errors[0].strip() if errors else ''} (log {log})")
