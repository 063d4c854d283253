"""Extracted fingers merged into the kit's devices."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from roapeak.measure import MeasureError
from roapeak.spice import spice_number

# The kit's MOS subcircuits (sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib), each d g s b
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# The kit passes an instance's as, ad, ps and pd straight to PSP as the whole device's
# figures and computes them from ng only when as = 0; w, ng and pre_layout are per device
# too. So w and each net's junction areas and perimeters are summed over the fingers on
# it, and ng counts the fingers.
SUMMED = ("w", "as", "ad", "ps", "pd")
DROPPED = ("ng", "m", "pre_layout")

class MergeError(Exception):
    """An extracted netlist that cannot be merged."""


@dataclass
class Finger:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Device:
    fingers: list = field(default_factory=list)


def number(text, where):
    try:
        return spice_number(text)
    except MeasureError as error:
        raise MergeError(f"{where}: {error}") from None


def written(value):
    """A value with the scale letter that keeps it readable (5e-05 as 50u)."""
    for letter, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9999995:
            return f"{value / scale:.6g}{letter}"
    return f"{value:.6g}"


# --- reading --------------------------------------------------------------------------

def logical_lines(text):
    """(line number, text) of each statement, with '+' continuations joined."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines and not lines[-1][1].lstrip().startswith("*"):
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number_, raw.rstrip()))
    return lines


def mos_finger(words, where):
    """The finger on an X line whose model is one of the kit's MOS devices, else None."""
    split = [i for i, word in enumerate(words) if "=" in word]
    first_param = split[0] if split else len(words)
    if first_param < 2 or words[first_param - 1].lower() not in MOS_MODELS:
        return None
    model = words[first_param - 1].lower()
    nodes = words[1:first_param - 1]
    if len(nodes) != 4:
        raise MergeError(f"{where}: {model} needs 4 nodes (d g s b), found {len(nodes)}")
    params = {}
    for word in words[first_param:]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value:
            raise MergeError(f"{where}: not a 'name=value' parameter: {word!r}")
        key = key.lower()
        if key in params:
            raise MergeError(f"{where}: {key} given twice")
        params[key] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: {model} has no {key}")
    for key in SUMMED + ("l", "ng", "m"):
        if key in params:
            params[key] = number(params[key], f"{where}, {key}")
    return Finger(words[0], nodes, model, params)


def check_element(words, where):
    """Any other element line: a name and its nodes, and a value for R and C."""
    if not re.fullmatch(r"[A-Za-z]\S*", words[0]) or "=" in words[0]:
        raise MergeError(f"{where}: not an element line: {' '.join(words)!r}")
    least = 4 if words[0][0].lower() in "rc" else 3
    if len(words) < least:
        raise MergeError(f"{where}: {words[0]} is cut short: {' '.join(words)!r}")


def read_netlist(path):
    """[(statement, finger or None)] for the whole file; the subcircuits are checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MergeError(f"{path}: {error.strerror or error}") from None
    statements, inside, subcircuits = [], None, []
    for line, statement in logical_lines(text):
        where = f"{path}:{line}"
        words = statement.split()
        finger = None
        if not words or words[0].startswith(("*", "$")):
            pass
        elif words[0].lower() == ".subckt":
            if inside:
                raise MergeError(f"{where}: .subckt inside .subckt {inside}")
            if len(words) < 2:
                raise MergeError(f"{where}: .subckt with no name")
            inside = words[1]
            subcircuits.append(inside)
        elif words[0].lower() == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != inside.lower():
                raise MergeError(f"{where}: .ends {words[1]} closes .subckt {inside}")
            inside = None
        elif words[0].startswith("."):
            pass
        else:
            check_element(words, where)
            if words[0][0].lower() == "x":
                finger = mos_finger(words, where)
        statements.append((statement, finger))
    if inside:
        raise MergeError(f"{path}: .subckt {inside} has no .ends")
    if not subcircuits:
        raise MergeError(f"{path}: no .subckt (is it an extracted netlist?)")
    return statements


# --- merging --------------------------------------------------------------------------

def device_key(finger):
    """What the fingers of one device share: the model, L, each finger's width, the gate,
    the bulk, the two diffusion nets in either order and every parameter not summed."""
    drain, gate, source, bulk = (node.lower() for node in finger.nodes)
    count = finger.params.get("ng", 1) * finger.params.get("m", 1)
    others = tuple(sorted((key, value) for key, value in finger.params.items()
                          if key not in SUMMED + DROPPED + ("l",)))
    return (finger.model, round(finger.params["l"], 15), round(finger.params["w"] / count, 15),
            gate, bulk, frozenset((drain, source)), others)


def oriented(finger, drain):
    """The finger's w, as, ad, ps, pd with its drain on the net `drain` (swapped if not)."""
    multiple = finger.params.get("m", 1)
    values = {key: finger.params.get(key, 0.0) * multiple for key in SUMMED}
    if finger.nodes[0].lower() != drain.lower():
        values["as"], values["ad"] = values["ad"], values["as"]
        values["ps"], values["pd"] = values["pd"], values["ps"]
    return values


def merged_line(device):
    """The kit's ng device for the device's fingers, on the first finger's nodes and name."""
    first = device.fingers[0]
    total = {key: 0.0 for key in SUMMED}
    for finger in device.fingers:
        for key, value in oriented(finger, first.nodes[0]).items():
            total[key] += value
    count = sum(finger.params.get("ng", 1) * finger.params.get("m", 1) for finger in device.fingers)
    if count != int(count):
        raise MergeError(f"{first.name}: a finger count of {count:g}")
    others = [f"{key}={value}" for key, value in first.params.items() if key not in SUMMED + DROPPED + ("l",)]
    words = ([first.name] + first.nodes + [first.model, f"w={written(total['w'])}",
             f"l={written(first.params['l'])}", f"ng={int(count)}"]
             + [f"{key}={written(total[key])}" for key in ("as", "ad", "ps", "pd")]
             + others + ["pre_layout=1"])
    return " ".join(words), total, int(count)


def merge(statements):
    """The statements with each device's fingers replaced by one line at its first finger."""
    devices = {}
    for _, finger in statements:
        if finger:
            devices.setdefault(device_key(finger), Device()).fingers.append(finger)
    lines, merged = [], []
    for statement, finger in statements:
        if not finger:
            lines.append(statement)
            continue
        device = devices[device_key(finger)]
        if device.fingers[0] is finger:
            line, total, count = merged_line(device)
            lines.append(line)
            merged.append((device, total, count))
    return lines, merged


# --- the summary ----------------------------------------------------------------------

def summary(merged):
    """A line per merged device, then the fingers and devices of each model."""
    lines = []
    for device, total, count in merged:
        first = device.fingers[0]
        drain, gate, source, bulk = first.nodes
        lines.append(f"  {first.name} {first.model} d={drain} g={gate} s={source} b={bulk}:"
                     f" ng={count} w={total['w'] * 1e6:g}u l={first.params['l'] * 1e6:g}u from"
                     f" {len(device.fingers)} finger line(s)")
    models = sorted({device.fingers[0].model for device, _, _ in merged})
    for model in models:
        rows = [(device, total) for device, total, _ in merged if device.fingers[0].model == model]
        fingers = sum(len(device.fingers) for device, _ in rows)
        width = sum(total["w"] for _, total in rows)
        lines.append(f"{model}: {fingers} instances before, {len(rows)} after (w {width * 1e6:g} um in both)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roapeak.merged", description=__doc__)
    parser.add_argument("netlist", help="the extracted netlist (build/signoff/tia_core/netlists/tia_core.spice)")
    parser.add_argument("out", help="the merged netlist to write")
    args = parser.parse_args(argv)
    try:
        statements = read_netlist(args.netlist)
        lines, merged = merge(statements)
        if not merged:
            raise MergeError(f"{args.netlist}: no {' or '.join(sorted(MOS_MODELS))} finger to merge")
        header = f"* fingers merged into the kit's ng devices (pre_layout=1) by python3 -m roapeak.merged from {args.netlist}"
        first_text = next(i for i, line in enumerate(lines) if line.strip())
        position = first_text + 1 if lines[first_text].lstrip().startswith("*") else first_text
        lines.insert(position, header)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
    except (MergeError, OSError) as error:
        print(f"roapeak.merged: error: {error}", file=sys.stderr)
        return 1
    print(f"roapeak.merged: {args.netlist} -> {args.out}")
    for line in summary(merged):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
