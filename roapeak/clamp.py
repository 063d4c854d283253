"""The input clamp's own share of an echo, and its idle leakage."""

import argparse
import os
import sys
from pathlib import Path

from roapeak.margins import MarginsError, commit, netlist_views, read_figures
from roapeak.measure import MeasureError, echo_figures, read_table
from roapeak.spice import ROOT, header_temperature, ngspice, prepare_deck, run_files, spice_number

CORE = "tia_core"
INPUTS = ("in_m", "in_d")
GATE = "vcl"
TRANSISTORS = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")
BIPOLAR = "npn13g2"
BASE_RESISTOR = "rhigh"
ECHO_DECK = ROOT / "benches" / "clamp_echo.sp"
LEAK_DECK = ROOT / "benches" / "clamp_leak.sp"
HEIGHTS = {"20": "20u", "100": "100u"}

SHARE_DB = 0.3             # the clamp takes at most 0.3 dB of a 100 uA echo
LEAK_UA = 0.5              # idle leakage from each input at 125 C, both hbt corners
LEAK_TEMP_C = 125


class ClampError(MarginsError):
    """A clamp figure that cannot be decided."""


# --- the clamp devices in the core's netlist -------------------------------------------

def device(line):
    """(kind, pins) of an instance line: kind is 'mos', 'npn', 'rbc' or '' for any other."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return "", []
    for index, word in enumerate(words[1:], 1):
        name = word.lower()
        if "=" in name:
            break
        if name in TRANSISTORS:
            return "mos", words[1:index]
        if name == BIPOLAR:
            return "npn", words[1:index]
        if name == BASE_RESISTOR:
            return "rbc", words[1:index]
    return "", []


def clamp_device(line):
    """The clamp's kind of an instance line, or '': every npn13G2 and rhigh of the core, and
    every MOS whose gate is on vcl."""
    kind, pins = device(line)
    if kind == "mos":
        return "mos" if len(pins) == 4 and pins[1].lower() == GATE else ""
    return kind


def core_lines(text):
    """(first, last) line numbers of the core's body in a netlist, its .subckt and .ends excluded."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == CORE]
    if len(starts) != 1:
        raise ClampError(f"subcircuit {CORE}: found {len(starts)} times, not once")
    for number in range(starts[0] + 1, len(lines)):
        words = lines[number].split()
        if words and words[0].lower() == ".ends":
            return starts[0] + 1, number
        if words and words[0].lower() == ".subckt":
            break
    raise ClampError(f"subcircuit {CORE} has no .ends")


def check_clamps(found):
    """Every input must have its npn and its MOS, and there must be a base resistor."""
    for net in INPUTS:
        for kind in ("npn", "mos"):
            if not any(k == kind and net in [pin.lower() for pin in pins] for k, pins in found):
                raise ClampError(f"{CORE}: no clamp {kind} on {net}")
    if not any(kind == "rbc" for kind, _ in found):
        raise ClampError(f"{CORE}: no {BASE_RESISTOR} base resistor")


def without_clamps(text):
    """The netlist with every clamp device removed from the core, and the devices removed."""
    first, last = core_lines(text)
    if any(line.lstrip().startswith("+") for line in text.splitlines()[first:last]):
        raise ClampError(f"{CORE}: continuation lines are not read")
    found, kept = [], []
    for number, line in enumerate(text.splitlines()):
        kind = clamp_device(line) if first <= number < last else ""
        if kind:
            found.append((kind, device(line)[1]))
            continue
        kept.append(line)
    check_clamps(found)
    kept.insert(first, "* the input clamps removed, written by python -m roapeak.clamp")
    return "\n".join(kept) + "\n", found


def probed(text):
    """The netlist with each clamp device's pins on an input moved to a node of their own,
    joined to the input through a 0 V source (v<input>_clamp), so that the source carries
    the DC current from that input into the clamp."""
    first, last = core_lines(text)
    if any(line.lstrip().startswith("+") for line in text.splitlines()[first:last]):
        raise ClampError(f"{CORE}: continuation lines are not read")
    lines, found = text.splitlines(), []
    for number in range(first, last):
        kind = clamp_device(lines[number])
        if not kind:
            continue
        words = lines[number].split()
        pins = device(lines[number])[1]
        found.append((kind, pins))
        for index in range(1, len(pins) + 1):
            if words[index].lower() in INPUTS:
                words[index] = f"{words[index].lower()}_clamp"
        lines[number] = " ".join(words)
    check_clamps(found)
    sources = ["* probes of the clamp current, written by python -m roapeak.clamp"]
    sources += [f"v{net}_clamp {net} {net}_clamp 0" for net in INPUTS]
    return "\n".join(lines[:last] + sources + lines[last:]) + "\n"


def deck_with_height(text, height):
    """The echo deck with its `.param height=` line set to `height`."""
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("height="):
            line, found = f".param height={height}", found + 1
        lines.append(line)
    if found != 1:
        raise ClampError(f"the echo deck has {found} lines '.param height=', not one")
    return "\n".join(lines) + "\n"


# --- the runs at one corner ------------------------------------------------------------

def echo_gain(folder, files, cells, height):
    """The echo gain (dBohm) of an echo of `height` on the cells given."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / ECHO_DECK.name
    source.write_text(deck_with_height(ECHO_DECK.read_text(), height))
    deck = prepare_deck(source, folder, dict(files, **{"cells.spice": cells}), add_includes=("header.spice", "cells.spice"))
    ngspice(deck, folder, who=f"clamp {folder.name}")
    table = read_table(folder / "echo.data", ["vdiff", "psupply", "iecho"])
    amps = spice_number(height)
    return echo_figures(table["time"], table["vdiff"], table["psupply"], table["iecho"], height_a=amps)["gain_db"]


def leakage(folder, files, cells):
    """The DC current from each input into its clamp (uA), in the dark with the loop on."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = prepare_deck(LEAK_DECK, folder, dict(files, **{"cells.spice": cells}), add_includes=("header.spice", "cells.spice"))
    ngspice(deck, folder, who="clamp leakage")
    values = read_figures(folder / "leak.txt")
    missing = [f"leak_{net}_ua" for net in INPUTS if f"leak_{net}_ua" not in values]
    if missing:
        raise ClampError(f"{folder / 'leak.txt'}: no {', '.join(missing)}")
    return {name: values[f"leak_{name}_ua"] for name in INPUTS}


def figures(gains, leaks):
    """The record's figures from the four echo gains and the two leakages."""
    out = {f"gain_{height}{'' if clamped else '_bare'}_db": gain for (height, clamped), gain in gains.items()}
    for height in HEIGHTS:
        out[f"share_{height}_db"] = gains[(height, True)] - gains[(height, False)]
    out["compression_db"] = gains[("100", True)] - gains[("20", True)]
    out.update({f"leak_{net}_ua": value for net, value in leaks.items()})
    out["leak_ua"] = max(leaks.values(), key=abs)
    return out


def run_command(args):
    if not args.dir:
        raise ClampError("no run folder: give --dir or run as a signoff command bench")
    run_dir = Path(args.dir)
    # the deck's own includes, since its height-set copy lives in the run folder
    files = dict(run_files(), **{"../spice/roapeak.spice": ROOT / "spice" / "roapeak.spice",
                                 "photodiode.spice": ROOT / "benches" / "photodiode.spice"})
    text = Path(files["cells.spice"]).read_text()
    views = netlist_views(text)
    print("# netlists: " + ", ".join(f"{cell} {view}" for cell, view in views.items()), flush=True)
    bare_text, removed = without_clamps(text)
    print(f"# clamp devices removed from {CORE}: {len(removed)}", flush=True)
    bare = run_dir / "cells_without_clamps.spice"
    bare.write_text(bare_text)
    probes = run_dir / "cells_probed.spice"
    probes.write_text(probed(text))
    gains = {}
    for height, value in HEIGHTS.items():
        for clamped, cells in ((True, Path(files["cells.spice"])), (False, bare)):
            name = f"echo_{height}{'' if clamped else '_bare'}"
            gains[(height, clamped)] = echo_gain(run_dir / name, files, cells, value)
            print(f"# {name}: {gains[(height, clamped)]:.4f} dBohm", flush=True)
    for name, value in figures(gains, leakage(run_dir / "leak", files, probes)).items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


# --- the table over the corners ----------------------------------------------------------

COLUMNS = [("gain_20_db", "20 uA (dBohm)", 2), ("gain_100_db", "100 uA (dBohm)", 2),
           ("share_20_db", "clamp share, 20 uA (dB)", 3), ("share_100_db", "clamp share, 100 uA (dB)", 3),
           ("compression_db", "100 against 20 uA (dB)", 2),
           ("leak_in_m_ua", "leakage from in_m (uA)", 3), ("leak_in_d_ua", "leakage from in_d (uA)", 3)]


def judge(table, temps):
    """The misses of the clamp's budgets: the share of either echo beyond 0.3 dB at any
    corner, and the leakage from either input beyond 0.5 uA at the 125 C corners."""
    misses = []
    for corner, values in table.items():
        for height in HEIGHTS:
            share = values[f"share_{height}_db"]
            if abs(share) > SHARE_DB:
                misses.append(f"clamp share of the {height} uA echo {share:+.3f} dB at {corner} (budget {SHARE_DB} dB)")
        if abs(temps[corner] - LEAK_TEMP_C) < 0.5:
            for net in INPUTS:
                leak = values[f"leak_{net}_ua"]
                if abs(leak) > LEAK_UA:
                    misses.append(f"leakage from {net} {leak:.3f} uA at {corner} (budget {LEAK_UA} uA at {LEAK_TEMP_C} C)")
    return misses


def report(table, temps, run=""):
    lines = [run, ""] if run else []
    lines += ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for corner, values in table.items():
        lines.append(f"| {corner} ({temps[corner]:g} C) | " + " | ".join(f"{values[name]:.{digits}f}" for name, _, digits in COLUMNS) + " |")
    misses = judge(table, temps)
    lines.append("")
    if misses:
        lines += [f"Misses of the clamp's budgets ({len(misses)}):", ""] + [f"- missed: {miss}" for miss in misses]
    else:
        lines.append(f"The clamp takes at most {SHARE_DB} dB of either echo at every corner, and leaks at most"
                     f" {LEAK_UA} uA from each input at the {LEAK_TEMP_C} C corners.")
    return "\n".join(lines) + "\n", misses


def gather(folder, corners):
    table, temps, seen = {}, {}, set()
    for corner in corners:
        log = Path(folder) / corner / "command.log"
        values = read_figures(log)
        missing = [name for name, _, _ in COLUMNS if name not in values]
        if missing:
            raise ClampError(f"{log}: no figure {', '.join(missing)}")
        table[corner], temps[corner] = values, header_temperature(Path(folder) / corner / "header.spice")
        seen.update(line for line in log.read_text(errors="replace").splitlines() if line.startswith("# netlists: "))
    if len(seen) != 1:
        raise ClampError(f"the corners ran on {len(seen)} sets of netlists, not one")
    return table, temps, seen.pop()[len("# netlists: "):]


def table_command(args):
    table, temps, views = gather(args.folder, args.corners.split(","))
    text, _ = report(table, temps, f"From `make clamp` at commit {commit()}: {views}.")
    print(text, end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roapeak.clamp", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="the echoes with and without the clamps and the leakage (a signoff command bench)")
    run.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    table = commands.add_parser("table", help="the table and the misses over the corners' runs")
    table.add_argument("folder", help="the bench's folder of corner runs (build/signoff/clamp/spec/clamp)")
    table.add_argument("--corners", required=True, help="the corners, with commas between them")
    args = parser.parse_args(argv)
    try:
        return run_command(args) if args.command == "run" else table_command(args)
    except (MeasureError, OSError) as error:
        print(f"roapeak.clamp: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
