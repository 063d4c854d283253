"""Bench measurements of roapeak."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIDBAND_HZ = 50e6          # where the specification reads the midband transimpedance
ECHO_A = 20e-6             # the lidar echo's height (echo bench)
NOISE_BAND_HZ = (10e3, 1e9)  # the noise row's integration band
SETTLE_TOL = 0.02          # start-up: every bias output within 2% of its final value


# A missing file or column, a garbled number, a crossing that the sweep does not reach
# or light that lowers ref - out raises this, and the command exits non-zero, so the row
# fails instead of passing on a guess.
class MeasureError(Exception):
    """A figure that cannot be decided from what the deck wrote."""


# --- reading what a deck wrote -------------------------------------------------------

def read_table(path, columns):
    """The named columns of a wrdata file, as float arrays (the first column is the scale).

    Fails on a missing file or column, a line that is not all numbers, rows of unequal
    length, fewer than three rows, or a scale that does not increase."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the deck run its analysis?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    data = []
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
        try:
            data.append([float(word) for word in row])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(row)}") from None
    table = np.array(data)
    if len(table) < 3 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: fewer than three rows, or a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale {header[0]} does not increase")
    return {name: table[:, header.index(name)] for name in [header[0], *columns]}


def complex_column(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


# --- frequency responses ---------------------------------------------------------------

def _log_interp(f, y, at):
    """y at frequency `at`, linear in log f."""
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"the sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not reach {at:.3g} Hz")
    return float(np.interp(math.log10(at), np.log10(f), y))


def _crossing(f, db, level, indices):
    """The frequency where db crosses level between consecutive points of `indices`
    (taken in that order), interpolated linearly in log f; None if it never does."""
    previous = None
    for index in indices:
        if previous is not None and (db[previous] - level) * (db[index] - level) <= 0 and db[previous] != db[index]:
            share = (level - db[previous]) / (db[index] - db[previous])
            return 10 ** (math.log10(f[previous]) + share * (math.log10(f[index]) - math.log10(f[previous])))
        previous = index
    return None


def ac_figures(f, z):
    """Midband transimpedance (dBohm at 50 MHz), -3 dB bandwidth above it (GHz), peaking
    above midband (dB, 0 when there is none) and the -3 dB high-pass corner below it (MHz),
    of z = (v(ref) - v(out)) per ampere of photocurrent."""
    f, z = np.asarray(f, float), np.asarray(z, complex)
    if _log_interp(f, z.real, MIDBAND_HZ) <= 0:
        raise MeasureError("at 50 MHz light lowers ref - out: the output's sign is reversed")
    db = 20 * np.log10(np.abs(z))
    mid = _log_interp(f, db, MIDBAND_HZ)
    above = [i for i in range(len(f)) if f[i] >= MIDBAND_HZ]
    below = [i for i in reversed(range(len(f))) if f[i] <= MIDBAND_HZ]
    bw = _crossing(f, db, mid - 3.0103, above)
    fhp = _crossing(f, db, mid - 3.0103, below)
    if bw is None:
        raise MeasureError(f"the transimpedance does not fall 3 dB below midband by {f[-1]:.3g} Hz")
    if fhp is None:
        raise MeasureError(f"the transimpedance does not fall 3 dB below midband down to {f[0]:.3g} Hz")
    peaking = max(0.0, float(np.max(db[above])) - mid)
    return {"zt_db": mid, "bw_ghz": bw / 1e9, "peaking_db": peaking, "fhp_mhz": fhp / 1e6}


def bw_ratio(f, z_coil, z_shorted):
    """Bandwidth with the coils over that with both coils shorted."""
    return ac_figures(f, z_coil)["bw_ghz"] / ac_figures(f, z_shorted)["bw_ghz"]


# --- loop stability (Middlebrook's general feedback theorem, Tian's double injection) --

def loop_gain(v_y, v_x, i_y):
    """Loop gain T from the two injections at one break between node x (the return side,
    Rf's end fb) and node y (the forward side, the gate in).

    Voltage injection: a source vz with its + at y, so v(y) - v(x) = vz; Tv = -v(x)/v(y).
    Current injection: 1 A into x with vz = 0; i_y is the part that flows on into y and
    1 - i_y the part into the x side; Ti = (1 - i_y)/i_y.
    T = (Tv Ti - 1)/(2 + Tv + Ti)."""
    v_y, v_x, i_y = (np.asarray(a, complex) for a in (v_y, v_x, i_y))
    tv = -v_x / v_y
    ti = (1 - i_y) / i_y
    return (tv * ti - 1) / (2 + tv + ti)


def phase_margin(f, t):
    """180 degrees plus the phase of T where |T| first falls through 1 (phase unwrapped from
    the lowest frequency, where a negative-feedback loop has T real and positive)."""
    f, t = np.asarray(f, float), np.asarray(t, complex)
    if abs(t[0]) <= 1:
        raise MeasureError(f"|T| = {abs(t[0]):.3g} at {f[0]:.3g} Hz: no loop gain to cross over")
    if t[0].real <= 0:
        raise MeasureError("T is not positive at the lowest frequency: the loop is not negative feedback there")
    db = 20 * np.log10(np.abs(t))
    fc = _crossing(f, db, 0.0, range(len(f)))
    if fc is None:
        raise MeasureError(f"|T| does not fall to 1 by {f[-1]:.3g} Hz")
    phase = np.degrees(np.unwrap(np.angle(t)))
    return 180.0 + _log_interp(f, phase, fc), fc


def lesser_margin(margins):
    """The least of the loops' phase margins, with the name of that loop."""
    if not margins:
        raise MeasureError("no loop was measured")
    name = min(margins, key=lambda key: margins[key])
    return margins[name], name


# --- noise ---------------------------------------------------------------------------

def input_noise_na(f, onoise, zt_ohm, band=NOISE_BAND_HZ):
    """Output noise density onoise (V/sqrt(Hz)) integrated over the band, over the midband
    transimpedance: input-referred rms noise in nA."""
    f, onoise = np.asarray(f, float), np.asarray(onoise, float)
    if zt_ohm <= 0 or not math.isfinite(zt_ohm):
        raise MeasureError(f"midband transimpedance {zt_ohm} ohm")
    if f[0] > band[0] * 1.001 or f[-1] < band[1] * 0.999:
        raise MeasureError(f"the noise sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not span {band[0]:.3g} to {band[1]:.3g} Hz")
    if np.any(onoise < 0):
        raise MeasureError("a negative noise density")
    keep = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    power = np.trapezoid(onoise[keep] ** 2, f[keep])
    return math.sqrt(power) / zt_ohm * 1e9


# --- transients ----------------------------------------------------------------------

def _mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop] (the transient's steps are uneven)."""
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run {t[0]:.4g} to {t[-1]:.4g} s")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (stop - start))


def echo_start(t, i_echo):
    """When the echo's current first passes 1% of its height."""
    t, i_echo = np.asarray(t, float), np.asarray(i_echo, float)
    peak = float(np.max(np.abs(i_echo)))
    if peak <= 0:
        raise MeasureError("the echo's current is zero throughout")
    index = int(np.argmax(np.abs(i_echo) > 0.01 * peak))
    return float(t[index])


def echo_figures(t, vdiff, p_supply, i_echo, baseline_s=50e-9, power_s=100e-9, height_a=ECHO_A):
    """From the echo bench's transient: the pulse height of ref - out over its 50 ns pre-echo
    baseline per ampere of echo (dBohm), the supply power averaged over the 100 ns before
    that baseline (mW), and the baseline itself, the untrimmed offset ref - out (mV)."""
    t, vdiff, p_supply = (np.asarray(a, float) for a in (t, vdiff, p_supply))
    start = echo_start(t, i_echo)
    baseline = _mean(t, vdiff, start - baseline_s, start)
    window = (t >= start) & (t <= start + 10e-9)
    height = float(np.max(vdiff[window])) - baseline
    depth = baseline - float(np.min(vdiff[window]))
    if height <= 0 or depth > height:
        raise MeasureError(f"the echo does not raise ref - out above its baseline (rise {height * 1e3:.3g} mV, fall {depth * 1e3:.3g} mV)")
    power = _mean(t, p_supply, start - baseline_s - power_s, start - baseline_s)
    return {"gain_db": 20 * math.log10(height / height_a), "power_mw": power * 1e3, "offset_mv": baseline * 1e3}


def settle_time(t, outputs, t_ready, tol=SETTLE_TOL):
    """Time from t_ready until every output stays within tol of its final value (the last
    sample); 0 if they all already do."""
    t = np.asarray(t, float)
    latest = t_ready
    for name, y in outputs.items():
        y = np.asarray(y, float)
        final = y[-1]
        if final == 0:
            raise MeasureError(f"{name} ends at 0 V: no final value to settle to")
        outside = np.nonzero(np.abs(y - final) > tol * abs(final))[0]
        if len(outside):
            latest = max(latest, float(t[min(outside[-1] + 1, len(t) - 1)]))
    return latest - t_ready


def ramp_end(t, vdd):
    """When the supply first reaches 99.9% of its final value."""
    t, vdd = np.asarray(t, float), np.asarray(vdd, float)
    reached = np.nonzero(vdd >= 0.999 * vdd[-1])[0]
    return float(t[reached[0]])


def slower(times):
    """The slower of the start-up times, with the name of that case."""
    if not times:
        raise MeasureError("no start-up was measured")
    name = max(times, key=lambda key: times[key])
    return times[name], name


# --- ambient light, overload and power-on ----------------------------------------------

PULSE_A = 1e-7             # an echo is where the echo source carries more than 0.1 uA
HEIGHT_WINDOW_S = 10e-9    # an echo's peak is read within 10 ns of its start
LEVEL_WINDOW_S = 5e-9      # the level just before an echo, averaged over 5 ns
DC_TOL_V = 5e-3            # ambient step: out_m's DC within 5 mV of its dark value
WITHIN_DB = 1.0            # power-on: an echo within 1 dB of its settled height


def pulses(t, i_echo, threshold=PULSE_A):
    """(start, peak current) of each run where the echo source carries more than threshold; the
    start is the last sample before the run, so that a window ending there holds no echo."""
    t, i_echo = np.asarray(t, float), np.asarray(i_echo, float)
    above = np.abs(i_echo) > threshold
    found, index = [], 0
    while index < len(t):
        if above[index]:
            end = index
            while end + 1 < len(t) and above[end + 1]:
                end += 1
            found.append((float(t[max(index - 1, 0)]), float(np.max(np.abs(i_echo[index:end + 1])))))
            index = end + 1
        else:
            index += 1
    if not found:
        raise MeasureError("no echo found in the echo source's current")
    return found


def raw_height(t, vdiff, start, level_s=LEVEL_WINDOW_S, window_s=HEIGHT_WINDOW_S):
    """Height of ref - out over the level just before the echo (V, of either sign), and that level."""
    level = _mean(t, vdiff, start - level_s, start)
    t = np.asarray(t, float)
    window = (t >= start) & (t <= start + window_s)
    if not np.any(window):
        raise MeasureError(f"no sample within {window_s:.3g} s of the echo at {start:.4g} s")
    return float(np.max(np.asarray(vdiff, float)[window])) - level, level


def echo_height(t, vdiff, start):
    """Height of ref - out over the level just before the echo, and that level (V); an echo
    that does not raise ref - out fails."""
    height, level = raw_height(t, vdiff, start)
    if height <= 0:
        raise MeasureError(f"the echo at {start:.4g} s does not raise ref - out")
    return height, level


def heights_db(t, vdiff, i_echo):
    """Each echo's gain (dBohm: height per ampere of echo), in time order, with start and current."""
    found = []
    for start, amp in pulses(t, i_echo):
        height, _ = echo_height(t, vdiff, start)
        found.append((start, amp, 20 * math.log10(height / amp)))
    return found


def recovery_db(t, vdiff, i_echo):
    """From a lone small echo, then a strong one, then small echoes after it: each small
    echo's gain after the strong one against the lone one (dB), in time order.

    The first echo is the lone one; an echo of more than ten times its current is a strong one."""
    found = heights_db(t, vdiff, i_echo)
    lone_start, lone_amp, lone_db = found[0]
    strong = [start for start, amp, _ in found if amp > 10 * lone_amp]
    if not strong:
        raise MeasureError("no strong echo follows the lone one")
    after = [gain - lone_db for start, amp, gain in found if start > strong[0] and amp < 2 * lone_amp]
    if not after:
        raise MeasureError("no small echo follows the strong one")
    return after


def worst_abs(values):
    """The value farthest from zero, with its sign."""
    if not values:
        raise MeasureError("no value to pick the worst of")
    return max(values, key=abs)


def tail_mv(t, vdiff, i_echo, delay_s=50e-9):
    """ref - out below its level before the first strong echo, delay_s after that echo's start (mV)."""
    found = pulses(t, i_echo)
    lone = found[0][1]
    strong = [start for start, amp in found if amp > 10 * lone]
    if not strong:
        raise MeasureError("no strong echo")
    before = _mean(t, vdiff, strong[0] - LEVEL_WINDOW_S, strong[0])
    at = float(np.interp(strong[0] + delay_s - 1e-9, t, vdiff))
    return (before - at) * 1e3


def step_figures(t, out_m, i_amb, tol=DC_TOL_V, lit_s=1e-6):
    """From a step of ambient light up and back down: out_m's error against its dark value
    (the mean over the 200 ns before the step) over the last lit_s of light, the time after
    each edge until out_m stays within tol of the dark value, and the overshoot beyond that
    value after the first excursion, in percent of the excursion.

    An edge after which out_m never settles gets no time, and then neither does the slower
    edge, so that its row fails for want of a figure."""
    t, out_m, i_amb = (np.asarray(a, float) for a in (t, out_m, i_amb))
    top = float(np.max(i_amb))
    lit = i_amb > 0.01 * top
    if top <= 0 or not np.any(lit) or lit[0] or lit[-1]:
        raise MeasureError("the ambient current does not step up and back down within the run")
    rise = int(np.argmax(lit))
    full = np.nonzero(i_amb >= 0.99 * top)[0]
    fall = int(full[-1]) + 1
    dark = _mean(t, out_m, t[rise] - 200e-9, t[rise])
    out = {"lit_error_mv": abs(_mean(t, out_m, t[fall - 1] - lit_s, t[fall - 1]) - dark) * 1e3}
    settled = {}
    for name, begin, end in (("up", rise, fall), ("down", fall, len(t))):
        part, times = out_m[begin:end] - dark, t[begin:end]
        outside = np.nonzero(np.abs(part) > tol)[0]
        if not len(outside):
            settled[name] = 0.0
        elif outside[-1] < len(part) - 1:
            settled[name] = (float(times[outside[-1] + 1]) - float(t[begin])) * 1e6
        peak = int(np.argmax(np.abs(part)))
        excursion = part[peak]
        if abs(excursion) <= tol:
            out[f"overshoot_{name}_pct"] = 0.0
            continue
        beyond = -part[peak:] if excursion > 0 else part[peak:]
        out[f"overshoot_{name}_pct"] = max(0.0, float(np.max(beyond))) / abs(excursion) * 100
    out.update({f"settle_{name}_us": value for name, value in settled.items()})
    if len(settled) == 2:
        out["settle_us"] = max(settled.values())
    out["overshoot_pct"] = max(out["overshoot_up_pct"], out["overshoot_down_pct"])
    return out


def baseline_shift_mv(t, vdiff, i_echo):
    """The level of ref - out before the last echo of a train less that before the first (mV)."""
    found = pulses(t, i_echo)
    if len(found) < 2:
        raise MeasureError("an echo train needs at least two echoes")
    first = _mean(t, vdiff, found[0][0] - 50e-9, found[0][0])
    last = _mean(t, vdiff, found[-1][0] - 50e-9, found[-1][0])
    return (last - first) * 1e3


def power_on_us(t, vdiff, i_echo, t_ready, within_db=WITHIN_DB):
    """Time from t_ready until the first echo from which every echo reads within within_db of
    the last one's height; an echo that does not raise ref - out at all has not settled."""
    found = []
    for start, amp in pulses(t, i_echo):
        height, _ = raw_height(t, vdiff, start)
        found.append((start, 20 * math.log10(height / amp) if height > 0 else -math.inf))
    if len(found) < 3:
        raise MeasureError("too few echoes to tell when the output settled")
    final = found[-1][1]
    if not math.isfinite(final):
        raise MeasureError("the last echo does not raise ref - out: the IP never worked")
    settled = None
    for start, gain in reversed(found):
        if not abs(gain - final) <= within_db:
            break
        settled = start
    return max(0.0, (settled - t_ready) * 1e6)


def light_end(t, i_amb):
    """When the ambient light has fallen to 1% of its top for good: the first sample after
    the last one above that."""
    t, i_amb = np.asarray(t, float), np.asarray(i_amb, float)
    top = float(np.max(np.abs(i_amb)))
    lit = np.nonzero(np.abs(i_amb) > 0.01 * top)[0] if top > 0 else []
    if not len(lit) or lit[-1] == len(t) - 1:
        raise MeasureError("the ambient light does not go dark within the run")
    return float(t[lit[-1] + 1])


# --- the command that each bench's post runs -------------------------------------------

def _ac(folder):
    table = read_table(folder / "ac.data", ["real(z)", "imag(z)"])
    return ac_figures(table["frequency"], complex_column(table, "z"))


def _shunt_peaking(folder):
    coil = read_table(folder / "coil.data", ["real(z)", "imag(z)"])
    short = read_table(folder / "shorted.data", ["real(z)", "imag(z)"])
    if not np.array_equal(coil["frequency"], short["frequency"]):
        raise MeasureError("the two sweeps are not at the same frequencies")
    f = coil["frequency"]
    with_coil, shorted = ac_figures(f, complex_column(coil, "z")), ac_figures(f, complex_column(short, "z"))
    return {"bw_coil_ghz": with_coil["bw_ghz"], "bw_shorted_ghz": shorted["bw_ghz"],
            "bw_ratio": with_coil["bw_ghz"] / shorted["bw_ghz"]}


def _loop(folder):
    margins, out = {}, {}
    for loop in ("main", "dummy"):
        names = ["real(vy)", "imag(vy)", "real(vx)", "imag(vx)"]
        volt = read_table(folder / f"{loop}_v.data", names)
        cur = read_table(folder / f"{loop}_i.data", ["real(iy)", "imag(iy)"])
        if not np.array_equal(volt["frequency"], cur["frequency"]):
            raise MeasureError(f"the {loop} loop's two injections are not at the same frequencies")
        t = loop_gain(complex_column(volt, "vy"), complex_column(volt, "vx"), complex_column(cur, "iy"))
        margins[loop], fc = phase_margin(volt["frequency"], t)
        out[f"pm_{loop}_deg"], out[f"fc_{loop}_ghz"] = margins[loop], fc / 1e9
        out[f"t0_{loop}"] = abs(t[0])
    out["pm_deg"], _ = lesser_margin(margins)
    return out


KIT_RESISTORS = ("rppd", "rhigh", "rsil")


def resistor_instances(netlist_text):
    """The kit resistors' instance names (lower case) in a SPICE netlist.

    A resistor with both ends on one net (a drawn array's end dummy) carries no signal and
    no noise to any output, so it is left out."""
    names = []
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word.lower() in KIT_RESISTORS for word in words[1:]):
            if len(words) > 2 and words[1].lower() == words[2].lower():
                continue
            names.append(words[0].lower())
    return names


def noise_contributions(text):
    """{device path: integrated output noise (V rms)} from a noise2 'print all' listing."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name.startswith("onoise_total_") and value.strip():
            try:
                found[name[len("onoise_total_"):]] = float(value)
            except ValueError:
                raise MeasureError(f"a contribution that is not a number: {line.strip()}") from None
    if not found:
        raise MeasureError("the noise summary lists no contribution")
    return found


def device_totals(contributions):
    """Each device's own total: ngspice lists a device's parts too, as its name, '_' and
    the part (nr1_body thermal noise, nsg13_lv_nmos_flicker), which are left out here."""
    return {name: value for name, value in contributions.items()
            if not any(name.startswith(other + "_") for other in contributions if other != name)}


def silent_resistors(instances, contributions):
    """The resistor instances with no positive contribution among the noise sources: a kit
    resistor is a subcircuit whose r3_cmc element is nr1, so x<name>.nr1 must be there."""
    return [name for name in instances
            if not any(path.endswith(f".{name}.nr1") and value > 0 for path, value in contributions.items())]


def _noise(folder):
    table = read_table(folder / "noise.data", ["onoise_spectrum"])
    ac = read_table(folder / "ac.data", ["real(z)", "imag(z)"])
    zt = 10 ** (ac_figures(ac["frequency"], complex_column(ac, "z"))["zt_db"] / 20)
    summary = folder / "contributions.txt"
    netlist = folder / "cells.spice"
    for path in (summary, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    contributions = noise_contributions(summary.read_text())
    instances = resistor_instances(netlist.read_text())
    if not instances:
        raise MeasureError(f"{netlist}: no kit resistor found")
    if silent := silent_resistors(instances, contributions):
        raise MeasureError(f"resistors missing among the noise contributors: {', '.join(silent)}")
    devices = device_totals(contributions)
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    print(f"# {len(devices)} noise sources, {total * 1e6:.1f} uV rms at the output together")
    for path, value in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        print(f"# contributor {path}: {value * 1e6:.2f} uV rms, {100 * value ** 2 / total ** 2:.1f}% of the power")
    print(f"# every one of the {len(instances)} kit resistor instances contributes")
    return {"in_rms_na": input_noise_na(table["frequency"], table["onoise_spectrum"], zt)}


def _echo(folder):
    table = read_table(folder / "echo.data", ["vdiff", "psupply", "iecho"])
    return echo_figures(table["time"], table["vdiff"], table["psupply"], table["iecho"])


def _startup(folder):
    """settle_us is printed only where both ramps end in the started operating point
    (design review R8): a bias stuck at zero current holds still outputs and would
    otherwise read as settled at once."""
    times, out, started = {}, {}, True
    for ramp in ("fast", "slow"):
        table = read_table(folder / f"startup_{ramp}.data", ["vdd", "vcas", "vrb", "vbn", "started"])
        out[f"started_{ramp}"] = float(table["started"][-1] >= 0.5)
        started = started and bool(out[f"started_{ramp}"])
        ready = ramp_end(table["time"], table["vdd"])
        times[ramp] = settle_time(table["time"], {name: table[name] for name in ("vcas", "vrb", "vbn")}, ready)
        out[f"settle_{ramp}_us"] = times[ramp] * 1e6
    if started:
        out["settle_us"] = slower(times)[0] * 1e6
    return out


def _ambient(folder):
    out = {}
    for name, suffix in (("ambient_100.data", ""), ("ambient_200.data", "_200")):
        table = read_table(folder / name, ["real(z)", "imag(z)"])
        figures = ac_figures(table["frequency"], complex_column(table, "z"))
        out.update({f"{key}{suffix}": value for key, value in figures.items()})
    return out


def _ambient_step(folder):
    table = read_table(folder / "step.data", ["out_m", "iamb"])
    return step_figures(table["time"], table["out_m"], table["iamb"])


def _echo_train(folder):
    train = read_table(folder / "train.data", ["vdiff", "iecho"])
    gains = {}
    for mode in ("on", "off"):
        table = read_table(folder / f"echo_{mode}.data", ["vdiff", "iecho"])
        gains[mode] = heights_db(table["time"], table["vdiff"], table["iecho"])[0][2]
    shift = baseline_shift_mv(train["time"], train["vdiff"], train["iecho"])
    return {"baseline_shift_signed_mv": shift, "baseline_shift_mv": abs(shift),
            "gain_on_db": gains["on"], "gain_off_db": gains["off"],
            "loop_gain_change_db": abs(gains["on"] - gains["off"])}


def _overload(folder):
    table = read_table(folder / "overload.data", ["vdiff", "iecho", "vin", "vsupply"])
    after = recovery_db(table["time"], table["vdiff"], table["iecho"])
    return {"vin_margin_mv": float(np.min(table["vsupply"] - table["vin"])) * 1e3,
            "vin_peak_v": float(np.max(table["vin"])),
            "recovery_signed_db": after[0], "recovery_db": abs(after[0]),
            "tail_mv": tail_mv(table["time"], table["vdiff"], table["iecho"])}


def _overload_light(folder):
    out = {}
    for name, suffix in (("light_100.data", ""), ("light_200.data", "_200")):
        table = read_table(folder / name, ["vdiff", "iecho"])
        after = recovery_db(table["time"], table["vdiff"], table["iecho"])
        out[f"recovery_light{suffix}_signed_db"] = worst_abs(after)
        out[f"recovery_light{suffix}_db"] = abs(worst_abs(after))
    return out


def _alc_power_on(folder):
    table = read_table(folder / "power_on.data", ["vdiff", "iecho", "vdd"])
    ready = ramp_end(table["time"], table["vdd"])
    return {"power_on_us": power_on_us(table["time"], table["vdiff"], table["iecho"], ready)}


def _blind_time(folder):
    """The time from the light's end until every later 20 uA echo reads within 1 dB of the last one."""
    table = read_table(folder / "blind.data", ["vdiff", "iecho", "iamb"])
    dark = light_end(table["time"], table["iamb"])
    if not np.any(np.abs(table["iecho"][table["time"] > dark]) > PULSE_A):
        raise MeasureError("no echo follows the light's end")
    return {"blind_us": power_on_us(table["time"], table["vdiff"], table["iecho"], dark)}


BENCHES = {"ac": _ac, "shunt_peaking": _shunt_peaking, "loop": _loop, "noise": _noise,
           "echo": _echo, "startup": _startup, "ambient": _ambient, "ambient_step": _ambient_step,
           "echo_train": _echo_train, "overload": _overload, "overload_light": _overload_light,
           "alc_power_on": _alc_power_on, "blind_time": _blind_time}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roapeak.measure", description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.dir))
    except MeasureError as error:
        print(f"roapeak.measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
