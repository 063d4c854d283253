"""Generate the datasheet's plots (make plots) from a signoff run folder of roapeak."""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roapeak import measure  # noqa: E402
from roapeak.measure import MeasureError  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
ZT_LIMIT_DB = 66.0
SIZE_IN = (6, 4)
DPI = 100
ECHO_WINDOW_NS = (-2.0, 10.0)


# reading the run folder

def run_name(spec_folder, bench_folders):
    """'signoff run signoff/NAME.toml, <cells> extracted' for the caption, from the run's
    report.json and the header lines of each bench folder's cells.spice"""
    report = Path(spec_folder).parent / "report.json"
    if not report.is_file():
        raise MeasureError(f"{report}: no such file (is {spec_folder} the spec folder of a signoff run?)")
    try:
        name = json.loads(report.read_text())["name"]
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{report}: no run name in it") from None
    views = set()
    for folder in bench_folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise MeasureError(f"{cells}: no such file")
        extracted = sorted(line[2:].split(",")[0] for line in cells.read_text().splitlines()
                           if line.startswith("* ") and line.endswith(", extracted by Magic"))
        views.add(tuple(extracted))
    if len(views) != 1:
        raise MeasureError(f"the benches were run on different views: {sorted(views)}")
    extracted = views.pop()
    view = f"{', '.join(extracted)} extracted" if extracted else "all cells schematic"
    return f"signoff run signoff/{name}.toml, {view}"


def corner_folder(spec_folder, bench, corner):
    folder = Path(spec_folder) / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder (the {bench} bench was not run at {corner})")
    return folder


def response(path):
    """Frequency and complex transimpedance of ref - out from an ac-style wrdata file"""
    table = measure.read_table(path, ["real(z)", "imag(z)"])
    return table["frequency"], measure.complex_column(table, "z")


# the curves

def zt_db(z):
    return 20 * np.log10(np.abs(z))


def input_noise_density(f_noise, onoise, f_ac, z):
    """Output noise density over |Zt(f)|, in pA/sqrt(Hz), at the noise sweep's frequencies"""
    if f_noise[0] < f_ac[0] or f_noise[-1] > f_ac[-1]:
        raise MeasureError("the ac sweep does not span the noise sweep")
    magnitude = np.interp(np.log10(f_noise), np.log10(f_ac), np.abs(z))
    return onoise / magnitude * 1e12


def echo_trace(table):
    """Time from the echo's start (ns) and ref - out less its pre-echo baseline (mV); the
    baseline is the one that the echo row uses"""
    figures = measure.echo_figures(table["time"], table["vdiff"], table["psupply"], table["iecho"])
    start = measure.echo_start(table["time"], table["iecho"])
    return (table["time"] - start) * 1e9, table["vdiff"] * 1e3 - figures["offset_mv"]


# the plots

def new_axes(title, caption):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(f"{title}\n{caption}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_zt_corners(spec_folder, caption):
    figure, axes = new_axes("Transimpedance of ref - out at the five corners", caption)
    for corner in CORNERS:
        f, z = response(corner_folder(spec_folder, "ac", corner) / "ac.data")
        figures = measure.ac_figures(f, z)
        axes.semilogx(f, zt_db(z), linewidth=1,
                      label=f"{corner}: {figures['zt_db']:.1f} dBohm, {figures['bw_ghz']:.2f} GHz")
    axes.axhline(ZT_LIMIT_DB, color="black", linestyle="--", linewidth=0.8, label="66 dBohm")
    axes.set_xlim(1e4, 2e10)
    axes.set_ylim(30, 75)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zt| (dBohm)")
    axes.legend(fontsize=7, loc="lower center")
    return figure, "zt_corners.png"


def plot_coil_effect(spec_folder, caption):
    folder = corner_folder(spec_folder, "shunt_peaking", "tt")
    figure, axes = new_axes("Transimpedance at tt with and without the peaking coils", caption)
    for name, label in (("coil.data", "with the coils"), ("shorted.data", "both coils shorted")):
        f, z = response(folder / name)
        figures = measure.ac_figures(f, z)
        axes.semilogx(f, zt_db(z), linewidth=1, label=f"{label}: {figures['bw_ghz']:.2f} GHz")
    axes.set_xlim(1e4, 2e10)
    axes.set_ylim(30, 75)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zt| (dBohm)")
    axes.legend(fontsize=8, loc="lower center")
    return figure, "coil_effect.png"


def plot_noise_density(spec_folder, caption):
    figure, axes = new_axes("Input-referred noise density at the five corners", caption)
    for corner in CORNERS:
        folder = corner_folder(spec_folder, "noise", corner)
        table = measure.read_table(folder / "noise.data", ["onoise_spectrum"])
        f_ac, z = response(folder / "ac.data")
        density = input_noise_density(table["frequency"], table["onoise_spectrum"], f_ac, z)
        axes.loglog(table["frequency"], density, linewidth=1, label=corner)
    axes.set_xlim(1e4, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise / |Zt(f)| (pA/sqrt(Hz))")
    axes.legend(fontsize=8)
    return figure, "noise_density.png"


def plot_echo_corners(spec_folder, caption):
    figure, axes = new_axes("Response of ref - out to the 20 uA echo at the five corners", caption)
    for corner in CORNERS:
        table = measure.read_table(corner_folder(spec_folder, "echo", corner) / "echo.data",
                                   ["vdiff", "psupply", "iecho"])
        time_ns, pulse_mv = echo_trace(table)
        keep = (time_ns >= ECHO_WINDOW_NS[0] - 1) & (time_ns <= ECHO_WINDOW_NS[1] + 1)
        axes.plot(time_ns[keep], pulse_mv[keep], linewidth=1, label=corner)
    axes.set_xlim(*ECHO_WINDOW_NS)
    axes.set_xlabel("time from the echo's start (ns)")
    axes.set_ylabel("ref - out less its own pre-echo baseline (mV)", fontsize=9)
    axes.legend(fontsize=8)
    return figure, "echo_corners.png"


PLOTS = [plot_zt_corners, plot_coil_effect, plot_noise_density, plot_echo_corners]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plots.py", description=__doc__)
    parser.add_argument("spec_folder", help="the spec folder of a signoff run, such as build/signoff/roapeak/spec")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    args = parser.parse_args(argv)
    spec_folder, out = Path(args.spec_folder), Path(args.out)
    try:
        # name the run from the benches plotted
        folders = [corner_folder(spec_folder, bench, corner)
                   for bench in ("ac", "noise", "echo") for corner in CORNERS]
        folders.append(corner_folder(spec_folder, "shunt_peaking", "tt"))
        caption = run_name(spec_folder, folders)
        print(f"plots: {spec_folder}: {caption}")

        # draw every plot before writing any
        figures = [plot(spec_folder, caption) for plot in PLOTS]
    except MeasureError as error:
        plt.close("all")
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    # write the PNGs
    out.mkdir(parents=True, exist_ok=True)
    for figure, name in figures:
        save(figure, out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
