"""Tests of the datasheet's plot script (tools/plots.py) on small run folders"""

import importlib.util
import json
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from roapeak.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

R_OHM = 2000.0   # 66.02 dBohm
F_HP = 2e6
F_BW = 1.5e9
ONOISE = 1e-8    # V/sqrt(Hz), flat
T_ECHO = 200e-9
BASELINE_V = 3e-3
PULSE_V = 40e-3  # 20 uA into 2 kohm
PNG_NAMES = ["zt_corners.png", "coil_effect.png", "noise_density.png", "echo_corners.png", "ambient_step.png"]
DARK_V = 0.55
T_LIGHT = 1e-6


def bandpass(f, f_bw=F_BW):
    s = 1j * f
    return R_OHM * (s / F_HP) / (1 + s / F_HP) / (1 + s / f_bw)


def write_table(path, header, columns):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_response(path, f, z):
    write_table(path, ["frequency", "real(z)", "imag(z)"], [f, z.real, z.imag])


def echo_columns(sign=1.0):
    t = np.arange(0, 230e-9, 0.1e-9)
    i_echo = np.interp(t, [0, T_ECHO, T_ECHO + 0.3e-9, T_ECHO + 2.3e-9, T_ECHO + 2.6e-9, 1],
                       [0, 0, 20e-6, 20e-6, 0, 0])
    vdiff = BASELINE_V + sign * PULSE_V * i_echo / 20e-6
    return t, vdiff, np.full_like(t, 4.5e-3), i_echo


def step_columns(up=True):
    """100 uA of light from 1 to 11 us; out_m falls 40 mV at the top of the edge and returns over 2 us"""
    t = np.arange(0, 20e-6, 10e-9)
    i_amb = np.interp(t, [0, T_LIGHT, T_LIGHT + 0.1e-6, 11e-6, 11.1e-6, 1], [0, 0, 100e-6, 100e-6, 0, 0])
    top = T_LIGHT + 0.1e-6
    dip = np.where(t >= top, -40e-3 * np.exp(-(t - top) / 0.5e-6), 0.0)
    if not up:
        i_amb = 100e-6 - i_amb
    return t, DARK_V + dip, np.full_like(t, 0.8), i_amb


def cells(folder, extracted=True):
    header = "* tia_core, extracted by Magic" if extracted else "* tia_core"
    (folder / "cells.spice").write_text(f"* The cells of bench\n{header}\n* sf_buffer\n* bias\n")


def make_run(root):
    """A run folder with the files that tools/plots.py reads, at every corner"""
    root.mkdir(parents=True, exist_ok=True)
    (root / "report.json").write_text(json.dumps({"name": "roapeak"}))
    spec_folder = root / "spec"
    f_ac = np.logspace(4, np.log10(20e9), 200)
    f_noise = np.logspace(4, 9, 60)
    for corner in plots.CORNERS:
        for bench in ("ac", "noise", "echo", "ambient_step"):
            (spec_folder / bench / corner).mkdir(parents=True)
            cells(spec_folder / bench / corner)
        write_response(spec_folder / "ac" / corner / "ac.data", f_ac, bandpass(f_ac))
        write_response(spec_folder / "noise" / corner / "ac.data", f_ac, bandpass(f_ac))
        write_table(spec_folder / "noise" / corner / "noise.data", ["frequency", "onoise_spectrum"],
                    [f_noise, np.full_like(f_noise, ONOISE)])
        write_table(spec_folder / "echo" / corner / "echo.data", ["time", "vdiff", "psupply", "iecho"],
                    echo_columns())
        write_table(spec_folder / "ambient_step" / corner / "step.data", ["time", "out_m", "vk", "iamb"],
                    step_columns())
    coil = spec_folder / "shunt_peaking" / "tt"
    coil.mkdir(parents=True)
    cells(coil)
    write_response(coil / "coil.data", f_ac, bandpass(f_ac))
    write_response(coil / "shorted.data", f_ac, bandpass(f_ac, F_BW / 1.5))
    return spec_folder


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# the curves

def test_zt_db_known_answer():
    assert plots.zt_db(np.array([R_OHM, -R_OHM, 1j * R_OHM])) == pytest.approx([66.0206] * 3, abs=1e-3)


def test_noise_density_divides_by_zt_at_each_frequency():
    f_ac = np.logspace(4, 10, 601)
    z = R_OHM / (1 + 1j * f_ac / F_BW)
    f_noise = np.array([1e6, F_BW * np.sqrt(3)])
    density = plots.input_noise_density(f_noise, np.full(2, ONOISE), f_ac, z)
    # 5 pA/sqrt(Hz) in midband, twice that where |Zt| has fallen to half
    assert density == pytest.approx([5.0, 10.0], rel=2e-3)


def test_noise_density_fails_outside_the_ac_sweep():
    f_ac = np.logspace(5, 9, 50)
    with pytest.raises(MeasureError, match="does not span"):
        plots.input_noise_density(np.array([1e4, 1e8]), np.full(2, ONOISE), f_ac, np.full(50, R_OHM))


def test_echo_trace_subtracts_baseline_from_the_echo_start():
    t, vdiff, power, i_echo = echo_columns()
    time_ns, pulse_mv = plots.echo_trace({"time": t, "vdiff": vdiff, "psupply": power, "iecho": i_echo})
    # the echo passes 1% of its height at the first step after T_ECHO, 0.1 ns later
    assert time_ns[np.argmin(np.abs(t - T_ECHO - 1e-9))] == pytest.approx(0.9, abs=1e-3)
    assert time_ns[np.argmax(pulse_mv > 20)] == pytest.approx(0.1, abs=1e-3)
    # the row's baseline window ends at the start, so it holds 0.1 ns of the rising edge
    assert pulse_mv[time_ns < -1].max() == pytest.approx(0.0, abs=0.02)
    assert pulse_mv.max() == pytest.approx(40.0, abs=0.02)


def test_echo_trace_fails_on_a_falling_echo():
    t, vdiff, power, i_echo = echo_columns(sign=-1.0)
    with pytest.raises(MeasureError, match="does not raise"):
        plots.echo_trace({"time": t, "vdiff": vdiff, "psupply": power, "iecho": i_echo})


def test_step_trace_from_the_rising_edge_less_the_dark_value():
    t, out_m, vk, i_amb = step_columns()
    time_us, shift_mv = plots.step_trace({"time": t, "out_m": out_m, "vk": vk, "iamb": i_amb})
    # the light passes 1% of 100 uA at the first step after 1 us, 10 ns later
    assert time_us[np.argmin(np.abs(t - 2e-6))] == pytest.approx(0.99, abs=1e-6)
    assert shift_mv[t < T_LIGHT].max() == pytest.approx(0.0, abs=1e-9)
    # out_m falls: the trace is negative, 40 mV at its deepest, not 40 V or +40 mV
    assert shift_mv.min() == pytest.approx(-40.0, rel=0.01)


def test_step_trace_fails_without_a_step():
    t, out_m, vk, i_amb = step_columns(up=False)
    with pytest.raises(MeasureError, match="does not step up"):
        plots.step_trace({"time": t, "out_m": out_m, "vk": vk, "iamb": i_amb})


# the caption

def test_run_name_from_report_and_cells(tmp_path):
    spec_folder = make_run(tmp_path)
    folders = [spec_folder / "ac" / "tt", spec_folder / "echo" / "fast_hot"]
    assert plots.run_name(spec_folder, folders) == "signoff run signoff/roapeak.toml, tia_core extracted"
    for folder in folders:
        cells(folder, extracted=False)
    assert plots.run_name(spec_folder, folders) == "signoff run signoff/roapeak.toml, all cells schematic"


def test_run_name_fails_on_mixed_views(tmp_path):
    spec_folder = make_run(tmp_path)
    cells(spec_folder / "echo" / "fast_hot", extracted=False)
    with pytest.raises(MeasureError, match="different views"):
        plots.run_name(spec_folder, [spec_folder / "ac" / "tt", spec_folder / "echo" / "fast_hot"])


# the whole script

def test_plots_written_small(tmp_path, capsys):
    spec_folder = make_run(tmp_path / "run")
    assert plots.main([str(spec_folder), "--out", str(tmp_path / "doc")]) == 0
    for name in PNG_NAMES:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < 120_000
        assert png_size(path) == (600, 400)
    assert "tia_core extracted" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing corner", "garbled file", "missing column", "missing report", "missing cells"])
def test_plots_fail_on_bad_input(tmp_path, damage):
    spec_folder = make_run(tmp_path / "run")
    if damage == "missing corner":
        shutil.rmtree(spec_folder / "noise" / "slow_cold")
    elif damage == "garbled file":
        path = spec_folder / "echo" / "fast_hot" / "echo.data"
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "missing column":
        write_table(spec_folder / "noise" / "tt" / "noise.data", ["frequency", "inoise_spectrum"],
                    [np.logspace(4, 9, 10), np.ones(10)])
    elif damage == "missing report":
        (tmp_path / "run" / "report.json").unlink()
    else:
        (spec_folder / "shunt_peaking" / "tt" / "cells.spice").unlink()
    assert plots.main([str(spec_folder), "--out", str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc").exists()
