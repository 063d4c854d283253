"""The two forms of the extracted core side by side."""

import argparse
import csv
import sys
from pathlib import Path

from roapeak.margins import DIGITS, FIGURES, MarginsError, commit, limit_words, locked_limits, missed
from roapeak.measure import MeasureError
from roapeak.model import ROOT

FORMS = {
    "signoff": "each finger its own device (pre_layout=0), as signed off",
    "merged": "the fingers merged into the kit's ng devices (pre_layout=1)",
}


def read_values(run, corners):
    """{figure: {corner: value}} from the values.csv that `signoff sim` left in RUN/spec."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MarginsError(f"{path}: {error.strerror or error} (did the run finish?)") from None
    values = {}
    for name, (_, row, _) in FIGURES.items():
        found = {line["where"]: line["value"] for line in rows if line.get("row") == row}
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise MarginsError(f"{path}: no {row} at {', '.join(missing)}")
        try:
            values[name] = {corner: float(found[corner]) for corner in corners}
        except ValueError:
            raise MarginsError(f"{path}: {row} is not a number at every corner") from None
    return values


def check_form(run, corners, netlist, merged):
    """Each ac and loop run of the merged form includes the merged netlist, and each run of
    the signed-off form holds the extracted tia_core instead."""
    for corner in corners:
        for bench in sorted({bench for bench, _, _ in FIGURES.values()}):
            path = Path(run) / "spec" / bench / corner / "cells.spice"
            try:
                text = path.read_text()
            except OSError as error:
                raise MarginsError(f"{path}: {error.strerror or error}") from None
            included = any(line.split()[0].lower() == ".include" and line.strip().strip('"').endswith(netlist)
                           for line in text.splitlines() if line.split())
            if included != merged:
                raise MarginsError(f"{path}: {'does not include' if merged else 'includes'} {netlist}")
            if not merged and "* tia_core, extracted by" not in text:
                raise MarginsError(f"{path}: tia_core is not the extracted one")


def report(values, limits, corners, run=""):
    """A row per corner with both forms of each figure, and the misses of locked limits."""
    lines = [run, ""] if run else []
    head = ["corner"] + [f"{name}, {form}" for name in FIGURES for form in FORMS]
    lines += ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    misses = []
    for corner in corners:
        cells = [corner]
        for name in FIGURES:
            for form in FORMS:
                value = values[form][name][corner]
                cell = f"{value:.{DIGITS[name]}f}"
                if missed(value, limits[name]):
                    cell += " (missed)"
                    misses.append(f"{name} {cell.split()[0]} {limits[name][2]} at {corner} in the {form} form"
                                  f" (limit {limit_words(limits[name])})")
                cells.append(cell)
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "Forms: " + "; ".join(f"{form} is {words}" for form, words in FORMS.items()) + ".",
              "Limits: " + "; ".join(f"{name} {limit_words(limits[name])}" for name in FIGURES) + ".", ""]
    if misses:
        lines += [f"Misses of a locked limit ({len(misses)}):", ""] + [f"- missed: {miss}" for miss in misses]
    else:
        lines.append("Both forms meet every locked limit at every corner.")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roapeak.forms", description=__doc__)
    parser.add_argument("signoff", help="the run folder of the signed-off form (signoff sim --out)")
    parser.add_argument("merged", help="the run folder of the merged form")
    parser.add_argument("--corners", required=True, help="the corners, with commas between them")
    parser.add_argument("--netlist", default="build/merged/tia_core.spice", help="the merged netlist")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "roapeak.limits.toml"))
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        check_form(args.signoff, corners, args.netlist, merged=False)
        check_form(args.merged, corners, args.netlist, merged=True)
        values = {"signoff": read_values(args.signoff, corners), "merged": read_values(args.merged, corners)}
        run = (f"From `make merged` at commit {commit()}: ac and loop benches, tia_core extracted by Magic in"
               f" both forms ({args.netlist} for the merged one), sf_buffer, bias and alc schematic.")
        text, _ = report(values, locked_limits(args.limits), corners, run)
    except (MeasureError, OSError) as error:
        print(f"roapeak.forms: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
