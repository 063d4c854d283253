"""The roapeak model."""

import argparse
import dataclasses
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from roapeak.measure import NOISE_BAND_HZ, MeasureError, ac_figures, input_noise_na, read_table
from roapeak.spice import (ROOT, complex_at, element, header_temperature, logical_lines, mismatch_header, ngspice,
                           noise_point, prepare_deck, printed_values, run_files, spice_number, subcircuit, two_port)
BOLTZMANN = 1.380649e-23

# Where the block runs are read. The stage's own poles (the cascode node, 6 to 8 GHz) lie
# well above CAP_HZ, and the coupling's high-pass corner (about 2 MHz) well above DC_HZ.
DC_HZ = 10e3          # conductances, transconductances, the follower's gain, Cc
CAP_HZ = 100e6        # capacitances as Im(Y)/omega, RB, the follower's midband gain
POLE_HZ = 1e9         # the cascode node's and the follower's poles, the follower's input
WHITE_HZ = 100e6      # white noise densities
FLICKER_HZ = 10e3     # 1/f corners
LOWPASS_HZ = 100e3    # alc's low-pass capacitor, above the Miller rise of its OTA's input at 10 kHz

OFFSET_SAMPLES = 8               # the model bench's short mismatch run
OFFSET_SEED = 1
SHAPE_BAND_HZ = (0.1e9, 2e9)     # where the largest dB error against the circuit is read
RESPONSE_HZ = (10e3, 20e9)       # the model's own sweep, 100 points a decade like the ac bench
DENSITY_TOP_HZ = 5e9             # the records' noise density goes this high

SIDES = ("m", "d")
ROLES = ("follower", "sink")     # sf_buffer's devices that set its offset
# Ports of the stage deck (source v1 to v13)
STAGE_PORTS = {"in_m": 1, "fb_m": 2, "out_m": 3, "lx_m": 4, "in_d": 5, "fb_d": 6, "out_d": 7, "lx_d": 8,
               "vcas": 9, "vbp": 10, "cin": 11, "vk": 12, "vcl": 13}
# Ports of the follower deck, per side: (input, vrb, vbn) sources and the output
FOLLOWER_PORTS = {"m": (1, 2, 3, "out"), "d": (4, 5, 6, "ref")}

# tia_core's ports, and those that the model decks hold at a fixed net (port: net). The decks
# reach tia_core through the subcircuit core (the model's own ports, written into core.spice),
# so a new port of tia_core is added here and nowhere else.
CORE_PORTS = ["in_m", "fb_m", "out_m", "lx_m", "in_d", "fb_d", "out_d", "lx_d", "vcas", "vss", "vbp", "vdd", "vk", "vcl"]
CORE_HELD = {}
MODEL_PORTS = ["in_m", "fb_m", "out_m", "lx_m", "in_d", "fb_d", "out_d", "lx_d", "vcas", "vss", "vbp", "vdd", "vk", "vcl"]

# How roapeak_open connects the blocks (subcircuit name: nets, one list per instance). The
# model's equations assume exactly this, so a changed top level stops the model.
TOP_LEVEL = {
    "tia_core": [["in", "fb", "out_m", "lx_m", "in_d", "fb_d", "out_d", "lx_d", "vcas", "vss", "vbp", "vdd", "vk", "vcl"]],
    "alc": [["out_m", "out_d", "vk", "vcl", "alc_en", "vbn", "vbp", "vdd", "vss"]],
    "roapeak_coil": [["vdd", "lx_m"], ["vdd", "lx_d"]],
    "sf_buffer": [["out_m", "out", "vrb", "vbn", "vdd", "vss"], ["out_d", "ref", "vrb", "vbn", "vdd", "vss"]],
    "bias": [["vdd", "vss", "vcas", "vrb", "vbn", "vbp"]],
    "cap_cmim": [["in_d", "vss"]],
}
CLOSED_LOOPS = ["in", "in", "in_d", "in_d", "out", "ref", "alc_en", "vdd", "vss", "roapeak_open"]
WIRED_NETS = {"out_m", "out_d", "lx_m", "lx_d", "vcas"}    # wire loads that enter the equations
BIAS_RAILS = {"vrb", "vbn", "vbp"}                         # held in the block decks: common to both sides
ALC_RAILS = {"vk", "vcl"}                                  # held at their operating point: AC grounds


class ModelError(MeasureError):
    """A model figure that cannot be decided from the block runs."""


# --- the project's SPICE files ------------------------------------------------------------

def top_level(text):
    """The wire loads {net: farad} and the dummy input's instance line of roapeak_open, after
    checking that its blocks are connected as TOP_LEVEL says."""
    _, lines = subcircuit(text, "roapeak_open")
    instances, loads, dummy_input = {}, {}, None
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x":
            nets = [word for word in words[1:] if "=" not in word]
            instances.setdefault(nets[-1], []).append(nets[:-1])
            if nets[-1] == "cap_cmim":
                dummy_input = line
        elif words[0][0].lower() == "c" and len(words) >= 4 and words[2] == "vss" and words[1] in WIRED_NETS | BIAS_RAILS | ALC_RAILS:
            loads[words[1]] = loads.get(words[1], 0.0) + spice_number(words[3])
        else:
            raise ModelError(f"roapeak_open holds an element the model does not know: {line!r}")
    if instances != TOP_LEVEL:
        raise ModelError(f"roapeak_open's blocks are connected otherwise than the model assumes: {instances}")
    _, lines = subcircuit(text, "roapeak")
    if [line.split()[1:] for line in lines] != [CLOSED_LOOPS]:
        raise ModelError(f"roapeak does not close both loops as the model assumes: {lines}")
    return loads, dummy_input


def kit_mismatch(header_text, name):
    """One mismatch parameter of sg13_lv_nmos (delvto: A_VT in V um; dl: the sigma of its
    length in m), from the MOS library beside the corner header's MOS section."""
    match = re.search(r"^\.lib\s+(\S+)\s+mos_", header_text, re.I | re.M)
    if not match:
        raise ModelError("the corner header names no MOS section")
    path = Path(match.group(1)).parent / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise ModelError(f"{path}: no such file (the kit's mismatch parameters)")
    found = re.search(rf"^\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*(\S+)", path.read_text(), re.I | re.M)
    if not found:
        raise ModelError(f"{path}: no sg13g2_lv_nmos_{name}_mm")
    return spice_number(found.group(1))


def follower_role(words):
    """follower (vdd to out), sink (out to vss, its gate on vbn) or None, for one instance line
    of sf_buffer split into words."""
    if not (words[0][0].lower() == "x" and "sg13_lv_nmos" in [word.lower() for word in words]):
        return None
    drain, gate, source = words[1:4]
    if (drain, source) == ("vdd", "out"):
        return "follower"
    if (drain, gate, source) == ("out", "vbn", "vss"):
        return "sink"
    return None


def device_size(words, line):
    size = {key.lower(): spice_number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
    if "w" not in size or "l" not in size:
        raise ModelError(f"sf_buffer: no w or l on {line!r}")
    return size


def follower_devices(netlist_text):
    """Gate area (m2) and number of instances of sf_buffer's follower and sink, found by their
    ports, parallel pieces summed."""
    _, lines = subcircuit(netlist_text, "sf_buffer")
    found = {"follower": {"area": 0.0, "count": 0}, "sink": {"area": 0.0, "count": 0}}
    for line in lines:
        words = line.split()
        role = follower_role(words)
        if role:
            size = device_size(words, line)
            found[role]["area"] += size["w"] * size["l"] * size.get("m", 1.0)
            found[role]["count"] += 1
    missing = [name for name, value in found.items() if value["count"] == 0]
    if missing:
        raise ModelError(f"sf_buffer: no {' or '.join(missing)} device found at its ports")
    return found


def lengthened(netlist_text, role, shift):
    """sf_buffer as a subcircuit sf_buffer_<role>, with the length of each instance of that
    role (follower or sink) longer by shift (m)."""
    ports, lines = subcircuit(netlist_text, "sf_buffer")
    out, changed = [f".subckt sf_buffer_{role} {' '.join(ports)}"], 0
    for line in lines:
        words = line.split()
        if follower_role(words) == role:
            length = device_size(words, line)["l"] + shift
            words = [f"l={length:.9g}" if word.lower().startswith("l=") else word for word in words]
            line, changed = " ".join(words), changed + 1
        out.append(line)
    if not changed:
        raise ModelError(f"sf_buffer: no {role} device found at its ports")
    return "\n".join(out + [f".ends sf_buffer_{role}"]) + "\n"


# --- the blocks' parameters --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Stage:
    """One gain stage of tia_core at its ports (SI units)."""
    gm1: float          # transconductance in to out with out held: M1 through the cascode
    tau_x: float        # the cascode node's time constant, Gm(s) = gm1 (1 - s tau_z) / (1 + s tau_x)
    tau_z: float        # Cgd1/gm1: in drives x through Cgd1 against M1's current
    gs: float           # the PMOS share's transconductance vbp to out
    cin: float          # in to the AC ground: Cgs1, and Cgd1 with its Miller share at x
    gin: float          # in's own conductance: the clamp's MPC, and the sink's output conductance
    tau_m: float        # the pole through which the Miller part cm follows x, from the input's loss
    cio: float          # from out back to in and fb
    cfb: float          # fb to the AC ground: Rf's end, wiring
    cout: float         # out to the AC ground: M2's drain, RD's and Rf's ends, wiring
    clx: float          # RD's end and wiring at lx
    go: float           # the cascode's output conductance
    ko: float           # its rise with frequency, go + omega^2 ko (signed: about 0 on some corners)
    rd: float
    rf: float
    tau_g: float        # a current into x reaches in through Cgd1 as s tau_g times its share at out
    noise_white: float  # the transistors' short-circuit drain noise at out (A2/Hz), RD's and Rf's taken out
    flicker_hz: float   # its 1/f corner
    gvo: float          # vcas to out at DC: M1's and the share's output conductance, seen through M2
    cvo: float          # vcas to out at POLE_HZ: x following vcas, less M2's Cgd
    cov: float          # out to vcas: M2's Cgd and the wiring between them
    cvi: float          # vcas to in: Cgd1, as x follows vcas
    civ: float          # in to vcas: M1's swing at x through Cgs2, Y(vcas, in) = s civ / (1 + s tau_x)


@dataclasses.dataclass(frozen=True)
class Follower:
    """One sf_buffer at its ports (SI units)."""
    gsf: float          # the source follower's gain from its gate (vrb to out at DC)
    kcc: float          # the coupling's share Cc/(Cc + Cg): midband gain over gsf
    cc: float
    cg: float           # the gate node: MF's bootstrapped Cgs, RB's end, wiring
    rb: float
    f_pole: float       # the follower's pole into the comparator, from |H| at POLE_HZ
    cf: float           # input capacitance: Cc in series with the gate
    gf: float           # input conductance above the high-pass corner: RB's loss through Cc
    kf: float           # the follower's negative input conductance, -omega^2 kf below its pole
    sink_gain: float    # out per volt on the sink's gate


@dataclasses.dataclass(frozen=True)
class Vcas:
    """The cascode rail as a node: the bias's output at vcas and both M2 gates' own load,
    each as a conductance and a capacitance at POLE_HZ."""
    g_bias: float       # the bias's regulation has rolled off at POLE_HZ, so this is well below its DC value
    c_bias: float       # its reservoir capacitor
    g_gates: float      # both stages at vcas, the other ports held (negative: M2 follows into a capacitive x)
    c_gates: float


@dataclasses.dataclass(frozen=True)
class AlcInput:
    """alc's low-pass at one drain, as out sees it (SI units)."""
    rl: float           # the low-pass resistor
    cl: float           # its capacitor, an AC ground above the low-pass corner
    ca: float           # capacitance at out beside them: the resistor's own, its end


@dataclasses.dataclass(frozen=True)
class Sink:
    """The ambient sink MKM at in_m, vk held at its operating point (SI units)."""
    current: float      # its drain current
    gm: float           # MKM's transconductance from vk
    noise_white: float  # MKM's channel noise into in_m (A2/Hz)
    flicker_hz: float   # its 1/f corner


@dataclasses.dataclass(frozen=True)
class Clamp:
    """One input's clamp at idle: MPC's channel noise into in (A2/Hz) and its 1/f corner."""
    noise_white: float
    flicker_hz: float


@dataclasses.dataclass(frozen=True)
class Coil:
    l: float
    r: float
    cox: float          # oxide capacitance, half of it at each end


@dataclasses.dataclass(frozen=True)
class Photodiode:
    cj: float
    rs: float
    cpad: float


@dataclasses.dataclass(frozen=True)
class Circuit:
    """Every named parameter of the model."""
    stage: dict          # side: Stage
    follower: dict       # side: Follower
    vcas: Vcas
    alc: dict            # side: AlcInput
    sink: Sink
    clamp: dict          # side: Clamp
    coil: Coil
    photodiode: Photodiode
    c_dummy: float       # the dummy input's cap_cmim
    c_wire: dict         # net: wire load
    follower_noise_white: float   # both followers' own output noise of ref - out (V2/Hz), RB's taken out
    follower_flicker_hz: float


def stage_admittance(run_dir):
    """Y[(port, driven port)](f) (A/V, currents into the block) from the stage deck's runs
    y_<source>.data: driving port j, the sources' currents are minus column j."""
    names = [f"{part}(i(v{k}))" for k in STAGE_PORTS.values() for part in ("real", "imag")]
    tables = {}
    for driven, j in STAGE_PORTS.items():
        path = Path(run_dir) / f"y_{j}.data"
        tables[driven] = (read_table(path, names), path)

    def y(port, driven, f_hz):
        table, path = tables[driven]
        return -complex_at(table, path, f"i(v{STAGE_PORTS[port]})", f_hz)
    return y


def white_and_flicker(path, low, high, f_low=FLICKER_HZ, f_high=WHITE_HZ):
    """S_w and f_c of S(f) = S_w (1 + f_c/f) through the densities at f_low and f_high."""
    white = (high * f_high - low * f_low) / (f_high - f_low)
    if not white > 0 or low < white:
        raise ModelError(f"{path}: {low:.4g} at {f_low:.3g} Hz and {high:.4g} at {f_high:.3g} Hz are not white and 1/f noise")
    return white, (low / white - 1) * f_low


def read_stage(run_dir, side, temperature):
    """The named parameters of the main (m) or dummy (d) stage."""
    y = stage_admittance(run_dir)
    port = {name: f"{name}_{side}" for name in ("in", "fb", "out", "lx")}
    omega = 2 * math.pi * CAP_HZ
    rf = -1 / y(port["out"], port["fb"], DC_HZ).real
    rd = 1 / y(port["lx"], port["lx"], DC_HZ).real
    cio = -(y(port["in"], port["out"], CAP_HZ) + y(port["fb"], port["out"], CAP_HZ)).imag / omega

    # cascode transconductance, with the feedthrough from in to out taken out. Its value r gm1
    # at POLE_HZ fits r (1 + s tau_x) = 1 - s tau_z exactly: with q = (1 - r)/s, q = tau_x r + tau_z
    omega_pole = 2 * math.pi * POLE_HZ
    gm_pole = y(port["out"], port["in"], POLE_HZ) - 1j * y(port["in"], port["out"], POLE_HZ).imag
    gm1 = y(port["out"], port["in"], DC_HZ).real
    ratio = gm_pole / gm1
    q = (1 - ratio) / (1j * omega_pole)
    tau_x = q.imag / ratio.imag
    tau_z = q.real - tau_x * ratio.real

    # a current into the cascode node x (the share's, or M1's drain noise) reaches in
    # through Cgd1 as s tau_g times what it gives at out
    into_x = y(port["in"], "vbp", CAP_HZ) / y(port["out"], "vbp", CAP_HZ)

    # couplings to vcas through M2, each way
    to_out = y(port["out"], "vcas", POLE_HZ)

    # drain noise of the transistors: the resistors' 4kT/R off the short-circuit density
    kt4 = 4 * BOLTZMANN * temperature
    path = Path(run_dir) / f"noise_out_{side}.data"
    resistors = kt4 / rd + kt4 / rf
    white, flicker_hz = white_and_flicker(path, noise_point(path, FLICKER_HZ) - resistors, noise_point(path, WHITE_HZ) - resistors)

    # capacitances to the AC ground: each port's own less its coupling to out and, because
    # roapeak joins them, to each other
    def own_in(f_hz):
        in_fb = y(port["in"], port["fb"], f_hz) + y(port["fb"], port["in"], f_hz)
        return y(port["in"], port["in"], f_hz) + y(port["in"], port["out"], f_hz) + in_fb / 2

    in_fb = y(port["in"], port["fb"], CAP_HZ) + y(port["fb"], port["in"], CAP_HZ)
    gin, tau_g = own_in(DC_HZ).real, into_x.imag / (2 * math.pi * CAP_HZ)

    # the Miller part's loss at POLE_HZ, omega^2 cm tau_m / (1 + (omega tau_m)^2), gives tau_m
    loss, miller = own_in(POLE_HZ).real - gin, gm1 * tau_g
    if not 0 < loss < omega_pole * miller / 2:
        raise ModelError(f"stage {side}: the input's loss {loss:.4g} S at {POLE_HZ:.3g} Hz fits no Miller pole (y_*.data)")
    tau_m = (omega_pole * miller - math.sqrt((omega_pole * miller) ** 2 - 4 * loss ** 2)) / (2 * loss * omega_pole)
    stage = Stage(
        gm1=gm1, tau_x=tau_x, tau_z=tau_z, gs=y(port["out"], "vbp", DC_HZ).real,
        cin=own_in(CAP_HZ).imag / omega, gin=gin, tau_m=tau_m, cio=cio,
        cfb=(y(port["fb"], port["fb"], CAP_HZ) + y(port["fb"], port["out"], CAP_HZ) + in_fb / 2).imag / omega,
        cout=y(port["out"], port["out"], CAP_HZ).imag / omega - cio,
        clx=y(port["lx"], port["lx"], CAP_HZ).imag / omega,
        go=y(port["out"], port["out"], DC_HZ).real - 1 / rd - 1 / rf,
        ko=(y(port["out"], port["out"], POLE_HZ) - y(port["out"], port["out"], DC_HZ)).real / omega_pole ** 2, rd=rd, rf=rf,
        tau_g=tau_g, noise_white=white, flicker_hz=flicker_hz,
        gvo=y(port["out"], "vcas", DC_HZ).real, cvo=to_out.imag / omega_pole,
        cov=-y("vcas", port["out"], POLE_HZ).imag / omega_pole, cvi=-y(port["in"], "vcas", POLE_HZ).imag / omega_pole,
        civ=(y("vcas", port["in"], CAP_HZ) * (1 + 1j * omega * tau_x) / (1j * omega)).real)
    check_positive(stage, f"stage {side} (y_*.data)")
    return stage


def read_followers(run_dir):
    """The named parameters of both followers, from the follower deck's runs."""
    vectors = ["v(out)", "v(ref)", "i(v1)", "i(v2)", "i(v4)", "i(v5)"]
    names = [f"{part}({vector})" for vector in vectors for part in ("real", "imag")]
    followers = {}
    for side, (j_in, j_vrb, j_vbn, output) in FOLLOWER_PORTS.items():
        runs = {}
        for j in (j_in, j_vrb, j_vbn):
            path = Path(run_dir) / f"follower_{j}.data"
            runs[j] = (read_table(path, names), path)

        def at(j, vector, f_hz):
            return complex_at(*runs[j], vector, f_hz)

        # the gate follows vrb at DC; the input sees Cc alone below the high-pass corner; from
        # vrb, RB is in series with C = Cc + Cg, whose Re Y = G = RB (omega C)^2 / (1 + (omega RB C)^2)
        # gives RB = (1 + sqrt(1 - (2 G / omega C)^2)) / 2G
        gsf = abs(at(j_vrb, f"v({output})", DC_HZ))
        cc = -at(j_in, f"i(v{j_in})", DC_HZ).imag / (2 * math.pi * DC_HZ)
        c_gate = -at(j_vrb, f"i(v{j_vrb})", DC_HZ).imag / (2 * math.pi * DC_HZ)
        conductance = -at(j_vrb, f"i(v{j_vrb})", CAP_HZ).real
        ratio = 2 * conductance / (2 * math.pi * CAP_HZ * c_gate)
        if not 0 < ratio < 1:
            raise ModelError(f"follower {side}: RB and Cc + Cg do not fit follower_{j_vrb}.data")
        rb = (1 + math.sqrt(1 - ratio ** 2)) / (2 * conductance)

        # midband gain and the pole from |H| at CAP_HZ and POLE_HZ, the high-pass divided out
        tau = rb * c_gate
        high_pass = [abs(1j * 2 * math.pi * f * tau / (1 + 1j * 2 * math.pi * f * tau)) for f in (CAP_HZ, POLE_HZ)]
        mid = abs(at(j_in, f"v({output})", CAP_HZ)) / high_pass[0]
        top = abs(at(j_in, f"v({output})", POLE_HZ)) / high_pass[1]
        spread = top ** 2 * POLE_HZ ** 2 - mid ** 2 * CAP_HZ ** 2
        if not (mid > top and spread > 0):
            raise ModelError(f"follower {side}: no pole between {CAP_HZ:.3g} and {POLE_HZ:.3g} Hz (follower_{j_in}.data)")
        f_pole = math.sqrt(spread / (mid ** 2 - top ** 2))
        gain = mid * math.sqrt(1 + (CAP_HZ / f_pole) ** 2)
        followers[side] = Follower(
            gsf=gsf, kcc=gain / gsf, cc=cc, cg=c_gate - cc, rb=rb, f_pole=f_pole,
            **follower_input([-at(j_in, f"i(v{j_in})", f) for f in (CAP_HZ, POLE_HZ)], f_pole),
            sink_gain=abs(at(j_vbn, f"v({output})", DC_HZ)))
        check_positive(followers[side], f"follower {side} (follower_*.data)")
    return followers


def follower_input(y, f_pole):
    """gf, cf and kf of the follower's input Y_F(s) = gf + s cf + s^2 kf / (1 + s/omega_sf)
    from Y at CAP_HZ and POLE_HZ: the real parts give gf and kf, the imaginary part at
    POLE_HZ then gives cf."""
    omega = [2 * math.pi * f for f in (CAP_HZ, POLE_HZ)]
    omega_sf = 2 * math.pi * f_pole
    shape = [-w ** 2 / (1 + 1j * w / omega_sf) for w in omega]      # the kf term per unit kf
    kf = (y[0].real - y[1].real) / (shape[0].real - shape[1].real)
    return {"gf": y[1].real - kf * shape[1].real, "kf": kf, "cf": (y[1].imag - kf * shape[1].imag) / omega[1]}


def read_follower_noise(run_dir, followers, temperature):
    """Both followers' own white output noise (V2/Hz) and its 1/f corner, RB's noise taken
    out with its closed form."""
    path = Path(run_dir) / "noise_follower.data"
    rb_part = {f: float(sum(rb_noise(f, follower, temperature) for follower in followers.values()))
               for f in (WHITE_HZ, FLICKER_HZ)}
    return white_and_flicker(path, noise_point(path, FLICKER_HZ) - rb_part[FLICKER_HZ],
                             noise_point(path, WHITE_HZ) - rb_part[WHITE_HZ])


def read_vcas(run_dir):
    """The bias's and both stages' admittance at vcas, from the bias deck's and the stage
    deck's runs."""
    path = Path(run_dir) / "bias_1.data"
    bias = -complex_at(read_table(path, ["real(i(v1))", "imag(i(v1))"]), path, "i(v1)", POLE_HZ)
    gates = stage_admittance(run_dir)("vcas", "vcas", POLE_HZ)
    omega = 2 * math.pi * POLE_HZ
    vcas = Vcas(g_bias=bias.real, c_bias=bias.imag / omega, g_gates=gates.real, c_gates=gates.imag / omega)
    check_positive(vcas, "vcas (bias_1.data, y_9.data)")
    return vcas


def alc_input(y, side):
    """rl, cl and ca of Y_A(s) = s cl / (1 + s rl cl) + s ca from Y at LOWPASS_HZ, CAP_HZ and
    POLE_HZ: cl + ca from Im Y at LOWPASS_HZ, rl from Re Y at CAP_HZ (rl in series with cl, as
    RB in the follower) and ca from Im Y at POLE_HZ, each less the others' small parts,
    repeated until they settle."""
    omega = {f: 2 * math.pi * f for f in (LOWPASS_HZ, CAP_HZ, POLE_HZ)}
    total = y[LOWPASS_HZ].imag / omega[LOWPASS_HZ]
    conductance = y[CAP_HZ].real
    cl, ca = total, 0.0
    for _ in range(50):
        ratio = 2 * conductance / (omega[CAP_HZ] * cl) if cl > 0 else math.inf
        if not (conductance > 0 and 0 < ratio < 1):
            raise ModelError(f"alc {side}: no resistor in series with a capacitor fits alc_*.data")
        rl = (1 + math.sqrt(1 - ratio ** 2)) / (2 * conductance)
        ca = y[POLE_HZ].imag / omega[POLE_HZ] - cl / (1 + (omega[POLE_HZ] * rl * cl) ** 2)
        cl = (total - ca) * (1 + (omega[LOWPASS_HZ] * rl * cl) ** 2)
    return AlcInput(rl=rl, cl=cl, ca=ca)


def read_alc(run_dir):
    """alc's input at each drain, from the alc deck's runs alc_1.data (out_m) and alc_2.data (out_d)."""
    names = [f"{part}(i(v{k}))" for k in (1, 2) for part in ("real", "imag")]
    inputs = {}
    for j, side in ((1, "m"), (2, "d")):
        path = Path(run_dir) / f"alc_{j}.data"
        table = read_table(path, names)
        inputs[side] = alc_input({f: -complex_at(table, path, f"i(v{j})", f) for f in (LOWPASS_HZ, CAP_HZ, POLE_HZ)}, side)
        check_positive(inputs[side], f"alc {side} ({path.name})")
    return inputs


def difference_noise(on, off):
    """S_w and f_c of the noise that one device adds at a port: the density in `on` less that
    in `off`, the same run with that device turned off, fitted to S_w (1 + f_c/f)."""
    low, high = (noise_point(on, f) - noise_point(off, f) for f in (FLICKER_HZ, WHITE_HZ))
    return white_and_flicker(on, low, high)


def read_sink(run_dir):
    """MKM at the operating point: its current as in_m's DC current less in_d's (the clamps idle
    alike, and MKD is off), its gm as Re Y(in_m, vk) at DC_HZ, and its noise as in_m's
    short-circuit noise less that with vk at vss, where MKM is off and every other source at
    in_m is as it was."""
    run_dir = Path(run_dir)
    values = printed_values(run_dir / "sink.txt", ["i(v1)", "i(v5)"])
    white, flicker_hz = difference_noise(run_dir / "noise_in_m.data", run_dir / "noise_in_m_sink_off.data")
    sink = Sink(current=values["i(v5)"] - values["i(v1)"], gm=stage_admittance(run_dir)("in_m", "vk", DC_HZ).real,
                noise_white=white, flicker_hz=flicker_hz)
    check_positive(sink, "sink MKM (sink.txt, y_12.data, noise_in_m*.data)")
    return sink


def read_clamps(run_dir):
    """Each clamp's idle noise into its input: the input's short-circuit noise with the sink off
    less that with vcl at vdd, where MPC is off too."""
    run_dir = Path(run_dir)
    clamps = {}
    for side, on in (("m", "noise_in_m_sink_off.data"), ("d", "noise_in_d.data")):
        white, flicker_hz = difference_noise(run_dir / on, run_dir / f"noise_in_{side}_clamp_off.data")
        clamps[side] = Clamp(noise_white=white, flicker_hz=flicker_hz)
        check_positive(clamps[side], f"clamp {side} (noise_in_{side}*.data)")
    return clamps


def check_positive(block, name, signed=("kf", "g_gates", "ko")):
    """Every parameter of a block must be a finite number, and positive unless it is signed."""
    bad = [field.name for field in dataclasses.fields(block) if not math.isfinite(getattr(block, field.name))
           or (field.name not in signed and not getattr(block, field.name) > 0)]
    if bad:
        raise ModelError(f"{name}: {', '.join(f'{key} = {getattr(block, key):.4g}' for key in bad)}, not a positive number")


def read_coil(text):
    """L, R and Cox of roapeak_coil: L1 and R1 in series from a to b, Cox/2 at each end."""
    (a, b), found = two_port(text, "roapeak_coil")
    inner = [node for node in found.get("l1", ((a, b), 0))[0] if node != a]
    if len(inner) != 1:
        raise ModelError("roapeak_coil: no L1 from its first port")
    coil = Coil(l=element(found, "l1", (a, inner[0]), "roapeak_coil"),
                r=element(found, "r1", (inner[0], b), "roapeak_coil"),
                cox=element(found, "c1", (a, "0"), "roapeak_coil") + element(found, "c2", (b, "0"), "roapeak_coil"))
    check_positive(coil, "roapeak_coil")
    return coil


def read_photodiode(text):
    """Cj, Rs and Cpad of the photodiode model: Cj at pd, Rs from pd to in, Cpad at in."""
    (pd, node_in), found = two_port(text, "photodiode")
    if len(found) != 3:
        raise ModelError(f"photodiode: {len(found)} elements, the model knows Cj, Rs and Cpad")
    diode = Photodiode(cj=element(found, "cj", (pd, "0"), "photodiode"),
                       rs=element(found, "rs", (pd, node_in), "photodiode"),
                       cpad=element(found, "cpad", (node_in, "0"), "photodiode"))
    check_positive(diode, "photodiode")
    return diode


def read_circuit(run_dir, temperature, coil_file=ROOT / "build" / "coil" / "roapeak_coil.spice"):
    """Every named parameter, from the block runs in run_dir and the project's SPICE files."""
    stages = {side: read_stage(run_dir, side, temperature) for side in SIDES}
    followers = read_followers(run_dir)
    white, flicker = read_follower_noise(run_dir, followers, temperature)
    c_dummy = stage_admittance(run_dir)("cin", "cin", CAP_HZ).imag / (2 * math.pi * CAP_HZ)
    if not c_dummy > 0:
        raise ModelError(f"{Path(run_dir) / 'y_11.data'}: the dummy input's capacitance is {c_dummy:.4g} F")

    # passives around the blocks
    loads, _ = top_level((ROOT / "spice" / "roapeak.spice").read_text())
    if not Path(coil_file).is_file():
        raise ModelError(f"{coil_file}: no coil model (make coil)")
    return Circuit(
        stage=stages, follower=followers, vcas=read_vcas(run_dir), alc=read_alc(run_dir),
        sink=read_sink(run_dir), clamp=read_clamps(run_dir),
        coil=read_coil(Path(coil_file).read_text()),
        photodiode=read_photodiode((ROOT / "benches" / "photodiode.spice").read_text()),
        c_dummy=c_dummy, c_wire={net: loads.get(net, 0.0) for net in WIRED_NETS},
        follower_noise_white=white, follower_flicker_hz=flicker)


# --- the equations -----------------------------------------------------------------------

def follower_response(s, follower):
    """One follower from the stage's out to its own: the coupling's share, the gate's
    high-pass with tau = RB (Cc + Cg), the follower's gain and its pole.
        H(s) = kcc gsf s tau / (1 + s tau) / (1 + s / omega_p)"""
    tau = follower.rb * (follower.cc + follower.cg)
    return follower.kcc * follower.gsf * s * tau / (1 + s * tau) / (1 + s / (2 * math.pi * follower.f_pole))


def lx_impedance(s, stage, coil, c_wire):
    """lx to the AC ground: the coil's L and R to vdd beside lx's capacitances (RD's end,
    the wire, the coil's Cox/2)."""
    return 1 / (s * (stage.clx + c_wire + coil.cox / 2) + 1 / (coil.r + s * coil.l))


def alc_admittance(s, alc):
    """Y_A, alc's low-pass at out: rl into cl, beside ca.
        Y_A(s) = s cl / (1 + s rl cl) + s ca"""
    return s * alc.cl / (1 + s * alc.rl * alc.cl) + s * alc.ca


def load_admittance(s, stage, coil, follower, alc, c_wire_out, c_wire_lx):
    """Y_L at out: the cascode's output conductance with its rise, out's capacitance with the
    wire, the follower's input, alc's low-pass, and RD in series with lx to the AC ground.
        Y_L(s) = go - s^2 ko + s (Cout + Cw) + Y_F(s) + Y_A(s) + 1 / (RD + Z_lx(s))
        Y_F(s) = gf + s Cf + s^2 kf / (1 + s / omega_sf)"""
    z_lx = lx_impedance(s, stage, coil, c_wire_lx)
    y_follower = follower.gf + s * follower.cf + s ** 2 * follower.kf / (1 + s / (2 * math.pi * follower.f_pole))
    return (stage.go - s ** 2 * stage.ko + s * (stage.cout + c_wire_out) + y_follower + alc_admittance(s, alc)
            + 1 / (stage.rd + z_lx))


def input_admittance(s, stage, y_source):
    """Y_I at in, with the source Y_S beside it. The Miller part of Cin, Cm = gm1 tau_g, reaches
    x through Cgd1 and follows x's swing through a pole, which gives the input its loss.
        Y_I(s) = Gin + s (Cin - Cm + Cfb) + s Cm / (1 + s tau_m) + Y_S(s)"""
    miller = stage.gm1 * stage.tau_g
    return stage.gin + s * (stage.cin - miller + stage.cfb) + s * miller / (1 + s * stage.tau_m) + y_source


def stage_responses(s, stage, y_source, y_load):
    """v_out per ampere into in (h_in) and into out (h_out), and v_in per ampere into each
    (g_in, g_out), vcas held. With Gm(s) = gm1 (1 - s tau_z) / (1 + s tau_x), G_f = 1/Rf + s Cio
    and the input admittance Y_I, the nodal equations
        (Y_I + G_f) v_in - G_f v_out = i_in
        (Gm - G_f) v_in + (Y_L + G_f) v_out = i_out
    give h_in = -(Gm - G_f) / D, h_out = (Y_I + G_f) / D, g_in = (Y_L + G_f) / D and
    g_out = G_f / D, with D = Y_I (Y_L + G_f) + G_f (Y_L + Gm). The forward gain is
    A = (Gm - G_f)/(Y_L + G_f), so h_in = -A / (Y_I + (1 + A) G_f)."""
    gm = stage.gm1 * (1 - s * stage.tau_z) / (1 + s * stage.tau_x)
    gf = 1 / stage.rf + s * stage.cio
    y_in = input_admittance(s, stage, y_source)
    determinant = y_in * (y_load + gf) + gf * (y_load + gm)
    return -(gm - gf) / determinant, (y_in + gf) / determinant, (y_load + gf) / determinant, gf / determinant


def vcas_couplings(s, stage):
    """One stage's admittances through M2: into in and out per volt on vcas (y_iv, y_ov), and
    into vcas per volt on in and out (y_vi, y_vo).
        y_iv = -s Cvi    y_ov = gvo + s Cvo    y_vi = s Civ / (1 + s tau_x)    y_vo = -s Cov"""
    return -s * stage.cvi, stage.gvo + s * stage.cvo, s * stage.civ / (1 + s * stage.tau_x), -s * stage.cov


def photodiode_branch(s, diode):
    """The photodiode at in: Cj behind Rs, as an admittance and as the share of the
    photocurrent that it passes on to in (Norton)."""
    return s * diode.cj / (1 + s * diode.cj * diode.rs), 1 / (1 + s * diode.cj * diode.rs)


def sources(s, circuit):
    """The source admittance at each stage's in: the photodiode with the pad, the dummy's cap_cmim."""
    y_diode, _ = photodiode_branch(s, circuit.photodiode)
    return {"m": s * circuit.photodiode.cpad + y_diode, "d": s * circuit.c_dummy}


def responses(f, circuit):
    """Each side's transfers at the frequencies f with vcas held (h_in, h_out, g_in, g_out),
    its follower, its couplings into vcas, and how vcas moves it: v_in and v_out fall by
    a_in = g_in y_iv + g_out y_ov and a_out = h_in y_iv + h_out y_ov per volt on vcas.
    Also vcas's own admittance with both stages closed on it (vcas_admittance)."""
    s = 2j * math.pi * np.asarray(f, float)
    source = sources(s, circuit)
    sides = {}
    for side in SIDES:
        stage, follower = circuit.stage[side], circuit.follower[side]
        y_load = load_admittance(s, stage, circuit.coil, follower, circuit.alc[side], circuit.c_wire[f"out_{side}"],
                                 circuit.c_wire[f"lx_{side}"])
        h_in, h_out, g_in, g_out = stage_responses(s, stage, source[side], y_load)
        y_iv, y_ov, y_vi, y_vo = vcas_couplings(s, stage)
        sides[side] = {"h_in": h_in, "h_out": h_out, "g_in": g_in, "g_out": g_out,
                       "follower": follower_response(s, follower), "y_vi": y_vi, "y_vo": y_vo,
                       "a_in": g_in * y_iv + g_out * y_ov, "a_out": h_in * y_iv + h_out * y_ov}
    return sides, vcas_admittance(s, circuit, sides)


def vcas_admittance(s, circuit, sides):
    """vcas to the AC ground: the bias, both M2 gates and the wire, less what each stage
    feeds back onto vcas through its own swing.
        Y_V = G_B + G_G + s (C_B + C_G + C_w) - sum of (y_vi a_in + y_vo a_out) over the sides"""
    vcas = circuit.vcas
    own = vcas.g_bias + vcas.g_gates + s * (vcas.c_bias + vcas.c_gates + circuit.c_wire["vcas"])
    return own - sum(side["y_vi"] * side["a_in"] + side["y_vo"] * side["a_out"] for side in sides.values())


def to_output(sides, y_vcas, side, into_in, into_out):
    """ref - out per ampere of currents into_in at one side's in and into_out at its out.
    With vcas held they give v_in0 and v_out0 on that side; vcas then moves by
        v_c = -(y_vi v_in0 + y_vo v_out0) / Y_V
    and each side's out by -a_out v_c, which its follower passes on:
        ref - out = H_F,d v_out,d - H_F,m v_out,m"""
    here = sides[side]
    v_in0 = here["g_in"] * into_in + here["g_out"] * into_out
    v_out0 = here["h_in"] * into_in + here["h_out"] * into_out
    v_c = -(here["y_vi"] * v_in0 + here["y_vo"] * v_out0) / y_vcas
    v_out = {name: (v_out0 if name == side else 0) - other["a_out"] * v_c for name, other in sides.items()}
    return sides["d"]["follower"] * v_out["d"] - sides["m"]["follower"] * v_out["m"]


def transimpedance(f, circuit):
    """Zt(s) of ref - out per ampere of photocurrent: the photodiode's share into the main
    stage's in, through both stages and vcas to the followers."""
    s = 2j * math.pi * np.asarray(f, float)
    sides, y_vcas = responses(f, circuit)
    _, passed = photodiode_branch(s, circuit.photodiode)
    return to_output(sides, y_vcas, "m", passed, 0)


def rb_noise(f, follower, temperature):
    """RB's 4kT/RB into the gate, RB beside Cc + Cg, through the follower: V2/Hz at its output."""
    tau = follower.rb * (follower.cc + follower.cg)
    return 4 * BOLTZMANN * temperature * follower.rb * follower.gsf ** 2 / (1 + (2 * math.pi * np.asarray(f, float) * tau) ** 2)


def output_noise(f, circuit, temperature):
    """Output noise power density of ref - out (V2/Hz) by source. The bias rails' own noise
    reaches both sides nearly alike and leaves ref - out, so it is not counted."""
    f = np.asarray(f, float)
    s = 2j * math.pi * f
    kt4 = 4 * BOLTZMANN * temperature
    coil = circuit.coil
    sides, y_vcas = responses(f, circuit)
    parts = {}
    for side in SIDES:
        stage = circuit.stage[side]

        def power(into_in, into_out):
            return np.abs(to_output(sides, y_vcas, side, into_in, into_out)) ** 2

        # Rf between in and out; RD's and the coil's series noise as currents into out
        z_lx = lx_impedance(s, stage, coil, circuit.c_wire[f"lx_{side}"])
        parts[f"Rf {side}"] = kt4 / stage.rf * power(1, -1)
        parts[f"RD {side}"] = kt4 * stage.rd * power(0, 1 / (stage.rd + z_lx))
        parts[f"coil {side}"] = kt4 * coil.r * power(0, z_lx / (coil.r + s * coil.l) / (stage.rd + z_lx))

        # the transistors' drain noise, a current into x: M2 passes 1/(1 + s tau_x) of it on to
        # out and Cgd1 s tau_g/(1 + s tau_x) to in; split between M1 and the share as gm1 : gs
        x_pole = 1 / (1 + s * stage.tau_x)
        drain = stage.noise_white * (1 + stage.flicker_hz / f) * power(s * stage.tau_g * x_pole, x_pole)
        parts[f"M1 {side}"] = drain * stage.gm1 / (stage.gm1 + stage.gs)
        parts[f"share {side}"] = drain * stage.gs / (stage.gm1 + stage.gs)
        parts[f"RB {side}"] = rb_noise(f, circuit.follower[side], temperature)
        parts[f"alc {side}"] = kt4 * alc_admittance(s, circuit.alc[side]).real * power(0, 1)
        clamp = circuit.clamp[side]
        parts[f"clamp {side}"] = clamp.noise_white * (1 + clamp.flicker_hz / f) * power(1, 0)

    # the photodiode's Rs as a current into in through Cj; the sink's channel noise into in
    y_diode, _ = photodiode_branch(s, circuit.photodiode)
    parts["Rs"] = kt4 * circuit.photodiode.rs * np.abs(to_output(sides, y_vcas, "m", y_diode, 0)) ** 2
    sink = circuit.sink
    parts["sink"] = sink.noise_white * (1 + sink.flicker_hz / f) * np.abs(to_output(sides, y_vcas, "m", 1, 0)) ** 2
    parts["followers"] = circuit.follower_noise_white * (1 + circuit.follower_flicker_hz / f)
    return parts


def offset_sigma_vt(circuit, avt, devices):
    """Sigma of ref - out (V) from A_VT/sqrt(WL) of each side's follower and sink: the
    follower's through gsf, the sink's through its gain at out. A_VT in V um, areas in m2."""
    per_side = [math.hypot(follower.gsf * avt / math.sqrt(devices["follower"]["area"] * 1e12),
                           follower.sink_gain * avt / math.sqrt(devices["sink"]["area"] * 1e12))
                for follower in circuit.follower.values()]
    return math.hypot(*per_side)


def offset_sigma_length(shift, devices):
    """Sigma of ref - out (V) from the kit's length shift, one draw of sigma_L per instance:
    shift[role] is out's move with every instance of that role sigma_L longer, so n equal
    instances give shift/sqrt(n) each. Both sides alike."""
    per_side = math.hypot(*(shift[role] / math.sqrt(devices[role]["count"]) for role in ("follower", "sink")))
    return math.sqrt(2) * per_side


def forward_gain_dc(stage, coil):
    """The forward gain A at DC: (gm1 - 1/Rf) over the conductance at out, Rf's included,
    RD and the coil's R in series."""
    return (stage.gm1 - 1 / stage.rf) / (stage.go + 1 / stage.rf + 1 / (stage.rd + coil.r))


def loop_gain_dc(stage, coil):
    """The loop gain T0 as the loop bench reads it, the loop broken between Rf's end and the
    gate: gm1 over the conductance at out, Rf in series with the gate's own conductance gin (the
    clamp and the sink) loading it, times the share of Rf's current that gin turns back into
    gate voltage. With gin = 0, Rf ends in an open gate and T0 = gm1/(go + 1/(RD + R))."""
    r_in = math.inf if stage.gin <= 0 else 1 / stage.gin
    if math.isinf(r_in):
        return stage.gm1 / (stage.go + 1 / (stage.rd + coil.r))
    g_out = stage.go + 1 / (stage.rd + coil.r) + 1 / (stage.rf + r_in)
    return stage.gm1 / g_out * r_in / (stage.rf + r_in)


# --- changes on the command line ---------------------------------------------------------

# --scale NAME=FACTOR: which block's parameter NAME is (both sides where a block has two)
SCALABLE = {**{field.name: "stage" for field in dataclasses.fields(Stage)},
            **{field.name: "follower" for field in dataclasses.fields(Follower)},
            **{field.name: "vcas" for field in dataclasses.fields(Vcas)},
            "l": "coil", "rcoil": "coil", "cox": "coil", "cj": "photodiode", "rs": "photodiode", "cpad": "photodiode"}


def changed(circuit, scales=(), coil_nh=None, photodiode_ff=None):
    """The circuit with named parameters changed, the blocks not re-run: each (name, factor)
    in scales; the coil's L set to coil_nh with R following it at the same Q; Cj set to
    photodiode_ff."""
    for name, factor in scales:
        if name not in SCALABLE:
            raise ModelError(f"--scale {name}: no such parameter (one of {', '.join(sorted(SCALABLE))})")
        block = SCALABLE[name]
        if block in ("stage", "follower"):
            blocks = {side: dataclasses.replace(value, **{name: getattr(value, name) * factor})
                      for side, value in getattr(circuit, block).items()}
            circuit = dataclasses.replace(circuit, **{block: blocks})
        else:
            field = "r" if name == "rcoil" else name
            value = getattr(circuit, block)
            circuit = dataclasses.replace(circuit, **{block: dataclasses.replace(value, **{field: getattr(value, field) * factor})})
    if coil_nh is not None:
        coil = circuit.coil
        circuit = dataclasses.replace(circuit, coil=dataclasses.replace(coil, l=coil_nh * 1e-9, r=coil.r * coil_nh * 1e-9 / coil.l))
    if photodiode_ff is not None:
        circuit = dataclasses.replace(circuit, photodiode=dataclasses.replace(circuit.photodiode, cj=photodiode_ff * 1e-15))
    return circuit


def scale_argument(text):
    name, _, factor = text.partition("=")
    try:
        return name.strip(), float(factor)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not NAME=FACTOR: {text!r}") from None


# --- the run -----------------------------------------------------------------------------

OP_NETS = ["in_m", "out_m", "lx_m", "in_d", "out_d", "lx_d", "vcas", "vbp", "vrb", "vbn", "vk", "vcl"]


def core_include(cells_text, ports=CORE_PORTS, held=CORE_HELD):
    """The subcircuit core: tia_core with the model's ports, each further port of tia_core held
    at its net. tia_core's ports in the run's netlist must be exactly `ports`."""
    found, _ = subcircuit(cells_text, "tia_core")
    if [port.lower() for port in found] != ports:
        raise ModelError(f"tia_core's ports are {' '.join(found)}, the model expects {' '.join(ports)}")
    extra = [port for port in ports if port not in MODEL_PORTS]
    if sorted(extra) != sorted(held):
        raise ModelError(f"tia_core's ports {' '.join(extra) or '(none)'} beyond the model's are not all held")
    nets = [held.get(port, port) for port in ports]
    return "\n".join([f".subckt core {' '.join(MODEL_PORTS)}", f"xcore {' '.join(nets)} tia_core", ".ends core"]) + "\n"


def ports_include(op, dummy_input):
    """The block decks' .params: the ports' operating point, and the dummy input's capacitor."""
    lines = ["* operating point of the ports, written by python -m roapeak.model"]
    lines += [f".param v_{net}={op[net]:.10g}" for net in OP_NETS]
    words = dummy_input.split()
    lines += [".subckt dummy_input in_d vss", " ".join(["xcin_d"] + words[1:]), ".ends dummy_input"]
    return "\n".join(lines) + "\n"


def offset_deck(samples, op, header, cells):
    """Followers and bias, `samples` copies, each with its own mismatch draw."""
    lines = ["roapeak model offset samples", f'.include "{header}"', f'.include "{cells}"',
             "vdd vdd 0 {vdd}", f"vin_m in_m 0 {op['out_m']:.10g}", f"vin_d in_d 0 {op['out_d']:.10g}"]
    for k in range(1, samples + 1):
        lines += [f"xbias_{k} vdd 0 vcas_{k} vrb_{k} vbn_{k} vbp_{k} bias",
                  f"xbuf_m_{k} in_m out_{k} vrb_{k} vbn_{k} vdd 0 sf_buffer",
                  f"xbuf_d_{k} in_d ref_{k} vrb_{k} vbn_{k} vdd 0 sf_buffer"]
    lines += [".control", "op"]
    for k in range(1, samples + 1):
        lines.append(f"print v(out_{k}) v(ref_{k}) v(vbn_{k}) {'>' if k == 1 else '>>'} offset.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def length_deck(op, header, cells, longer):
    """One follower and its copies with the follower's or the sink's length sigma_L longer, on
    the nominal corner and one bias."""
    lines = ["roapeak model length shift", f'.include "{header}"', f'.include "{cells}"', f'.include "{longer}"',
             "vdd vdd 0 {vdd}", f"vin in 0 {op['out_m']:.10g}", "xbias vdd 0 vcas vrb vbn vbp bias",
             "xnominal in out_nominal vrb vbn vdd 0 sf_buffer"]
    lines += [f"x{role} in out_{role} vrb vbn vdd 0 sf_buffer_{role}" for role in ROLES]
    lines += [".control", "op", "print v(out_nominal) " + " ".join(f"v(out_{role})" for role in ROLES) + " v(vbn) > length.txt",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ambient_include(amperes):
    """The op deck's .param of the ambient photocurrent into in_m."""
    return f"* ambient photocurrent into in_m, written by python -m roapeak.model\n.param i_ambient={amperes:.10g}\n"


def read_ambient(run_dir):
    """The ambient photocurrent (A) that the run folder's blocks were run at."""
    path = Path(run_dir) / "ambient.spice"
    if not path.is_file():
        raise ModelError(f"{path}: no such file (the ambient current of the block runs)")
    values = [line.split("=", 1)[1] for line in logical_lines(path.read_text()) if line.lower().startswith(".param i_ambient=")]
    if len(values) != 1:
        raise ModelError(f"{path}: {len(values)} values of i_ambient, not one")
    return spice_number(values[0])


def with_ambient(text, amperes):
    """The ac bench's text with its photocurrent source carrying `amperes` of DC."""
    pattern = re.compile(r"^(iph\s+0\s+pd\s+dc\s+)\S+(\s+ac\s+1\s*)$", re.I | re.M)
    found = len(pattern.findall(text))
    if found != 1:
        raise ModelError(f"the ac bench has {found} lines 'iph 0 pd dc ... ac 1', not one")
    return pattern.sub(lambda match: f"{match.group(1)}{amperes:.10g}{match.group(2)}", text)


def simulate(run_dir, files, samples, ambient=0.0):
    """Every block run the model needs, and the full-circuit ac, in the run folder, with
    `ambient` amperes of DC photocurrent into in_m."""
    run_dir = Path(run_dir)
    _, dummy_input = top_level((ROOT / "spice" / "roapeak.spice").read_text())
    files = dict(files, **{"ambient.spice": run_dir / "ambient.spice"})
    files["ambient.spice"].write_text(ambient_include(ambient))

    # tia_core at the model's ports
    files = dict(files, **{"core.spice": run_dir / "core.spice"})
    files["core.spice"].write_text(core_include(Path(files["cells.spice"]).read_text()))

    # operating point of the ports and the bias rails
    ngspice(prepare_deck(ROOT / "benches" / "model_op.sp", run_dir, files), run_dir, who="model")
    values = printed_values(run_dir / "op.txt", [f"v({net})" for net in OP_NETS])
    op = {net: values[f"v({net})"] for net in OP_NETS}
    files = dict(files, **{"ports.spice": run_dir / "ports.spice"})
    files["ports.spice"].write_text(ports_include(op, dummy_input))

    # stages, followers, the bias at vcas
    for deck in ("model_stage.sp", "model_follower.sp", "model_bias.sp", "model_alc.sp"):
        ngspice(prepare_deck(ROOT / "benches" / deck, run_dir, files), run_dir, who="model")

    # followers' offset over the short mismatch run
    header = Path(files["header.spice"]).read_text()
    (run_dir / "header_mismatch.spice").write_text(mismatch_header(header, OFFSET_SEED))
    (run_dir / "model_offset.sp").write_text(offset_deck(samples, op, run_dir / "header_mismatch.spice", files["cells.spice"]))
    ngspice(run_dir / "model_offset.sp", run_dir, who="model")

    # the follower's and the sink's length sigma_L longer, for the offset's closed form
    cells = Path(files["cells.spice"]).read_text()
    sigma_l = kit_mismatch(header, "dl")
    (run_dir / "longer.spice").write_text("".join(lengthened(cells, role, sigma_l) for role in ROLES))
    (run_dir / "model_length.sp").write_text(length_deck(op, files["header.spice"], files["cells.spice"], run_dir / "longer.spice"))
    ngspice(run_dir / "model_length.sp", run_dir, who="model")

    # the transistors' own response: the ac bench as it stands, at the same ambient current
    deck = prepare_deck(ROOT / "benches" / "ac.sp", run_dir, files, name="model_circuit_ac.sp",
                        add_includes=("header.spice", "cells.spice"))
    deck.write_text(with_ambient(deck.read_text(), ambient))
    ngspice(deck, run_dir, who="model")
    shutil.move(run_dir / "ac.data", run_dir / "circuit_ac.data")


def length_shifts(run_dir):
    """out's move (V) with every follower or every sink instance sigma_L longer."""
    values = printed_values(Path(run_dir) / "length.txt", ["v(out_nominal)", "v(vbn)"] + [f"v(out_{role})" for role in ROLES])
    if values["v(vbn)"] < 0.2:
        raise ModelError("length run: the bias did not start (vbn below 0.2 V)")
    return {role: values[f"v(out_{role})"] - values["v(out_nominal)"] for role in ROLES}


def offsets(run_dir, samples):
    """ref - out (V) of each mismatch sample."""
    names = [f"v({net}_{k})" for k in range(1, samples + 1) for net in ("out", "ref", "vbn")]
    values = printed_values(Path(run_dir) / "offset.txt", names)
    dead = [k for k in range(1, samples + 1) if values[f"v(vbn_{k})"] < 0.2]
    if dead:
        raise ModelError(f"offset run: the bias of samples {dead} did not start (vbn below 0.2 V)")
    return [values[f"v(ref_{k})"] - values[f"v(out_{k})"] for k in range(1, samples + 1)]


# --- figures -----------------------------------------------------------------------------

def sweep(start_hz, stop_hz, per_decade=100):
    """Both ends and the points 10^(k/per_decade) between them."""
    first, last = math.ceil(per_decade * math.log10(start_hz)), math.floor(per_decade * math.log10(stop_hz))
    inner = 10.0 ** (np.arange(first, last + 1) / per_decade)
    inner = inner[(inner > start_hz * (1 + 1e-9)) & (inner < stop_hz * (1 - 1e-9))]
    return np.concatenate([[start_hz], inner, [stop_hz]])


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("no value to pick from")
    return max(values, key=abs)


def bandwidth_error_pct(model_ghz, circuit_ghz):
    """|model - circuit| as a percentage of the circuit's bandwidth."""
    if not circuit_ghz > 0:
        raise ModelError(f"the circuit's bandwidth is {circuit_ghz} GHz")
    return 100 * abs(model_ghz - circuit_ghz) / circuit_ghz


def largest_db_error(f, z_model, z_circuit, band=SHAPE_BAND_HZ):
    """The largest |20 log |z_model| - 20 log |z_circuit|| between the band's edges, and its frequency."""
    f = np.asarray(f, float)
    keep = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    if not keep.any():
        raise ModelError(f"no frequency between {band[0]:.3g} and {band[1]:.3g} Hz")
    error = np.abs(20 * np.log10(np.abs(z_model[keep])) - 20 * np.log10(np.abs(z_circuit[keep])))
    worst = int(np.argmax(error))
    return float(error[worst]), float(f[keep][worst])


def noise_share(f, part, total, band=NOISE_BAND_HZ):
    """A part's share of the output noise power over the band."""
    f = np.asarray(f, float)
    keep = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    return float(np.trapezoid(part[keep], f[keep]) / np.trapezoid(total[keep], f[keep]))


def density_points(f, density, per_decade=(1, 2, 5)):
    """(frequency, density) at 1-2-5 points of each decade that the sweep covers."""
    points = []
    for decade in range(int(math.floor(math.log10(f[0]))), int(math.ceil(math.log10(f[-1]))) + 1):
        for step in per_decade:
            at = step * 10.0 ** decade
            if f[0] * (1 - 1e-6) <= at <= f[-1] * (1 + 1e-6):
                points.append((at, float(np.interp(math.log10(at), np.log10(f), density))))
    return points


def parameter_figures(circuit):
    """The main side's named parameters as figures, in the units that their names carry."""
    stage, follower, coil, vcas = circuit.stage["m"], circuit.follower["m"], circuit.coil, circuit.vcas
    return {
        "gm1_ms": stage.gm1 * 1e3, "gs_ms": stage.gs * 1e3, "fx_ghz": 1e-9 / (2 * math.pi * stage.tau_x),
        "fz_ghz": 1e-9 / (2 * math.pi * stage.tau_z),
        "cin_ff": stage.cin * 1e15, "cio_ff": stage.cio * 1e15, "cfb_ff": stage.cfb * 1e15,
        "cm_ff": stage.gm1 * stage.tau_g * 1e15, "cout_ff": stage.cout * 1e15, "clx_ff": stage.clx * 1e15, "go_us": stage.go * 1e6,
        "gohf_us": stage.ko * (2 * math.pi * POLE_HZ) ** 2 * 1e6, "gin_us": stage.gin * 1e6,
        "fm_ghz": 1e-9 / (2 * math.pi * stage.tau_m),
        "rd_ohm": stage.rd, "rf_ohm": stage.rf, "a0": forward_gain_dc(stage, coil), "t0": loop_gain_dc(stage, coil),
        "l_nh": coil.l * 1e9, "rcoil_ohm": coil.r, "cox_ff": coil.cox * 1e15,
        "cj_ff": circuit.photodiode.cj * 1e15, "cd_ff": circuit.c_dummy * 1e15,
        "gsf": follower.gsf, "kcc": follower.kcc, "follower_gain": follower.gsf * follower.kcc,
        "cc_ff": follower.cc * 1e15, "cg_ff": follower.cg * 1e15, "cf_ff": follower.cf * 1e15, "gf_us": follower.gf * 1e6,
        "gfneg_us": follower.kf * (2 * math.pi * POLE_HZ) ** 2 * 1e6,
        "rb_kohm": follower.rb * 1e-3, "fsf_ghz": follower.f_pole * 1e-9, "gsink": follower.sink_gain,
        "gvo_ms": stage.gvo * 1e3, "cvo_ff": stage.cvo * 1e15, "cov_ff": stage.cov * 1e15, "cvi_ff": stage.cvi * 1e15,
        "civ_ff": stage.civ * 1e15, "gcas_ms": vcas.g_bias * 1e3, "ccas_ff": vcas.c_bias * 1e15,
        "ggates_us": vcas.g_gates * 1e6, "cgates_ff": vcas.c_gates * 1e15,
        "rl_kohm": circuit.alc["m"].rl * 1e-3, "cl_pf": circuit.alc["m"].cl * 1e12, "ca_ff": circuit.alc["m"].ca * 1e15,
        "sink_ua": circuit.sink.current * 1e6, "sink_gm_ms": circuit.sink.gm * 1e3,
    }


def model(circuit, temperature, offset=None, mismatch=None, circuit_ac=None):
    """The model's figures and curves; with mismatch (the kit's A_VT, sf_buffer's devices and
    the length run's shifts) the offset's closed form; with circuit_ac (frequencies, Zt of the
    transistors) also its errors against them."""
    f = sweep(*RESPONSE_HZ)
    zt = transimpedance(f, circuit)
    figures = ac_figures(f, zt)

    # noise of ref - out, integrated and referred to the midband transimpedance
    f_noise = sweep(NOISE_BAND_HZ[0], DENSITY_TOP_HZ)
    parts = output_noise(f_noise, circuit, temperature)
    total = sum(parts.values())
    in_band = f_noise <= NOISE_BAND_HZ[1] * 1.001
    figures["in_rms_na"] = input_noise_na(f_noise[in_band], np.sqrt(total[in_band]), 10 ** (figures["zt_db"] / 20))
    stage = circuit.stage["m"]
    figures["gamma"] = stage.noise_white / (4 * BOLTZMANN * temperature * (stage.gm1 + stage.gs))
    figures["flicker_mhz"] = stage.flicker_hz * 1e-6
    figures["sink_gamma"] = circuit.sink.noise_white / (4 * BOLTZMANN * temperature * circuit.sink.gm)
    figures["sink_flicker_mhz"] = circuit.sink.flicker_hz * 1e-6

    if offset is not None:
        figures["offset_mv"] = largest_magnitude(offset) * 1e3
        figures["offset_sigma_mv"] = float(np.std(offset, ddof=1)) * 1e3
    if mismatch is not None:
        vt = offset_sigma_vt(circuit, mismatch["avt"], mismatch["devices"])
        length = offset_sigma_length(mismatch["shift"], mismatch["devices"])
        figures.update({"offset_vt_mv": vt * 1e3, "offset_length_mv": length * 1e3, "offset_form_mv": math.hypot(vt, length) * 1e3})
    if circuit_ac is not None:
        f_circuit, z_circuit = circuit_ac
        reference = ac_figures(f_circuit, z_circuit)
        shape_db, shape_hz = largest_db_error(f_circuit, transimpedance(f_circuit, circuit), z_circuit)
        figures.update({"circuit_bw_ghz": reference["bw_ghz"], "circuit_zt_db": reference["zt_db"],
                        "circuit_peaking_db": reference["peaking_db"],
                        "bw_error_pct": bandwidth_error_pct(figures["bw_ghz"], reference["bw_ghz"]),
                        "peaking_error_db": figures["peaking_db"] - reference["peaking_db"],
                        "shape_error_db": shape_db, "shape_error_ghz": shape_hz / 1e9})
    curves = {"f_noise": f_noise, "input_density": np.sqrt(total) / np.abs(transimpedance(f_noise, circuit)),
              "noise_shares": {name: noise_share(f_noise, part, total) for name, part in parts.items()},
              "offsets": offset}
    return figures, curves


def circuit_response(path):
    """Frequencies and Zt of an ac bench's ac.data."""
    table = read_table(path, ["real(z)", "imag(z)"])
    return table["frequency"], table["real(z)"] + 1j * table["imag(z)"]


def corner_temperature(run_dir, no_sim):
    """The corner's temperature (Celsius): $SIGNOFF_TEMP, or with no_sim the run folder's
    header, which must agree with $SIGNOFF_TEMP where both are given."""
    given = os.environ.get("SIGNOFF_TEMP")
    if given is not None:
        try:
            given = float(given)
        except ValueError:
            raise ModelError(f"$SIGNOFF_TEMP is not a number: {given!r}") from None
    if not no_sim:
        if given is None:
            raise ModelError("$SIGNOFF_TEMP is not set: the resistors' thermal noise needs the corner's temperature")
        return given
    header = Path(run_dir) / "header.spice"
    if given is None:
        return header_temperature(header)
    if header.is_file() and header_temperature(header) != given:
        raise ModelError(f"$SIGNOFF_TEMP {given:g} C and {header} at {header_temperature(header):g} C are different corners")
    return given


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roapeak.model", description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES, help="mismatch samples of the offset run")
    parser.add_argument("--density", action="store_true", help="also list the input-referred noise density")
    parser.add_argument("--no-sim", action="store_true", help="read the runs already in the folder")
    parser.add_argument("--ambient-ua", type=float, help="DC photocurrent into in_m, which the sink MKM "
                                                         "carries (default 0; not with --no-sim)")
    parser.add_argument("--scale", type=scale_argument, action="append", default=[], metavar="NAME=FACTOR",
                        help="scale a named parameter, the blocks not re-run (e.g. rf=1.1)")
    parser.add_argument("--coil-nh", type=float, help="the coils' inductance, R following at the same Q")
    parser.add_argument("--photodiode-ff", type=float, help="the photodiode's junction capacitance")
    parser.add_argument("--circuit", help="ac.data of the transistors to compare with (default: the run's own, "
                                          "unless a parameter is changed)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise ModelError("no run folder: give --dir or run as a signoff command bench")
        if args.samples < 2:
            raise ModelError("the offset run needs two samples or more")
        if args.ambient_ua is not None and args.no_sim:
            raise ModelError("--ambient-ua sets the block runs' operating point, so it needs them run (not --no-sim)")
        if args.ambient_ua is not None and not 0 <= args.ambient_ua <= 1e3:
            raise ModelError(f"--ambient-ua {args.ambient_ua:g}: not a photocurrent from 0 to 1000 uA")
        run_dir = Path(args.dir)
        temperature = corner_temperature(run_dir, args.no_sim) + 273.15
        if not args.no_sim:
            simulate(run_dir, run_files(), args.samples, (args.ambient_ua or 0.0) * 1e-6)
        ambient = read_ambient(run_dir)
        circuit = read_circuit(run_dir, temperature)
        is_changed = bool(args.scale) or args.coil_nh is not None or args.photodiode_ff is not None
        circuit = changed(circuit, args.scale, args.coil_nh, args.photodiode_ff)
        if args.circuit:
            circuit_ac = circuit_response(args.circuit)
        elif not is_changed:
            circuit_ac = circuit_response(run_dir / "circuit_ac.data")
        else:
            circuit_ac = None
        offset = None if is_changed else offsets(run_dir, args.samples)
        mismatch = None
        if not is_changed:
            mismatch = {"avt": kit_mismatch((run_dir / "header.spice").read_text(), "delvto"),
                        "devices": follower_devices((run_dir / "cells.spice").read_text()), "shift": length_shifts(run_dir)}
        figures, curves = model(circuit, temperature, offset, mismatch, circuit_ac)
    except (MeasureError, OSError) as error:
        print(f"roapeak.model: error: {error}", file=sys.stderr)
        return 1
    if args.density:
        print("# input-referred noise density of ref - out, from the model's closed forms")
        for at, value in density_points(curves["f_noise"], curves["input_density"]):
            print(f"# density {at:10.4g} Hz  {value * 1e12:8.3f} pA/sqrt(Hz)")
    print(f"# ambient photocurrent into in_m: {ambient * 1e6:.4g} uA; the sink MKM carries {circuit.sink.current * 1e6:.4g} uA"
          f" at gm {circuit.sink.gm * 1e3:.4g} mS")
    print("# shares of the output noise power, 10 kHz to 1 GHz: "
          + ", ".join(f"{name} {100 * share:.1f}%" for name, share in curves["noise_shares"].items()))
    dummy = parameter_figures(dataclasses.replace(circuit, stage={"m": circuit.stage["d"]}, follower={"m": circuit.follower["d"]}))
    print("# dummy side: " + ", ".join(f"{name} {dummy[name]:.4g}" for name in
                                       ("gm1_ms", "cin_ff", "cout_ff", "clx_ff", "rd_ohm", "rf_ohm", "gsf", "kcc", "rb_kohm")))
    if curves["offsets"] is not None:
        offset = np.array(curves["offsets"]) * 1e3
        print(f"# offset of ref - out over {len(offset)} samples: mean {offset.mean():+.3f} mV, sigma {offset.std(ddof=1):.3f} mV,"
              f" from {offset.min():+.3f} to {offset.max():+.3f} mV")
        if len(offset) <= 20:
            print("# offsets (mV): " + " ".join(f"{value:+.3f}" for value in offset))
    for name, value in {**parameter_figures(circuit), **figures}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
