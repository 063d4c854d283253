"""Margins of roapeak against its source."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from roapeak.measure import BENCHES, MIDBAND_HZ, MeasureError, complex_column, lesser_margin, loop_gain, read_table
from roapeak.spice import ROOT, logical_lines, ngspice, prepare_deck, run_files, subcircuit

TOP_LEVEL = "../spice/roapeak.spice"     # as the ac and loop decks include them
PHOTODIODE = "photodiode.spice"


@dataclass(frozen=True)
class Case:
    """One source or load beside the nominal one: the photodiode's junction capacitance
    (Cj) and series resistance (Rs) in place of its own, more capacitance on each stage's
    coil node (lx_m and lx_d alike), and a DC photocurrent (ambient light) on the bench's
    source."""
    name: str
    label: str
    junction: str = ""
    series: str = ""
    lx_more: str = ""
    ambient: str = ""


CASES = [
    Case("nominal", "nominal (Cj 250 fF, Rs 50 ohm)"),
    Case("pd200", "Cj 200 fF", junction="200f"),
    Case("pd300", "Cj 300 fF", junction="300f"),
    Case("pd350", "Cj 350 fF", junction="350f"),
    Case("rs10", "Rs 10 ohm", series="10"),
    Case("rs200", "Rs 200 ohm", series="200"),
    Case("pd200_rs10", "Cj 200 fF, Rs 10 ohm", junction="200f", series="10"),
    Case("pd300_rs200", "Cj 300 fF, Rs 200 ohm", junction="300f", series="200"),
    Case("lx20", "lx +20 fF", lx_more="20f"),
    Case("amb50", "ambient 50 uA", ambient="50u"),
    Case("amb100", "ambient 100 uA", ambient="100u"),
    Case("amb200", "ambient 200 uA", ambient="200u"),
]
SOURCE = "iph"                           # the photocurrent source of the ac and loop decks

# The figures, the bench that gives each, and the locked row that holds it
FIGURES = {
    "zt_db": ("ac", "transimpedance", "midband transimpedance"),
    "bw_ghz": ("ac", "bandwidth", "bandwidth"),
    "peaking_db": ("ac", "peaking", "peaking above midband"),
    "pm_deg": ("loop", "phase_margin", "loop phase margin, lesser loop"),
}
DIGITS = {"zt_db": 2, "bw_ghz": 3, "peaking_db": 2, "pm_deg": 1}


class MarginsError(MeasureError):
    """A margin that cannot be decided."""


# --- the copies of the photodiode and the top level ----------------------------------

def photodiode_copy(text, junction="", series=""):
    """benches/photodiode.spice with Cj's and Rs's values replaced where given."""
    wanted = {name: value for name, value in (("cj", junction), ("rs", series)) if value}
    found = {name: 0 for name in wanted}
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == "photodiode"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower() in wanted:
            if len(words) != 4:
                raise MarginsError(f"photodiode: {words[0]} is not 'name node node value': {line!r}")
            found[words[0].lower()] += 1
            line = " ".join(words[:3] + [wanted[words[0].lower()]])
        lines.append(line)
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise MarginsError(f"photodiode: {', '.join(wrong)} found {[found[name] for name in wrong]} times, not once")
    return "\n".join(lines) + "\n"


def top_level_copy(text, lx_more=""):
    """spice/roapeak.spice with lx_more added from lx_m and from lx_d to vss in roapeak_open."""
    if not lx_more:
        return text
    _, body = subcircuit(text, "roapeak_open")
    if not {"lx_m", "lx_d"} <= {word for line in body for word in line.split()}:
        raise MarginsError("roapeak_open has no net lx_m or no net lx_d")
    ends = [number for number, line in enumerate(text.splitlines())
            if re.fullmatch(r"\s*\.ends\s+roapeak_open\s*", line, re.I)]
    if len(ends) != 1:
        raise MarginsError(f"'.ends roapeak_open' found {len(ends)} times, not once")
    lines = text.splitlines()
    added = [f"* {lx_more} more on each coil node, written by python -m roapeak.margins",
             f"Cmargin_lxm lx_m vss {lx_more}", f"Cmargin_lxd lx_d vss {lx_more}"]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def deck_with_light(text, ambient=""):
    """A bench deck with the DC value of its photocurrent source set to `ambient`."""
    if not ambient:
        return text
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == SOURCE:
            dc = [index for index, word in enumerate(words) if word.lower() == "dc"]
            if len(words) < 5 or len(dc) != 1 or dc[0] + 1 >= len(words):
                raise MarginsError(f"{SOURCE} has no single DC value: {line!r}")
            words[dc[0] + 1] = ambient
            line, found = " ".join(words), found + 1
        lines.append(line)
    if found != 1:
        raise MarginsError(f"the deck has {found} sources {SOURCE}, not one")
    return "\n".join(lines) + "\n"


# --- the stage's loop under light --------------------------------------------------------

def stage_margin(f, t, reference_hz=MIDBAND_HZ):
    """Phase margin of T at the first fall of |T| through 1 above reference_hz, the phase
    unwrapped from there, with that frequency.

    Under ambient light the ambient loop holds the gate at low frequencies, so T rises from
    below 1 and passes a second crossing near 1 MHz. The gain stage's own margin is read
    above the midband, where T must be above 1 and in its first quadrant or its fourth."""
    f, t = np.asarray(f, float), np.asarray(t, complex)
    above = np.nonzero(f >= reference_hz)[0]
    if len(above) < 2 or f[0] > reference_hz:
        raise MarginsError(f"the sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not hold {reference_hz:.3g} Hz and above")
    start = above[0]
    if abs(t[start]) <= 1 or t[start].real <= 0:
        raise MarginsError(f"T = {t[start]:.3g} at {f[start]:.3g} Hz: not a negative-feedback loop with gain there")
    db = 20 * np.log10(np.abs(t[start:]))
    falls = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if not len(falls):
        raise MarginsError(f"|T| does not fall to 1 by {f[-1]:.3g} Hz")
    low, high = start + falls[0], start + falls[0] + 1
    share = db[falls[0]] / (db[falls[0]] - db[falls[0] + 1])
    log_fc = math.log10(f[low]) + share * (math.log10(f[high]) - math.log10(f[low]))
    phase = np.degrees(np.unwrap(np.angle(t[start:])))
    at = float(np.interp(log_fc, np.log10(f[start:]), phase))
    return 180.0 + at, 10 ** log_fc


def stage_loop_margin(folder):
    """The lesser of the two stages' margins (stage_margin) from the loop deck's injections."""
    margins = {}
    for loop in ("main", "dummy"):
        volt = read_table(Path(folder) / f"{loop}_v.data", ["real(vy)", "imag(vy)", "real(vx)", "imag(vx)"])
        cur = read_table(Path(folder) / f"{loop}_i.data", ["real(iy)", "imag(iy)"])
        if not np.array_equal(volt["frequency"], cur["frequency"]):
            raise MarginsError(f"the {loop} loop's two injections are not at the same frequencies")
        t = loop_gain(complex_column(volt, "vy"), complex_column(volt, "vx"), complex_column(cur, "iy"))
        margins[loop], _ = stage_margin(volt["frequency"], t)
    return {"pm_deg": lesser_margin(margins)[0]}


# --- the runs at one corner ----------------------------------------------------------

def run_case(case, run_dir, files):
    """The ac and loop benches with the case's photodiode and top level, and their figures."""
    folder = Path(run_dir) / case.name
    folder.mkdir(parents=True, exist_ok=True)
    photodiode = folder / PHOTODIODE
    photodiode.write_text(photodiode_copy((ROOT / "benches" / PHOTODIODE).read_text(), case.junction, case.series))
    top = folder / "roapeak.spice"
    top.write_text(top_level_copy((ROOT / "spice" / "roapeak.spice").read_text(), case.lx_more))
    files = dict(files, **{PHOTODIODE: photodiode, TOP_LEVEL: top})
    figures = {}
    for bench in ("ac", "loop"):
        source = folder / f"{bench}.sp"
        source.write_text(deck_with_light((ROOT / "benches" / f"{bench}.sp").read_text(), case.ambient))
        deck = prepare_deck(source, folder, files, add_includes=("header.spice", "cells.spice"))
        ngspice(deck, folder, who=f"margins {case.name}")
        # under light the loop deck's own reading fails by design (stage_margin)
        figures.update(stage_loop_margin(folder) if bench == "loop" and case.ambient else BENCHES[bench](folder))
    return {name: figures[name] for name in FIGURES}


# --- the table over the corners --------------------------------------------------------

def locked_limits(path):
    """{figure: (min, max, unit)} of the locked rows that hold FIGURES (stretch rows left out)."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginsError(f"{path}: {error}") from None
    limits = {}
    for name, (bench, row, _) in FIGURES.items():
        found = [spec for spec in rows if spec.get("name") == row and spec.get("figure") == f"{bench}.{name}"
                 and not spec.get("stretch")]
        if len(found) != 1 or ("min" in found[0]) == ("max" in found[0]):
            raise MarginsError(f"{path}: no single locked row {row} with one limit on {bench}.{name}")
        limits[name] = (found[0].get("min"), found[0].get("max"), found[0].get("unit", ""))
    return limits


def missed(value, limit):
    low, high, _ = limit
    return (low is not None and value < low) or (high is not None and value > high)


def worst(values, limit):
    """The corner whose value lies closest to the limit's side (the least for a least
    value, the largest for a largest one)."""
    if not values:
        raise MarginsError("no corner to take the worst of")
    low, _, _ = limit
    pick = min if low is not None else max
    return pick(values, key=lambda corner: values[corner])


def read_figures(path):
    """The 'name = number' lines that a margins run printed."""
    path = Path(path)
    if not path.is_file():
        raise MarginsError(f"{path}: no such file (did the corner run?)")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MarginsError(f"{path}: not a number: {line.strip()!r}") from None
    return values


def gather(logs):
    """{corner: {case: {figure: value}}} from each corner's log; every figure of every case
    must be there."""
    table = {}
    for corner, path in logs.items():
        values = read_figures(path)
        missing = [f"{case.name}_{name}" for case in CASES for name in FIGURES if f"{case.name}_{name}" not in values]
        if missing:
            raise MarginsError(f"{path}: no figure {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
        table[corner] = {case.name: {name: values[f"{case.name}_{name}"] for name in FIGURES} for case in CASES}
    return table


def limit_words(limit):
    low, high, unit = limit
    return f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"


def report(table, limits, run=""):
    """Markdown tables, a table per figure with a row per case, and the misses as lines."""
    corners = list(table)
    lines, misses = [], []
    if run:
        lines += [run, ""]
    for name, (_, _, title) in FIGURES.items():
        limit, digits = limits[name], DIGITS[name]
        lines += [f"| {title} ({limit[2]}), {limit_words(limit)} | " + " | ".join(corners) + " | worst |",
                  "|---" * (len(corners) + 2) + "|"]
        for case in CASES:
            values = {corner: table[corner][case.name][name] for corner in corners}
            cells = []
            for corner in corners:
                cell = f"{values[corner]:.{digits}f}"
                if missed(values[corner], limit):
                    cell += " (missed)"
                    misses.append(f"{title} {values[corner]:.{digits}f} {limit[2]} at {corner} with {case.label}"
                                  f" (limit {limit_words(limit)})")
                cells.append(cell)
            corner = worst(values, limit)
            lines.append(f"| {case.label} | " + " | ".join(cells) + f" | {values[corner]:.{digits}f} ({corner}) |")
        lines.append("")
    if misses:
        lines += [f"Misses of a locked limit ({len(misses)}):", ""] + [f"- missed: {miss}" for miss in misses]
    else:
        lines.append("Every case meets every locked limit at every corner.")
    return "\n".join(lines) + "\n", misses


def netlist_views(text):
    """{cell: how it was given} from the cell labels that signoff writes into the run's
    netlist ('* tia_core, extracted by Magic' or '* bias')."""
    cells = {line.split()[1].lower() for line in logical_lines(text) if line.split()[0].lower() == ".subckt"}
    views = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\* (\w+)(?:, (extracted by \w+))?\s*", line)
        if match and match.group(1).lower() in cells:
            views[match.group(1)] = match.group(2) or "schematic"
    if not views:
        raise MarginsError("the run's netlist labels none of its cells")
    return views


def run_line(logs, commit, form=""):
    """The run, as the notes cite it: the commit and each cell's view, which must be the
    same at every corner, and the form of the core where it is given."""
    seen = set()
    for path in logs.values():
        lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.startswith("# netlists: ")]
        if len(lines) != 1:
            raise MarginsError(f"{path}: {len(lines)} lines of netlists, not one")
        seen.add(lines[0][len("# netlists: "):])
    if len(seen) != 1:
        raise MarginsError(f"the corners ran on different netlists: {' / '.join(sorted(seen))}")
    return (f"From `make margins` at commit {commit}: {form + ', ' if form else ''}{seen.pop()}; the coils"
            " and the top level as written, with estimated wire loads.")


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise MarginsError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


# --- the commands ------------------------------------------------------------------------

def run_command(args):
    cases = [case for case in CASES if not args.case or case.name in args.case]
    unknown = set(args.case or []) - {case.name for case in CASES}
    if unknown:
        raise MarginsError(f"no case {', '.join(sorted(unknown))}")
    if not args.dir:
        raise MarginsError("no run folder: give --dir or run as a signoff command bench")
    files = run_files()
    views = netlist_views(Path(files["cells.spice"]).read_text())
    print("# netlists: " + ", ".join(f"{cell} {view}" for cell, view in views.items()), flush=True)
    for case in cases:
        print(f"# margins: {case.label}", flush=True)
        for name, value in run_case(case, args.dir, files).items():
            print(f"{case.name}_{name} = {value:.6g}", flush=True)
    return 0


def table_command(args):
    logs = {corner: Path(args.folder) / corner / "command.log" for corner in args.corners.split(",")}
    text, _ = report(gather(logs), locked_limits(args.limits), run_line(logs, commit(), args.form))
    print(text, end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roapeak.margins", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="every case at the run's corner (a signoff command bench)")
    run.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    run.add_argument("--case", action="append", help="only this case (repeat for more)")
    table = commands.add_parser("table", help="the tables and misses over the corners' runs")
    table.add_argument("folder", help="the bench's folder of corner runs (build/signoff/margins/spec/margins)")
    table.add_argument("--corners", required=True, help="the corners, with commas between them")
    table.add_argument("--limits", default=str(ROOT / "signoff" / "roapeak.limits.toml"))
    table.add_argument("--form", default="", help="the form of tia_core, where its netlist carries no label")
    args = parser.parse_args(argv)
    try:
        return run_command(args) if args.command == "run" else table_command(args)
    except (MeasureError, OSError) as error:
        print(f"roapeak.margins: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
