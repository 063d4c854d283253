"""Tests of the bench measurements (roapeak.measure) on signals with known answers."""

import math

import numpy as np
import pytest

from roapeak import measure
from roapeak.measure import MeasureError


def bandpass(f, r=2000.0, f_hp=1e6, f_lp=1e9):
    """r times a one-pole high-pass at f_hp and a one-pole low-pass at f_lp."""
    s = 1j * f
    return r * (s / f_hp) / (1 + s / f_hp) / (1 + s / f_lp)


F = np.logspace(4, math.log10(20e9), 701)


# --- ac -------------------------------------------------------------------------------

def test_ac_known_answer():
    got = measure.ac_figures(F, bandpass(F))
    # At 50 MHz the high-pass gives 0.99980 and the low-pass 0.99875: 2000 ohm is 66.021 dBohm.
    assert got["zt_db"] == pytest.approx(66.02 - 0.0126, abs=0.01)
    # -3.0103 dB below the 50 MHz value: 1 + (f/1 GHz)^2 = 2 (1 + 0.05^2), f = 1.0025 GHz.
    assert got["bw_ghz"] == pytest.approx(1.0025, rel=0.01)
    # and below: 1 + (1 MHz/f)^2 = 2 (1 + (1/50)^2), f = 0.9998 MHz.
    assert got["fhp_mhz"] == pytest.approx(0.9998, rel=0.01)
    assert got["peaking_db"] == pytest.approx(0, abs=0.01)


def test_ac_edges_not_swapped():
    got = measure.ac_figures(F, bandpass(F, f_hp=3e6, f_lp=2e9))
    assert got["bw_ghz"] == pytest.approx(2.0, rel=0.02)
    assert got["fhp_mhz"] == pytest.approx(3.0, rel=0.02)


def test_ac_peaking_known_answer():
    # second-order low-pass at 2 GHz with Q = 1: its maximum is Q / sqrt(1 - 1/(4 Q^2)) = 1.1547,
    # 1.249 dB above its low-frequency value
    s, w0, q = 1j * F, 2e9, 1.0
    z = bandpass(F, f_lp=1e15) / (1 + s / (q * w0) + (s / w0) ** 2)
    assert measure.ac_figures(F, z)["peaking_db"] == pytest.approx(1.249, abs=0.02)


def test_ac_reversed_sign_fails():
    with pytest.raises(MeasureError, match="sign"):
        measure.ac_figures(F, -bandpass(F))


def test_ac_sweep_too_short_fails():
    f = np.logspace(4, 8.5, 300)  # stops at 316 MHz, below the 1 GHz corner
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        measure.ac_figures(f, bandpass(f))
    f = np.logspace(7, 10, 300)  # starts at 10 MHz, above the 1 MHz corner
    with pytest.raises(MeasureError, match="down to"):
        measure.ac_figures(f, bandpass(f))


def test_bw_ratio_is_coil_over_shorted():
    assert measure.bw_ratio(F, bandpass(F, f_lp=1.5e9), bandpass(F, f_lp=1e9)) == pytest.approx(1.5, rel=0.01)
    assert measure.bw_ratio(F, bandpass(F, f_lp=1e9), bandpass(F, f_lp=1.5e9)) == pytest.approx(1 / 1.5, rel=0.01)


# --- loop -----------------------------------------------------------------------------

def injections(f, t, zx=3.5e3, cy=400e-15):
    """The two injections' readings for a loop whose true gain is t, built from a forward
    gain a (y to x's Thevenin source, inverting), x's source impedance zx and y's admittance
    yy: Tv = a + zx yy, Ti = (1 + a)/(zx yy), T = a/(1 + zx yy)."""
    k = zx * 2j * np.pi * f * cy
    a = t * (1 + k)
    tv, ti = a + k, (1 + a) / k
    v_y = 1 / (1 + tv)          # v(y) - v(x) = 1 and Tv = -v(x)/v(y)
    v_x = v_y - 1
    i_y = 1 / (1 + ti)          # Ti = (1 - i_y)/i_y
    return v_y, v_x, i_y


def test_loop_gain_recovers_a_bilateral_loop():
    f = np.logspace(5, 11, 601)
    t = 10 / (1 + 1j * f / 1e8) ** 2
    assert np.allclose(measure.loop_gain(*injections(f, t)), t, rtol=1e-9)


def test_phase_margin_known_answer():
    # T = 10/(1 + j f/f1)^2: |T| = 1 at f = 3 f1, phase -2 atan(3) = -143.13 deg, margin 36.87 deg
    f = np.logspace(5, 11, 1201)
    t = measure.loop_gain(*injections(f, 10 / (1 + 1j * f / 1e8) ** 2))
    pm, fc = measure.phase_margin(f, t)
    assert pm == pytest.approx(36.87, abs=0.3)
    assert fc == pytest.approx(3e8, rel=0.01)


def test_phase_margin_one_pole():
    # T = 100/(1 + j f/f1): crossing at sqrt(100^2 - 1) f1, phase about -89.4 deg, margin 90.6
    f = np.logspace(4, 11, 1401)
    pm, _ = measure.phase_margin(f, 100 / (1 + 1j * f / 1e6))
    assert pm == pytest.approx(90.57, abs=0.3)


def test_phase_margin_needs_loop_gain():
    f = np.logspace(5, 10, 101)
    with pytest.raises(MeasureError, match="no loop gain"):
        measure.phase_margin(f, 0.5 / (1 + 1j * f / 1e8))
    with pytest.raises(MeasureError, match="not positive"):
        measure.phase_margin(f, -10 / (1 + 1j * f / 1e8))
    with pytest.raises(MeasureError, match="does not fall"):
        measure.phase_margin(f, 1e6 / (1 + 1j * f / 1e8))


def test_lesser_margin_either_order():
    assert measure.lesser_margin({"main": 60.0, "dummy": 45.0}) == (45.0, "dummy")
    assert measure.lesser_margin({"main": 45.0, "dummy": 60.0}) == (45.0, "main")
    with pytest.raises(MeasureError):
        measure.lesser_margin({})


# --- noise ----------------------------------------------------------------------------

def test_input_noise_known_answer():
    # 100 nV/sqrt(Hz) flat from 10 kHz to 1 GHz: 100e-9 sqrt(1e9 - 1e4) = 3.162 mV rms;
    # over 2 kohm that is 1581 nA rms
    f = np.logspace(4, 9, 251)
    assert measure.input_noise_na(f, np.full_like(f, 100e-9), 2000) == pytest.approx(1581.1, rel=0.005)
    # a density rising as f (noise of an input capacitance): sqrt(integral of (k f)^2) = k sqrt(f^3/3)
    k = 1e-16
    got = measure.input_noise_na(f, k * f, 2000)
    assert got == pytest.approx(k * math.sqrt((1e27 - 1e12) / 3) / 2000 * 1e9, rel=0.01)


def test_input_noise_band_and_inputs():
    f = np.logspace(5, 9, 201)
    with pytest.raises(MeasureError, match="does not span"):
        measure.input_noise_na(f, np.full_like(f, 1e-8), 2000)
    f = np.logspace(4, 9, 201)
    with pytest.raises(MeasureError, match="negative"):
        measure.input_noise_na(f, np.full_like(f, -1e-8), 2000)
    with pytest.raises(MeasureError, match="transimpedance"):
        measure.input_noise_na(f, np.full_like(f, 1e-8), 0)


SUMMARY = """inoise_total = 5.7e-07
onoise_total = 3.3e-04
onoise_total_n.xdut.xopen.xcore.xrfm.nr1 = 1.6e-04
onoise_total_n.xdut.xopen.xcore.xrfm.nr1_body thermal noise = 1.59e-04
onoise_total_n.xdut.xopen.xbuf_m.xrb.nr1 = 8.5e-05
onoise_total_n.xdut.xopen.xbuf_d.xrb.nr1 = 8.5e-05
onoise_total_n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos = 8.4e-05
onoise_total_n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos_flicker = 0.0e+00
"""


def test_noise_contributions_and_silent_resistors():
    found = measure.noise_contributions(SUMMARY)
    assert found["n.xdut.xopen.xcore.xrfm.nr1"] == pytest.approx(1.6e-4)
    devices = measure.device_totals(found)
    assert set(devices) == {"", "n.xdut.xopen.xcore.xrfm.nr1", "n.xdut.xopen.xbuf_m.xrb.nr1",
                            "n.xdut.xopen.xbuf_d.xrb.nr1", "n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos"} - {""}
    netlist = "XRFM out_m fb_m vss rppd w=1u l=13u\nxrb g vrb vss rhigh w=0.5u l=90u\nXRX a b vss rsil w=1u l=1u\nXM1 d g s b sg13_lv_nmos w=1u l=1u\n"
    assert measure.resistor_instances(netlist) == ["xrfm", "xrb", "xrx"]
    assert measure.silent_resistors(["xrfm", "xrb", "xrx"], found) == ["xrx"]
    assert measure.silent_resistors(["xrx", "xrfm"], found) == ["xrx"]
    assert measure.silent_resistors(["xrb", "xrfm"], found) == []


def test_resistor_with_both_ends_on_one_net_left_out():
    # a drawn array's end dummy (both ends and body on vss) makes no noise; a resistor from
    # vss to another net does, and stays in
    netlist = "X13 vss vss vss rppd l=13.2u w=1u\nX44 fb_m out_m vss rppd l=13.2u w=1u\nX9 vss na vss rppd l=1u w=1u\n"
    assert measure.resistor_instances(netlist) == ["x44", "x9"]


def test_noise_summary_garbled_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.noise_contributions("onoise_total_r.x1 = abc\n")
    with pytest.raises(MeasureError, match="no contribution"):
        measure.noise_contributions("nothing here\n")


# --- transients -------------------------------------------------------------------------

def echo_run(sign=1.0, offset=2e-3, zt=2000.0, t0=3e-6):
    """An uneven time grid, a 2 mV offset, a 20 uA echo through 2 kohm (40 mV) with
    0.3 ns edges, and 3 mW of supply power."""
    t = np.unique(np.concatenate([np.linspace(0, t0, 400), np.linspace(t0, t0 + 30e-9, 3001), [t0 + 100e-9]]))
    i = np.interp(t, [0, t0, t0 + 0.3e-9, t0 + 2.3e-9, t0 + 2.6e-9, 1], [0, 0, 20e-6, 20e-6, 0, 0])
    return t, offset + sign * zt * i, np.full_like(t, 3e-3), i


def test_echo_known_answer():
    got = measure.echo_figures(*echo_run())
    assert got["gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)   # 66.02 dBohm
    assert got["power_mw"] == pytest.approx(3.0, rel=0.001)
    assert got["offset_mv"] == pytest.approx(2.0, rel=0.001)


def test_echo_baseline_is_subtracted():
    # a -5 mV offset must not add to the height
    got = measure.echo_figures(*echo_run(offset=-5e-3))
    assert got["gain_db"] == pytest.approx(66.02, abs=0.05)
    assert got["offset_mv"] == pytest.approx(-5.0, rel=0.001)


def test_echo_reversed_fails():
    with pytest.raises(MeasureError, match="does not raise"):
        measure.echo_figures(*echo_run(sign=-1.0))


def test_echo_needs_its_windows():
    t, v, p, i = echo_run(t0=100e-9)  # no 150 ns before the echo for baseline and power
    with pytest.raises(MeasureError, match="outside the run"):
        measure.echo_figures(t, v, p, i)
    with pytest.raises(MeasureError, match="zero"):
        measure.echo_figures(t, v, p, np.zeros_like(t))


def test_settle_known_answer():
    # 1 - exp(-(t - 1 us)/1 us) after a ramp that ends at 1 us: within 2% at ln(50) us = 3.912 us
    t = np.linspace(0, 40e-6, 40001)
    ramp = np.clip(t / 1e-6, 0, 1)
    slow = np.where(t < 1e-6, 0, 1 - np.exp(-(t - 1e-6) / 1e-6))
    fast = np.where(t < 1e-6, 0, 1 - np.exp(-(t - 1e-6) / 0.1e-6))
    ready = measure.ramp_end(t, 1.2 * ramp)
    assert ready == pytest.approx(1e-6, rel=0.002)
    assert measure.settle_time(t, {"a": slow}, ready) == pytest.approx(3.912e-6, rel=0.01)
    assert measure.settle_time(t, {"a": fast}, ready) == pytest.approx(0.3912e-6, rel=0.01)
    # the slowest output sets the time, in either order
    assert measure.settle_time(t, {"a": fast, "b": slow}, ready) == pytest.approx(3.912e-6, rel=0.01)
    assert measure.settle_time(t, {"b": slow, "a": fast}, ready) == pytest.approx(3.912e-6, rel=0.01)
    with pytest.raises(MeasureError, match="ends at 0"):
        measure.settle_time(t, {"dead": np.zeros_like(t)}, ready)


def test_slower_either_order():
    assert measure.slower({"fast": 1e-6, "slow": 2e-6}) == (2e-6, "slow")
    assert measure.slower({"fast": 2e-6, "slow": 1e-6}) == (2e-6, "fast")
    with pytest.raises(MeasureError):
        measure.slower({})


# --- reading files and the command --------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path / "a.data", " frequency real(z) imag(z)\n 1 2 3\n 2 4 5\n 3 6 7\n")
    table = measure.read_table(path, ["real(z)", "imag(z)"])
    assert list(table["real(z)"]) == [2, 4, 6]


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    (" frequency real(z)\n 1 2\n 2 3\n 3 4\n", "no column"),
    (" frequency real(z) imag(z)\n 1 2 3\n 2 x 5\n 3 6 7\n", "not a number"),
    (" frequency real(z) imag(z)\n 1 2 3\n 2 4\n 3 6 7\n", "fields"),
    (" frequency real(z) imag(z)\n 1 2 3\n 1 4 5\n 3 6 7\n", "does not increase"),
    (" frequency real(z) imag(z)\n 1 2 3\n", "fewer than three"),
])
def test_read_table_garbled(tmp_path, text, match):
    with pytest.raises(MeasureError, match=match):
        measure.read_table(write(tmp_path / "a.data", text), ["real(z)", "imag(z)"])


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "none.data", ["real(z)"])


def test_command_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    rows = "\n".join(f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(F, bandpass(F)))
    write(tmp_path / "ac.data", " frequency real(z) imag(z)\n" + rows + "\n")
    assert measure.main(["ac", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["bw_ghz"]) == pytest.approx(1.0025, rel=0.01)
    write(tmp_path / "ac.data", " frequency real(z) imag(z)\n 1 2\n")
    assert measure.main(["ac", "--dir", str(tmp_path)]) == 1
    assert measure.main(["echo", "--dir", str(tmp_path)]) == 1


def test_startup_command_withholds_settle_when_not_started(tmp_path, capsys):
    t = np.linspace(0, 30e-6, 3001)
    vdd = 1.2 * np.clip(t / 1e-6, 0, 1)
    for ramp in ("fast", "slow"):
        rows = "\n".join(f" {a:.8e} {b:.8e} 0.84 0.95 0.55 {0.0 if ramp == 'slow' else 1.0}" for a, b in zip(t, vdd))
        write(tmp_path / f"startup_{ramp}.data", " time vdd vcas vrb vbn started\n" + rows + "\n")
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert "settle_us" not in printed and printed["started_slow"] == "0"


# --- ambient light, overload and power-on ------------------------------------------------

def echo_trace(echoes, t_stop, dt=20e-12, level=0.0, tail=None):
    """ref - out and the echo current for echoes [(start, amps, ohms)]: a 2 ns rectangle of
    height amps * ohms on a flat level, plus tail(t) if given."""
    t = np.arange(0, t_stop, dt)
    v = np.full_like(t, level)
    i = np.zeros_like(t)
    for start, amps, ohms in echoes:
        on = (t >= start) & (t < start + 2e-9)
        v[on] += amps * ohms
        i[on] = amps
    if tail is not None:
        v += tail(t)
    return t, v, i


def test_pulses_finds_each_echo_in_order():
    t, _, i = echo_trace([(20e-9, 2e-6, 2500), (100e-9, 1e-3, 300), (150e-9, 2e-6, 2500)], 200e-9)
    found = measure.pulses(t, i)
    assert [round(start * 1e9) for start, _ in found] == [20, 100, 150]
    assert [amp for _, amp in found] == pytest.approx([2e-6, 1e-3, 2e-6])


def test_pulses_need_an_echo():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="no echo"):
        measure.pulses(t, np.zeros_like(t))


def test_recovery_known_answer():
    # the echo after the strong one reads 2500 * 1.122 ohm: +1.0 dB against the lone one
    t, v, i = echo_trace([(20e-9, 2e-6, 2500), (100e-9, 1e-3, 300), (150e-9, 2e-6, 2500 * 10 ** (1 / 20))], 200e-9)
    assert measure.recovery_db(t, v, i) == pytest.approx([1.0], abs=0.01)
    # a lower echo after it reads negative, not positive
    t, v, i = echo_trace([(20e-9, 2e-6, 2500), (100e-9, 1e-3, 300), (150e-9, 2e-6, 2500 / 2)], 200e-9)
    assert measure.recovery_db(t, v, i) == pytest.approx([-6.02], abs=0.01)


def test_recovery_measures_over_the_level_just_before():
    # a slow tail of -20 mV after the strong echo shifts the level, not the height
    tail = lambda t: np.where(t > 110e-9, -0.02 * np.exp(-(t - 110e-9) / 1e-6), 0.0)
    t, v, i = echo_trace([(20e-9, 2e-6, 2500), (100e-9, 1e-3, 300), (150e-9, 2e-6, 2500)], 200e-9, tail=tail)
    # except for the tail's rise of 0.02 mV/ns over the 2.5 ns by which the level's mean lags and
    # the 2 ns to the echo's peak: 5.09 mV against 5 mV
    assert measure.recovery_db(t, v, i) == pytest.approx([20 * math.log10(1 + 0.02e-3 * 4.5 / 5e-3)], abs=0.02)
    # ref - out 50 ns after the strong echo's start, below its level before it
    assert measure.tail_mv(t, v, i) == pytest.approx(20 * math.exp(-39e-9 / 1e-6), rel=0.02)


def test_recovery_needs_a_strong_echo_and_one_after():
    t, v, i = echo_trace([(20e-9, 2e-6, 2500), (150e-9, 2e-6, 2500)], 200e-9)
    with pytest.raises(MeasureError, match="strong"):
        measure.recovery_db(t, v, i)
    t, v, i = echo_trace([(20e-9, 2e-6, 2500), (150e-9, 1e-3, 300)], 200e-9)
    with pytest.raises(MeasureError, match="follows the strong"):
        measure.recovery_db(t, v, i)


def test_worst_abs_either_order():
    assert measure.worst_abs([0.3, -0.8, 0.5]) == -0.8
    assert measure.worst_abs([-0.8, 0.5, 0.3]) == -0.8
    assert measure.worst_abs([0.9, -0.2]) == 0.9
    with pytest.raises(MeasureError):
        measure.worst_abs([])


def step_trace(dark=0.55, dip=-0.3, tau_up=2e-6, tau_down=3e-6, overshoot=0.0, light_offset=0.0):
    """out_m for 100 uA switched on at 1 us and off at 31 us: an exponential return to the dark
    value (plus light_offset while lit), and overshoot times the dip beyond it."""
    t = np.linspace(0, 61e-6, 61001)
    i = np.interp(t, [0, 1e-6, 1.1e-6, 31e-6, 31.1e-6, 61e-6], [0, 0, 100e-6, 100e-6, 0, 0])
    v = np.full_like(t, dark)
    up = (t > 1.05e-6) & (t <= 31.05e-6)
    x = (t[up] - 1e-6) / tau_up
    v[up] += light_offset + (dip - light_offset) * np.exp(-x) - overshoot * dip * (x / 2) * np.exp(1 - x / 2)
    down = t > 31.05e-6
    v[down] += -dip * np.exp(-(t[down] - 31e-6) / tau_down)
    return t, v, i


def test_step_known_answer():
    t, v, i = step_trace()
    got = measure.step_figures(t, v, i)
    # 300 mV decaying to 5 mV: tau ln 60, from each edge's start
    assert got["settle_up_us"] == pytest.approx(2 * math.log(60), rel=0.01)
    assert got["settle_down_us"] == pytest.approx(3 * math.log(60), rel=0.01)
    assert got["settle_us"] == pytest.approx(got["settle_down_us"])
    assert got["overshoot_pct"] == pytest.approx(0, abs=0.1)
    assert got["lit_error_mv"] == pytest.approx(0, abs=0.01)


def test_step_overshoot_known_answer():
    t, v, i = step_trace(overshoot=0.2)
    got = measure.step_figures(t, v, i)
    # the dip's return carries a bump beyond the dark value, read against the dip's deepest point
    lit = (t > 1.05e-6) & (t <= 31.05e-6)
    assert got["overshoot_up_pct"] == pytest.approx(np.max(v[lit] - 0.55) / -np.min(v[lit] - 0.55) * 100, rel=0.01)
    assert 10 < got["overshoot_up_pct"] < 20
    assert got["overshoot_down_pct"] == pytest.approx(0, abs=0.1)


def test_step_light_offset_counts_against_the_dark_value():
    # lit, out_m settles 8 mV below its dark value: the up step never settles within 5 mV,
    # so neither it nor the slower edge gets a time, and the lit error reads 8 mV
    t, v, i = step_trace(light_offset=-0.008)
    got = measure.step_figures(t, v, i)
    assert "settle_up_us" not in got and "settle_us" not in got
    assert got["settle_down_us"] > 0
    assert got["lit_error_mv"] == pytest.approx(8, rel=0.01)
    # 3 mV settles, once the rest of the dip is within 2 mV: 2 us ln(297/2)
    t, v, i = step_trace(light_offset=-0.003)
    assert measure.step_figures(t, v, i)["settle_up_us"] == pytest.approx(2 * math.log(297 / 2), rel=0.01)


def test_step_needs_both_edges():
    t = np.linspace(0, 10e-6, 1000)
    with pytest.raises(MeasureError, match="step up and back"):
        measure.step_figures(t, np.full_like(t, 0.5), np.where(t > 1e-6, 1e-4, 0.0))


def test_baseline_shift_known_answer():
    # the level before the last echo is 0.6 mV above that before the first
    t, v, i = echo_trace([(k * 1e-6 + 1e-6, 100e-6, 2500) for k in range(20)], 20.2e-6, dt=2e-10,
                         tail=lambda t: 0.6e-3 * (t / 20e-6))
    assert measure.baseline_shift_mv(t, v, i) == pytest.approx(0.6 * 19 / 20, rel=0.02)
    t, v, i = echo_trace([(1e-6, 100e-6, 2500)], 2e-6)
    with pytest.raises(MeasureError, match="two echoes"):
        measure.baseline_shift_mv(t, v, i)


def test_power_on_known_answer():
    # echoes every 1 us; those before 6 us read 3 dB low, the rest at their settled height
    echoes = [(k * 1e-6, 20e-6, 2500 * (10 ** (-3 / 20) if k < 6 else 1)) for k in range(1, 12)]
    t, v, i = echo_trace(echoes, 12e-6, dt=2e-10)
    assert measure.power_on_us(t, v, i, t_ready=0.1e-6) == pytest.approx(5.9, abs=0.01)
    # echoes that do not raise ref - out at all count as not settled
    echoes = [(k * 1e-6, 20e-6, -100 if k < 4 else 2500) for k in range(1, 8)]
    t, v, i = echo_trace(echoes, 8e-6, dt=2e-10)
    assert measure.power_on_us(t, v, i, t_ready=0.1e-6) == pytest.approx(3.9, abs=0.01)
    # within 1 dB from the first echo: settled at the first echo
    t, v, i = echo_trace([(k * 1e-6, 20e-6, 2500) for k in range(1, 6)], 6e-6, dt=2e-10)
    assert measure.power_on_us(t, v, i, t_ready=0.1e-6) == pytest.approx(0.9, abs=0.01)


def test_new_commands_fail_on_missing_files(tmp_path):
    for bench in ("ambient", "ambient_step", "echo_train", "overload", "overload_light", "alc_power_on", "blind_time"):
        assert measure.main([bench, "--dir", str(tmp_path)]) == 1


def test_light_end_known_answer_and_garbled():
    t = np.linspace(0, 40e-6, 4001)
    i = np.interp(t, [0, 1e-6, 1.1e-6, 31e-6, 31.1e-6, 40e-6], [0, 0, 500e-6, 500e-6, 0, 0])
    # 1% of 500 uA is passed 99% of the way down the 100 ns edge
    assert measure.light_end(t, i) == pytest.approx(31.1e-6, abs=0.02e-6)
    with pytest.raises(MeasureError, match="dark"):
        measure.light_end(t, np.where(t > 1e-6, 500e-6, 0.0))
    with pytest.raises(MeasureError, match="dark"):
        measure.light_end(t, np.zeros_like(t))


def test_blind_time_known_answer(tmp_path):
    print("light until 5 us; echoes every 0.5 us from 5.5 us read 3 dB low until 8 us: blind for 3 us")
    echoes = [(5.5e-6 + k * 0.5e-6, 20e-6, 2500 * (10 ** (-3 / 20) if k < 5 else 1)) for k in range(12)]
    t, v, i = echo_trace(echoes, 12e-6, dt=1e-9)
    amb = np.interp(t, [0, 1e-6, 1.1e-6, 4.9e-6, 5e-6, 12e-6], [0, 0, 500e-6, 500e-6, 0, 0])
    with open(tmp_path / "blind.data", "w") as handle:
        handle.write("time vdiff iecho iamb\n")
        for row in zip(t, v, i, amb):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    got = measure.BENCHES["blind_time"](tmp_path)
    # the first good echo starts at 8 us (its window begins one sample before)
    assert got["blind_us"] == pytest.approx(3.0, abs=0.01)


def test_blind_time_needs_an_echo_after_the_light(tmp_path):
    t, v, i = echo_trace([(0.5e-6, 20e-6, 2500), (1e-6, 20e-6, 2500), (1.5e-6, 20e-6, 2500)], 6e-6, dt=1e-9)
    amb = np.where((t > 2e-6) & (t < 4e-6), 500e-6, 0.0)
    with open(tmp_path / "blind.data", "w") as handle:
        handle.write("time vdiff iecho iamb\n")
        for row in zip(t, v, i, amb):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    with pytest.raises(MeasureError, match="no echo follows"):
        measure.BENCHES["blind_time"](tmp_path)
