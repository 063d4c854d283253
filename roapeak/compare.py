"""One figure of two benches side by side at each corner."""

import argparse
import sys
from pathlib import Path

from roapeak.margins import read_figures
from roapeak.measure import MeasureError


class CompareError(MeasureError):
    """A comparison that cannot be decided."""


def figure(folder, bench, corner, name):
    """The figure `name` that the bench's post printed at the corner."""
    values = read_figures(Path(folder) / bench / corner / "post.log")
    if name not in values:
        raise CompareError(f"{Path(folder) / bench / corner / 'post.log'}: no figure {name}")
    return values[name]


def change_pct(value, reference):
    """value against reference, in percent of reference."""
    if reference <= 0:
        raise CompareError(f"a reference of {reference:g}: no change to take in percent")
    return (value / reference - 1) * 100


def report(rows, bench, reference, name, budget_pct):
    """A table with a row per corner, (corner, value, reference value), and the misses: a
    change beyond budget_pct either way."""
    lines = [f"| corner | {bench} {name} | {reference} {name} | change (%) |", "|---|---|---|---|"]
    misses = []
    for corner, value, base in rows:
        change = change_pct(value, base)
        cell = f"{change:+.2f}"
        if abs(change) > budget_pct:
            cell += " (missed)"
            misses.append(f"{name} {value:.4g} against {base:.4g} at {corner}: {change:+.2f}% (budget {budget_pct:g}%)")
        lines.append(f"| {corner} | {value:.4g} | {base:.4g} | {cell} |")
    worst = max(rows, key=lambda row: abs(change_pct(row[1], row[2])))
    lines += ["", f"Largest change {change_pct(worst[1], worst[2]):+.2f}% at {worst[0]}."]
    if misses:
        lines += [f"Misses of the {budget_pct:g}% budget ({len(misses)}):", ""] + [f"- missed: {miss}" for miss in misses]
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roapeak.compare", description=__doc__)
    parser.add_argument("folder", help="the run's spec folder (build/signoff/NAME/spec)")
    parser.add_argument("bench", help="the bench whose figure is judged")
    parser.add_argument("reference", help="the bench it is held against")
    parser.add_argument("--figure", required=True, help="the figure's name, as the posts print it")
    parser.add_argument("--corners", required=True, help="the corners, with commas between them")
    parser.add_argument("--budget-pct", type=float, required=True, help="the largest change allowed, percent")
    args = parser.parse_args(argv)
    try:
        rows = []
        for corner in args.corners.split(","):
            print(f"# {corner}: {args.bench} against {args.reference}", file=sys.stderr, flush=True)
            rows.append((corner, figure(args.folder, args.bench, corner, args.figure),
                         figure(args.folder, args.reference, corner, args.figure)))
        text, _ = report(rows, args.bench, args.reference, args.figure, args.budget_pct)
    except (MeasureError, OSError) as error:
        print(f"roapeak.compare: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
