"""Tests of the roapeak model's closed forms, its readers and its frozen block results."""

import dataclasses
import math
import shutil

import numpy as np
import pytest

from roapeak import model, spice
from roapeak.measure import MeasureError
from roapeak.model import AlcInput, Clamp, Coil, Follower, ModelError, Photodiode, Sink, Stage, Vcas

CASE = model.ROOT / "tests" / "cases" / "model_tt"
T = 300.15
KT4 = 4 * model.BOLTZMANN * T


def stage(**changes):
    """A stage with round numbers: A = 9 at DC into a 0.5556 mS load."""
    values = dict(gm1=10e-3, tau_x=20e-12, tau_z=0.0, gs=2e-3, cin=200e-15, gin=0.0, tau_m=20e-12, cio=4e-15, cfb=2e-15,
                  cout=120e-15, clx=5e-15, go=0.1e-3, ko=0.0, rd=800.0, rf=3000.0, tau_g=4e-12, noise_white=3e-22, flicker_hz=5e6,
                  gvo=1.25e-3, cvo=35e-15, cov=90e-15, cvi=50e-15, civ=120e-15)
    values.update(changes)
    return Stage(**values)


def follower(**changes):
    values = dict(gsf=0.85, kcc=0.96, cc=1e-12, cg=40e-15, rb=77e3, f_pole=5e9, cf=38e-15, gf=12e-6, kf=6e-25,
                  sink_gain=0.4)
    values.update(changes)
    return Follower(**values)


def vcas(**changes):
    values = dict(g_bias=1e-3, c_bias=450e-15, g_gates=-60e-6, c_gates=230e-15)
    values.update(changes)
    return Vcas(**values)


NO_ALC = AlcInput(rl=1e30, cl=1e-30, ca=0.0)


def alc(**changes):
    values = dict(rl=48e3, cl=1.08e-12, ca=0.75e-15)
    values.update(changes)
    return AlcInput(**values)


def circuit(**changes):
    values = dict(stage={"m": stage(), "d": stage()}, follower={"m": follower(), "d": follower()}, vcas=vcas(),
                  alc={"m": NO_ALC, "d": NO_ALC}, sink=Sink(current=0.26e-6, gm=7.4e-6, noise_white=8.3e-26, flicker_hz=25e3),
                  clamp={"m": Clamp(noise_white=1.3e-25, flicker_hz=0.4e6), "d": Clamp(noise_white=1.3e-25, flicker_hz=0.4e6)},
                  coil=Coil(l=57e-9, r=45.0, cox=65e-15), photodiode=Photodiode(cj=250e-15, rs=50.0, cpad=50e-15),
                  c_dummy=300e-15, c_wire={"out_m": 5e-15, "out_d": 5e-15, "lx_m": 10e-15, "lx_d": 10e-15, "vcas": 20e-15},
                  follower_noise_white=8e-18, follower_flicker_hz=3e6)
    values.update(changes)
    return model.Circuit(**values)


# --- closed forms against hand-solved cases ------------------------------------------------

def test_single_pole_stage_known_answer():
    # Rf 2 kohm, gm 10 mS, no feedthrough, a load of 0.5556 mS: A = (gm - 1/Rf)/(G_L + 1/Rf) = 9,
    # so Zt = -Rf A/(1 + A) = -1800 ohm with its corner at (1 + A)/(2 pi Rf Cin) = 1.5915 GHz
    print("single-pole stage: Zt(0) = -1800 ohm, corner 1.5915 GHz")
    plain = stage(gm1=10e-3, rf=2000.0, tau_x=0.0, tau_m=0.0, cio=0.0, cfb=0.0, cin=500e-15)
    load = (10e-3 - 0.5e-3) / 9 - 0.5e-3
    f = np.array([1e3, 1.5915494e9])
    h_in = model.stage_responses(2j * math.pi * f, plain, 0.0, load)[0]
    assert h_in[0] == pytest.approx(-1800.0, rel=1e-6)
    assert abs(h_in[1]) == pytest.approx(1800.0 / math.sqrt(2), rel=1e-5)
    assert math.degrees(np.angle(h_in[1])) == pytest.approx(180 - 45, abs=0.01)


def nodal_solution(s, part, y_source, y_load, i_in, i_out):
    """(v_in, v_out) of the two-node equations solved as a matrix, for comparison with Cramer's rule."""
    gm = part.gm1 * (1 - s * part.tau_z) / (1 + s * part.tau_x)
    gf = 1 / part.rf + s * part.cio
    miller = part.gm1 * part.tau_g
    y_in = part.gin + s * (part.cin - miller + part.cfb) + s * miller / (1 + s * part.tau_m) + y_source
    matrix = np.array([[y_in + gf, -gf], [gm - gf, y_load + gf]])
    return np.linalg.solve(matrix, [i_in, i_out])


@pytest.mark.parametrize("f_hz", [1e6, 1e9, 3e9])
def test_stage_responses_against_the_nodal_equations(f_hz):
    s = 2j * math.pi * f_hz
    part, y_source, y_load = stage(tau_z=4e-12, gin=10e-6, tau_m=17e-12), s * 300e-15, 1.5e-3 + s * 150e-15
    h_in, h_out, g_in, g_out = model.stage_responses(s, part, y_source, y_load)
    assert (g_in, h_in) == pytest.approx(nodal_solution(s, part, y_source, y_load, 1.0, 0.0), rel=1e-12)
    assert (g_out, h_out) == pytest.approx(nodal_solution(s, part, y_source, y_load, 0.0, 1.0), rel=1e-12)
    # a drain current at x: i at out and s tau_g i at in
    both = nodal_solution(s, part, y_source, y_load, s * part.tau_g, 1.0)[1]
    assert h_out + s * part.tau_g * h_in == pytest.approx(both, rel=1e-12)


def test_miller_part_through_the_cascode_pole_known_answer():
    # at omega tau_x = 1, s Cm / (1 + s tau_x) = omega Cm (1 + j) / 2: a loss of omega Cm / 2
    # beside omega (Cin - Cm/2 + Cfb); Cm = 10 mS x 4 ps = 40 fF, 20 ps gives 7.958 GHz
    part = stage()
    omega = 1 / part.tau_x
    y = model.input_admittance(1j * omega, part, 0.0)
    assert y.real == pytest.approx(omega * 40e-15 / 2, rel=1e-9)
    assert y.imag / omega == pytest.approx(200e-15 - 20e-15 + 2e-15, rel=1e-9)
    # far below the pole it is Cin + Cfb
    assert model.input_admittance(2j * math.pi * 1e6, part, 0.0).imag / (2 * math.pi * 1e6) == pytest.approx(202e-15, rel=1e-6)


def five_node_solution(f, whole, side, into_in, into_out):
    """ref - out for currents into one side's in and out, from the nodal equations of in_m,
    out_m, in_d, out_d and vcas solved as a matrix, for comparison with the model's elimination."""
    s = 2j * math.pi * f
    nodes = {"in_m": 0, "out_m": 1, "in_d": 2, "out_d": 3, "vcas": 4}
    matrix = np.zeros((5, 5), complex)
    source = model.sources(s, whole)
    for name in ("m", "d"):
        part, buffer = whole.stage[name], whole.follower[name]
        i, o, c = nodes[f"in_{name}"], nodes[f"out_{name}"], nodes["vcas"]
        gf = 1 / part.rf + s * part.cio
        y_load = model.load_admittance(s, part, whole.coil, buffer, whole.alc[name], whole.c_wire[f"out_{name}"],
                                       whole.c_wire[f"lx_{name}"])
        matrix[i, i] = model.input_admittance(s, part, source[name]) + gf
        matrix[i, o] = -gf
        matrix[o, i] = part.gm1 * (1 - s * part.tau_z) / (1 + s * part.tau_x) - gf
        matrix[o, o] = y_load + gf
        matrix[o, c] = part.gvo + s * part.cvo
        matrix[i, c] = -s * part.cvi
        matrix[c, i] = s * part.civ / (1 + s * part.tau_x)
        matrix[c, o] = -s * part.cov
    rail = whole.vcas
    matrix[4, 4] = rail.g_bias + rail.g_gates + s * (rail.c_bias + rail.c_gates + whole.c_wire["vcas"])
    currents = np.zeros(5, complex)
    currents[nodes[f"in_{side}"]], currents[nodes[f"out_{side}"]] = into_in, into_out
    v = np.linalg.solve(matrix, currents)
    follower = {name: model.follower_response(s, whole.follower[name]) for name in ("m", "d")}
    return follower["d"] * v[3] - follower["m"] * v[1]


@pytest.mark.parametrize("f_hz", [1e6, 1e9, 2.5e9])
@pytest.mark.parametrize("side, into_in, into_out", [("m", 1.0, 0.0), ("m", 1.0, -1.0), ("d", 0.0, 1.0), ("d", 0.3, 1.0)])
def test_vcas_node_against_the_nodal_equations(f_hz, side, into_in, into_out):
    whole = circuit(stage={"m": stage(tau_z=4e-12, ko=1e-26), "d": stage(gm1=11e-3, cov=80e-15, gvo=1e-3)},
                    alc={"m": alc(), "d": alc(rl=50e3)})
    f = np.array([f_hz])
    sides, y_vcas = model.responses(f, whole)
    got = model.to_output(sides, y_vcas, side, into_in, into_out)[0]
    assert got == pytest.approx(five_node_solution(f_hz, whole, side, into_in, into_out), rel=1e-9)


def test_vcas_held_still_leaves_the_dummy_out():
    # with the bias a short at vcas, ref - out is the main stage alone: -H_F h_in (Norton share)
    held = circuit(vcas=vcas(c_bias=1.0))
    f = np.array([1e8, 1.5e9])
    s = 2j * math.pi * f
    sides, _ = model.responses(f, held)
    _, passed = model.photodiode_branch(s, held.photodiode)
    expected = -sides["m"]["follower"] * sides["m"]["h_in"] * passed
    assert model.transimpedance(f, held) == pytest.approx(expected, rel=1e-6)
    # free, vcas lifts the response near the peak by 0.05 dB: out_m's swing through Cov reaches both outs
    lift = 20 * np.log10(abs(model.transimpedance(f, circuit())[1]) / abs(expected[1]))
    assert lift == pytest.approx(0.045, abs=0.01)


def test_shunt_peaked_load_known_answer():
    # nothing at out but RD in series with the coil: 1/Y_L = RD + R + sL
    part, buffer = stage(go=0.0, cout=0.0, clx=0.0), follower(gf=0.0, cf=0.0, kf=0.0)
    coil = Coil(l=57e-9, r=45.0, cox=0.0)
    s = 2j * math.pi * np.array([10e3, 1e9])
    load = model.load_admittance(s, part, coil, buffer, NO_ALC, 0.0, 0.0)
    assert 1 / load == pytest.approx(800.0 + 45.0 + s * 57e-9, rel=1e-12)

    # half of Cox at lx: 40 fF of oxide and 10 fF of wire give C = 30 fF beside L, which
    # resonate at 3.851 GHz, where lx opens
    coil = Coil(l=57e-9, r=0.0, cox=40e-15)
    omega = 2 * math.pi * 1e9
    z = model.lx_impedance(1j * omega, part, coil, 10e-15)
    assert z == pytest.approx(1j * omega * 57e-9 / (1 - omega ** 2 * 57e-9 * 30e-15), rel=1e-12)
    resonance = 1 / (2 * math.pi * math.sqrt(57e-9 * 30e-15))
    assert resonance == pytest.approx(3.851e9, rel=1e-3)
    near = [abs(model.lx_impedance(2j * math.pi * f, part, coil, 10e-15)) for f in (0.9 * resonance, resonance * (1 + 1e-9))]
    assert near[1] > 1e3 * near[0]


def test_follower_response_known_answer():
    # tau = 77 kohm x 1.04 pF = 80.08 ns: -3 dB at 1.9875 MHz; 0.816 in midband; 5 GHz pole
    part = follower()
    corner = 1 / (2 * math.pi * 77e3 * 1.04e-12)
    s = 2j * math.pi * np.array([corner, 50e6, 5e9])
    h = model.follower_response(s, part)
    assert abs(h[0]) == pytest.approx(0.816 / math.sqrt(2), rel=2e-3)
    assert abs(h[1]) == pytest.approx(0.816, rel=2e-3)
    assert abs(h[2]) == pytest.approx(0.816 / math.sqrt(2), rel=2e-3)
    assert np.angle(h[0]) > 0 > np.angle(h[2])


def test_rb_noise_integrates_to_kt_over_c():
    # RB beside Cc + Cg: kT/(Cc + Cg) at the gate, times gsf^2 at the output
    part = follower()
    f = np.logspace(0, 12, 20001)
    power = np.trapezoid(model.rb_noise(f, part, T), f)
    assert power == pytest.approx(model.BOLTZMANN * T * part.gsf ** 2 / (part.cc + part.cg), rel=2e-3)


def test_rf_noise_referred_to_the_input():
    # at 5 MHz (above the coupling's corner, far below the stage's) Rf's noise at the input is
    # 4kT/Rf (gm1/(gm1 - 1/Rf))^2: its out end is fed back through the stage
    whole = circuit()
    f = np.array([5e6])
    parts = model.output_noise(f, whole, T)
    referred = parts["Rf m"] / np.abs(model.transimpedance(f, whole)) ** 2
    part = whole.stage["m"]
    assert referred[0] == pytest.approx(KT4 / part.rf * (part.gm1 / (part.gm1 - 1 / part.rf)) ** 2, rel=0.02)


def test_drain_noise_through_the_cascode_pole_known_answer():
    # without Cgd1 (tau_g = 0) the drain noise reaches out through M2 alone: at f = 1/(2 pi tau_x)
    # (7.958 GHz) the pole passes half of its power, and at 1/10 of it 1/1.01
    whole = circuit(stage={"m": stage(tau_g=0.0), "d": stage(tau_g=0.0)}, vcas=vcas(c_bias=1.0))
    part = whole.stage["m"]
    f = np.array([0.1, 1.0]) / (2 * math.pi * part.tau_x)
    s = 2j * math.pi * f
    sides, y_vcas = model.responses(f, whole)
    at_out = np.abs(model.to_output(sides, y_vcas, "m", 0, 1)) ** 2
    density = part.noise_white * (1 + part.flicker_hz / f) * part.gm1 / (part.gm1 + part.gs)
    got = model.output_noise(f, whole, T)["M1 m"]
    assert got == pytest.approx(density * at_out / np.array([1.01, 2.0]), rel=1e-9)
    assert np.abs(1 / (1 + s * part.tau_x)) ** 2 == pytest.approx([1 / 1.01, 0.5])


def three_node_drain_noise(f, whole, side, cgd1, cgs1, cx, gm2):
    """v_out per ampere into x of one stage whose x is a node of its own (in, x, out; vcas held):
    M1 (gm1) from x to ground, M2 (gm2) from out to x, Cgd1 from in to x, Cx at x."""
    s = 2j * math.pi * f
    part, buffer = whole.stage[side], whole.follower[side]
    gf = 1 / part.rf + s * part.cio
    y_load = model.load_admittance(s, part, whole.coil, buffer, whole.alc[side], whole.c_wire[f"out_{side}"],
                                   whole.c_wire[f"lx_{side}"])
    y_source = model.sources(s, whole)[side]
    matrix = np.array([[s * cgs1 + s * cgd1 + part.cfb * s + gf + y_source, -s * cgd1, -gf],
                       [part.gm1 - s * cgd1, gm2 + s * (cx + cgd1), 0],
                       [-gf, -gm2, y_load + gf]])
    return np.linalg.solve(matrix, [0, 1, 0])[2]


@pytest.mark.parametrize("f_hz", [100e6, 2e9, 3e9])
def test_drain_noise_against_a_stage_with_x_as_a_node(f_hz):
    print("drain noise of a stage with x a node: gm1 10 mS, gm2 12 mS, Cgd1 10 fF, Cx 230 fF, Cgs1 140 fF")
    gm1, gm2, cgd1, cx, cgs1 = 10e-3, 12e-3, 10e-15, 230e-15, 140e-15
    # the stage as the model reads it at its ports: tau_x = tau_m = (Cx + Cgd1)/gm2, tau_z = Cgd1/gm1,
    # tau_g = Cgd1/gm2, Cin = Cgs1 + Cgd1 (1 + gm1/gm2) with its Miller part, and no in-out feedthrough. Without the
    # cascode pole the model would read 6% high at 2 GHz and 14% at 3 GHz.
    part = stage(gm1=gm1, tau_x=(cx + cgd1) / gm2, tau_z=cgd1 / gm1, tau_m=(cx + cgd1) / gm2, tau_g=cgd1 / gm2,
                 cin=cgs1 + cgd1 * (1 + gm1 / gm2), cio=0.0)
    whole = circuit(stage={"m": part, "d": part}, vcas=vcas(c_bias=1.0))
    f = np.array([f_hz])
    exact = three_node_drain_noise(f_hz, whole, "m", cgd1, cgs1, cx, gm2)
    follower = model.follower_response(2j * math.pi * f, whole.follower["m"])
    expected = part.noise_white * (1 + part.flicker_hz / f) * part.gm1 / (part.gm1 + part.gs) * np.abs(follower * exact) ** 2
    assert model.output_noise(f, whole, T)["M1 m"] == pytest.approx(expected, rel=0.01)


def test_transimpedance_sign_and_midband():
    # light raises ref - out; midband Rf A/(1 + A) times the follower, A at DC from forward_gain_dc
    whole = circuit()
    z = model.transimpedance(np.array([50e6]), whole)[0]
    part = whole.stage["m"]
    a = model.forward_gain_dc(part, whole.coil)
    assert z.real > 0
    assert abs(z) == pytest.approx(part.rf * a / (1 + a) * 0.85 * 0.96, rel=0.02)


def test_forward_and_loop_gain_known_answer():
    # gm1 10 mS, go 0.1 mS, RD 800 + R 45 ohm, Rf 3 kohm: T0 = 10/(0.1 + 1.18343) = 7.7916 with
    # Rf ending in the open gate, A = (10 - 0.33333)/(0.1 + 0.33333 + 1.18343) = 5.9790 with it loading out
    part, coil = stage(), Coil(l=57e-9, r=45.0, cox=65e-15)
    assert model.loop_gain_dc(part, coil) == pytest.approx(7.7916, rel=1e-4)
    assert model.forward_gain_dc(part, coil) == pytest.approx(5.9790, rel=1e-4)


def test_loop_gain_with_input_conductance_known_answer():
    # the same stage with 20 uS at the gate (50 kohm): out sees 0.1 + 1.18343 + 1/53 mS =
    # 1.30230 mS, and 50/53 of Rf's current returns as gate voltage: T0 = 10/1.30230 * 50/53 = 7.2441
    part, coil = stage(gin=20e-6), Coil(l=57e-9, r=45.0, cox=65e-15)
    assert model.loop_gain_dc(part, coil) == pytest.approx(7.2441, rel=1e-4)
    assert model.loop_gain_dc(part, coil) < model.loop_gain_dc(stage(), coil)


DEVICES = {"follower": {"area": 52e-6 * 0.13e-6, "count": 1}, "sink": {"area": 26e-6 * 1e-6, "count": 1}}


def test_offset_sigma_vt_known_answer():
    # 3.9 mV um over 52 x 0.13 um2 (1.5 mV) times 0.85, and over 26 um2 (0.7649 mV) times 0.4:
    # 1.3112 mV a side, 1.8543 mV for ref - out
    assert model.offset_sigma_vt(circuit(), 3.9e-3, DEVICES) == pytest.approx(1.8543e-3, rel=1e-3)


@pytest.mark.parametrize("shift", [{"follower": 1.6e-3, "sink": -0.3e-3}, {"follower": -0.3e-3, "sink": 1.6e-3}])
def test_offset_sigma_length_known_answer(shift):
    # 1.6 and 0.3 mV a side (either sign, either device): 1.6279 mV, 2.3022 mV for ref - out
    assert model.offset_sigma_length(shift, DEVICES) == pytest.approx(2.3022e-3, rel=1e-4)
    # the follower as four instances, each its own length draw: 0.8 mV of it a side
    four = dict(DEVICES, follower={"area": DEVICES["follower"]["area"], "count": 4})
    assert model.offset_sigma_length({"follower": 1.6e-3, "sink": 0.0}, four) == pytest.approx(math.sqrt(2) * 0.8e-3, rel=1e-9)


# --- the frozen block results -----------------------------------------------------------------

@pytest.fixture(scope="module")
def frozen():
    return model.read_circuit(CASE, T, coil_file=CASE / "roapeak_coil.spice")


def test_frozen_parameters(frozen):
    print("named parameters from the frozen block results at tt")
    got = model.parameter_figures(frozen)
    known = {"gm1_ms": 16.2042, "gs_ms": 3.95455, "fx_ghz": 9.85402, "fz_ghz": 37.4503, "cin_ff": 222.809,
             "gin_us": 9.76411, "fm_ghz": 8.48782, "cio_ff": 3.67277, "cm_ff": 58.6550, "cout_ff": 114.607,
             "clx_ff": 2.67674, "go_us": 110.196, "gohf_us": 10.5131, "rd_ohm": 795.177, "rf_ohm": 3461.31,
             "l_nh": 57.1105, "cd_ff": 302.172, "gsf": 0.856084, "kcc": 0.962935, "cc_ff": 1002.56, "cg_ff": 39.7881,
             "gsink": 0.408245, "cf_ff": 37.1907, "gf_us": 12.0775, "gfneg_us": 24.6687, "rb_kohm": 76.7375,
             "fsf_ghz": 5.09759, "gvo_ms": 1.20675, "cvo_ff": 22.4930, "cov_ff": 75.1281, "cvi_ff": 40.2357,
             "civ_ff": 115.169, "gcas_ms": 0.841775, "ccas_ff": 495.080, "ggates_us": -51.4709, "cgates_ff": 201.617,
             "rl_kohm": 47.9199, "cl_pf": 1.07979, "ca_ff": 0.746699, "sink_ua": 0.258962, "sink_gm_ms": 0.00735665,
             "t0": 11.9646, "a0": 10.0126}
    for name, value in known.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


def test_frozen_model_output(frozen):
    print("model figures from the frozen block results: 68.22 dBohm, 1.806 GHz, 134.6 nA")
    figures, curves = model.model(frozen, T, offset=model.offsets(CASE, 8))
    known = {"zt_db": 68.2247, "bw_ghz": 1.80612, "fhp_mhz": 1.98086, "in_rms_na": 134.573,
             "offset_mv": 6.01665, "offset_sigma_mv": 3.34759, "sink_gamma": 0.671404}
    for name, value in known.items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name
    assert sum(curves["noise_shares"].values()) == pytest.approx(1.0, rel=1e-9)
    assert curves["noise_shares"]["Rf m"] == pytest.approx(0.2470, abs=1e-3)
    # the sink's 0.26 uA and the clamp's idle current, each under 1% of the noise power
    assert curves["noise_shares"]["sink"] == pytest.approx(0.0041, abs=2e-4)
    assert curves["noise_shares"]["clamp m"] == pytest.approx(0.0067, abs=2e-4)


def test_frozen_model_against_a_wider_circuit(frozen):
    # a circuit 5% wider: the model's bandwidth lies 4.76% below it
    f = model.sweep(10e3, 20e9)
    figures, _ = model.model(frozen, T, circuit_ac=(f, model.transimpedance(f / 1.05, frozen)))
    assert figures["circuit_bw_ghz"] == pytest.approx(1.05 * figures["bw_ghz"], rel=2e-3)
    assert figures["bw_error_pct"] == pytest.approx(100 * (1 - 1 / 1.05), abs=0.1)


def test_frozen_model_against_a_dip_in_the_circuit(frozen):
    # a circuit 0.5 dB lower around 1 GHz: the largest dB error is there
    f = model.sweep(10e3, 20e9)
    dip = 10 ** (-0.5 * np.exp(-np.log(f / 1e9) ** 2 / 0.01) / 20)
    figures, _ = model.model(frozen, T, circuit_ac=(f, model.transimpedance(f, frozen) * dip))
    assert figures["shape_error_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["shape_error_ghz"] == pytest.approx(1.0, rel=0.02)


def test_changed_parameters_without_rerunning(frozen):
    wider = model.changed(frozen, [("rf", 1.1)])
    assert wider.stage["m"].rf == pytest.approx(1.1 * frozen.stage["m"].rf)
    assert wider.stage["d"].rf == pytest.approx(1.1 * frozen.stage["d"].rf)
    coil = model.changed(frozen, coil_nh=40).coil
    assert coil.l == pytest.approx(40e-9)
    assert coil.r / coil.l == pytest.approx(frozen.coil.r / frozen.coil.l)
    assert model.changed(frozen, photodiode_ff=200).photodiode.cj == pytest.approx(200e-15)
    # a larger Rf gives more transimpedance and less bandwidth
    before, _ = model.model(frozen, T)
    after, _ = model.model(wider, T)
    assert after["zt_db"] > before["zt_db"] + 0.7
    assert after["bw_ghz"] < before["bw_ghz"]
    with pytest.raises(ModelError, match="no such parameter"):
        model.changed(frozen, [("rq", 2.0)])


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_missing_block_result_fails_with_its_name(tmp_path, capsys, monkeypatch):
    print("a run folder without y_3.data: the model must name the file and print no figure")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = copy_case(tmp_path)
    (folder / "y_3.data").unlink()
    assert model.main(["--dir", str(folder), "--no-sim"]) == 1
    captured = capsys.readouterr()
    assert "y_3.data" in captured.err
    assert " = " not in captured.out


@pytest.mark.parametrize("name, old, new", [
    ("follower_2.data", "e-", "e+x"),            # a garbled number
    ("noise_out_d.data", "1.0000000000e+08", "1.2000000000e+08"),   # no point at 100 MHz
    ("y_10.data", "real(i(v3))", "real(i(v9))"),  # a column missing
])
def test_garbled_block_result_fails_with_its_name(tmp_path, capsys, monkeypatch, name, old, new):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = copy_case(tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new, 1))
    assert model.main(["--dir", str(folder), "--no-sim"]) == 1
    captured = capsys.readouterr()
    assert name in captured.err
    assert " = " not in captured.out


def test_noise_below_the_resistors_fails(tmp_path):
    # a drain noise that is less than RD's and Rf's own is not a transistor's
    folder = copy_case(tmp_path)
    lines = (folder / "noise_out_m.data").read_text().splitlines()
    lines[1:] = [f" {line.split()[0]}  1.0000000000e-13" for line in lines[1:]]
    (folder / "noise_out_m.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="noise_out_m.data"):
        model.read_stage(folder, "m", T)


def test_model_needs_the_corner_temperature(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert model.main(["--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
    assert model.main(["--dir", str(tmp_path), "--no-sim"]) == 1
    assert "header.spice" in capsys.readouterr().err


def run_folder(tmp_path, frozen, celsius):
    """The frozen block results as a whole run folder: a corner header at celsius, the
    followers' netlist, a kit mismatch file and the transistors' response (here the model's own)."""
    folder = copy_case(tmp_path)
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    (folder / "cells.spice").write_text(SF_BUFFER.replace("XMF2", "* XMF2").replace("w=26u l=0.13u", "w=52u l=0.13u", 1))
    (folder / "header.spice").write_text(f"* corner\n.lib {kit}/cornerMOSlv.lib mos_tt\n.temp {celsius}\n")
    f = model.sweep(*model.RESPONSE_HZ)
    z = model.transimpedance(f, frozen)
    write_columns(folder / "circuit_ac.data", f, {"real(z)": z.real, "imag(z)": z.imag})
    return folder


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_no_sim_takes_the_temperature_from_the_run_folder(tmp_path, capsys, monkeypatch, frozen):
    print("--no-sim without $SIGNOFF_TEMP: 27 C from the run's header gives the frozen noise, 125 C more")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    folder = run_folder(tmp_path / "tt", frozen, 27)
    assert model.main(["--dir", str(folder), "--no-sim"]) == 0
    at_27 = printed(capsys.readouterr().out)
    assert at_27["in_rms_na"] == pytest.approx(134.573, rel=1e-4)
    assert at_27["bw_error_pct"] == pytest.approx(0.0, abs=1e-6)
    # the offset's closed form: 1.869 mV of threshold and 2.243 mV of length (MF 1.584 mV, MS 0.079 mV a side)
    assert (at_27["offset_vt_mv"], at_27["offset_length_mv"]) == pytest.approx((1.8690, 2.2434), rel=1e-3)
    assert at_27["offset_form_mv"] == pytest.approx(math.hypot(1.8690, 2.2434), rel=1e-3)
    folder = run_folder(tmp_path / "hot", frozen, 125)
    assert model.main(["--dir", str(folder), "--no-sim"]) == 0
    assert printed(capsys.readouterr().out)["in_rms_na"] > 1.05 * at_27["in_rms_na"]

    # a $SIGNOFF_TEMP that names another corner than the run's header
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main(["--dir", str(folder), "--no-sim"]) == 1
    assert "different corners" in capsys.readouterr().err


# --- readers against synthetic block runs ----------------------------------------------------

def write_columns(path, f, columns):
    names = list(columns)
    lines = [" frequency " + " ".join(names)]
    lines += [" ".join([f"{f[i]:.10e}"] + [f"{columns[name][i]:.10e}" for name in names]) for i in range(len(f))]
    path.write_text("\n".join(lines) + "\n")


DECADES = 10.0 ** np.arange(4, 10)


def write_stage_runs(folder, part, c_dummy=300e-15, c_in_fb=3e-15):
    """The stage deck's files for one known main stage (the dummy ports left open), with
    c_in_fb between in and fb, which roapeak shorts."""
    s = 2j * math.pi * DECADES
    cio_in, cio_fb = 0.75 * part.cio, 0.25 * part.cio
    # the Miller part's loss, and out's conductance rising as omega^2: real parts only
    miller = part.gm1 * part.tau_g
    loss = (s * miller / (1 + s * part.tau_m)).real
    y = {("out_m", "in_m"): part.gm1 * (1 - s * part.tau_z) / (1 + s * part.tau_x) - s * cio_in, ("in_m", "out_m"): -s * cio_in,
         ("in_m", "fb_m"): -s * c_in_fb, ("fb_m", "in_m"): -s * c_in_fb,
         ("in_m", "in_m"): part.gin + loss + s * (part.cin + cio_in + c_in_fb),
         ("fb_m", "fb_m"): 1 / part.rf + s * (part.cfb + cio_fb + c_in_fb),
         ("fb_m", "out_m"): -1 / part.rf - s * cio_fb, ("out_m", "fb_m"): -1 / part.rf - s * cio_fb,
         ("out_m", "out_m"): part.go + 1 / part.rd + 1 / part.rf - (s ** 2).real * part.ko + s * (part.cout + part.cio),
         ("lx_m", "lx_m"): 1 / part.rd + s * part.clx, ("lx_m", "out_m"): -1 / part.rd + 0 * s,
         ("out_m", "lx_m"): -1 / part.rd + 0 * s, ("out_m", "vbp"): part.gs + 0 * s,
         ("in_m", "vbp"): s * part.tau_g * part.gs, ("cin", "cin"): s * c_dummy,
         ("out_m", "vcas"): part.gvo + s * part.cvo, ("in_m", "vcas"): -s * part.cvi,
         ("vcas", "in_m"): s * part.civ / (1 + s * part.tau_x), ("vcas", "out_m"): -s * part.cov,
         ("vcas", "vcas"): s * 230e-15 - 60e-6 * (DECADES / 1e9) ** 2, ("in_m", "vk"): 7.4e-6 - s * 6.9e-15}
    for driven, j in model.STAGE_PORTS.items():
        columns = {}
        for port, k in model.STAGE_PORTS.items():
            current = -y.get((port, driven), 0 * s)
            columns[f"real(i(v{k}))"], columns[f"imag(i(v{k}))"] = current.real, current.imag
        write_columns(folder / f"y_{j}.data", DECADES, columns)
    density = KT4 / part.rd + KT4 / part.rf + part.noise_white * (1 + part.flicker_hz / DECADES)
    for side in ("m", "d"):
        write_columns(folder / f"noise_out_{side}.data", DECADES, {"onoise_spectrum": np.sqrt(density)})


def test_read_stage_known_answer(tmp_path):
    print("a known stage written as the stage deck's files and read back")
    part = stage(tau_x=25e-12, tau_z=4e-12, gin=9.8e-6, tau_m=18e-12, ko=1e-26, cio=4.2e-15)
    write_stage_runs(tmp_path, part)
    got = model.read_stage(tmp_path, "m", T)
    for field in dataclasses.fields(Stage):
        assert getattr(got, field.name) == pytest.approx(getattr(part, field.name), rel=1e-6), field.name


def test_read_stage_swapped_rf_sign_fails(tmp_path):
    # Rf entered with the wrong sign of its transfer reads as a negative resistor
    part = stage(tau_z=4e-12, gin=9.8e-6, ko=1e-26)
    write_stage_runs(tmp_path, part)
    path = tmp_path / "y_2.data"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("real(i(v3))")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{-float(row[column]):.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ModelError, match="rf"):
        model.read_stage(tmp_path, "m", T)


def write_follower_runs(folder, part, tau_vrb):
    """The follower deck's files for two equal known followers."""
    s = 2j * math.pi * DECADES
    tau = part.rb * (part.cc + part.cg)
    gain = part.kcc * part.gsf * s * tau / (1 + s * tau) / (1 + s / (2 * math.pi * part.f_pole))
    y_in = s * part.cc * (1 + s * part.rb * part.cg) / (1 + s * tau)
    y_vrb = s * (part.cc + part.cg) / (1 + s * tau)
    from_vrb = part.gsf / (1 + s * tau) / (1 + s * tau_vrb)
    zero = 0 * s
    for side, (j_in, j_vrb, j_vbn, output) in model.FOLLOWER_PORTS.items():
        runs = {j_in: {output: gain, f"i(v{j_in})": -y_in, f"i(v{j_vrb})": s * part.cc / (1 + s * tau)},
                j_vrb: {output: from_vrb, f"i(v{j_vrb})": -y_vrb, f"i(v{j_in})": s * part.cc / (1 + s * tau)},
                j_vbn: {output: -part.sink_gain + zero}}
        for j, values in runs.items():
            columns = {}
            for vector in ("out", "ref", "i(v1)", "i(v2)", "i(v4)", "i(v5)"):
                value = values.get(vector, zero)
                name = f"v({vector})" if vector in ("out", "ref") else vector
                columns[f"real({name})"], columns[f"imag({name})"] = value.real, value.imag
            write_columns(folder / f"follower_{j}.data", DECADES, columns)


def test_read_followers_known_answer(tmp_path):
    print("two known followers written as the follower deck's files and read back")
    part = follower()
    write_follower_runs(tmp_path, part, tau_vrb=0.0)
    got = model.read_followers(tmp_path)
    # at 1 GHz the input is Cc in series with Cg, and RB's loss through Cc: (Cc/(Cc + Cg))^2 / RB
    expected_cf = part.cc * part.cg / (part.cc + part.cg)
    expected_gf = (part.cc / (part.cc + part.cg)) ** 2 / part.rb
    for side in ("m", "d"):
        for name in ("gsf", "kcc", "cc", "cg", "rb", "f_pole", "sink_gain"):
            assert getattr(got[side], name) == pytest.approx(getattr(part, name), rel=2e-3), name
        assert got[side].cf == pytest.approx(expected_cf, rel=2e-3)
        assert got[side].gf == pytest.approx(expected_gf, rel=2e-3)


def test_follower_input_known_answer():
    print("a follower input of 12 uS, 38 fF and kf 6e-25 behind a 5 GHz pole, read at 100 MHz and 1 GHz")
    gf, cf, kf, f_pole = 12e-6, 38e-15, 6e-25, 5e9
    y = []
    for f in (model.CAP_HZ, model.POLE_HZ):
        s = 2j * math.pi * f
        y.append(gf + s * cf + s ** 2 * kf / (1 + s / (2 * math.pi * f_pole)))
    # at 1 GHz the negative part is -omega^2 kf / (1 + (f/f_pole)^2) = -22.78 uS
    assert y[1].real == pytest.approx(12e-6 - 22.78e-6, rel=1e-3)
    assert model.follower_input(y, f_pole) == pytest.approx({"gf": gf, "cf": cf, "kf": kf}, rel=1e-9)


def test_read_vcas_known_answer(tmp_path):
    print("the bias at vcas (0.84 mS, 495 fF) and both gates (-70 uS, 230 fF) read back at 1 GHz")
    part = stage()
    write_stage_runs(tmp_path, part)
    s = 2j * math.pi * DECADES
    bias = 0.84e-3 + s * 495e-15
    write_columns(tmp_path / "bias_1.data", DECADES, {"real(i(v1))": -bias.real, "imag(i(v1))": -bias.imag})
    got = model.read_vcas(tmp_path)
    assert (got.g_bias, got.c_bias) == pytest.approx((0.84e-3, 495e-15), rel=1e-9)
    assert (got.g_gates, got.c_gates) == pytest.approx((-60e-6, 230e-15), rel=1e-9)
    (tmp_path / "bias_1.data").unlink()
    with pytest.raises(MeasureError, match="bias_1.data"):
        model.read_vcas(tmp_path)


def write_noise(path, density):
    write_columns(path, DECADES, {"onoise_spectrum": np.sqrt(density)})


def test_read_sink_and_clamps_known_answer(tmp_path):
    print("the sink at 0.26 uA (2qI, 25 kHz corner) and both clamps, written as the stage deck's files")
    write_stage_runs(tmp_path, stage())
    (tmp_path / "sink.txt").write_text("i(v1) = -5.66e-07\ni(v5) = -3.07e-07\n")
    sink = 2 * 1.602e-19 * 0.259e-6 * (1 + 25e3 / DECADES)
    clamp = {"m": 1.34e-25 * (1 + 0.42e6 / DECADES), "d": 1.30e-25 * (1 + 0.40e6 / DECADES)}
    drain = 2e-27 * (DECADES / 1e8) ** 2    # M1's drain noise through Cgd1, in every run alike
    write_noise(tmp_path / "noise_in_m_clamp_off.data", drain)
    write_noise(tmp_path / "noise_in_m_sink_off.data", drain + clamp["m"])
    write_noise(tmp_path / "noise_in_m.data", drain + clamp["m"] + sink)
    write_noise(tmp_path / "noise_in_d_clamp_off.data", drain)
    write_noise(tmp_path / "noise_in_d.data", drain + clamp["d"])
    got = model.read_sink(tmp_path)
    # MKM's own current is in_m's less in_d's, whose MKD is off
    assert got.current == pytest.approx(0.259e-6, rel=1e-9)
    assert got.gm == pytest.approx(7.4e-6, rel=1e-9)
    assert (got.noise_white, got.flicker_hz) == pytest.approx((2 * 1.602e-19 * 0.259e-6, 25e3), rel=1e-6)
    clamps = model.read_clamps(tmp_path)
    assert (clamps["m"].noise_white, clamps["m"].flicker_hz) == pytest.approx((1.34e-25, 0.42e6), rel=1e-6)
    assert (clamps["d"].noise_white, clamps["d"].flicker_hz) == pytest.approx((1.30e-25, 0.40e6), rel=1e-6)

    # the runs swapped: the sink's noise would be negative
    (tmp_path / "noise_in_m.data").rename(tmp_path / "swap.data")
    (tmp_path / "noise_in_m_sink_off.data").rename(tmp_path / "noise_in_m.data")
    (tmp_path / "swap.data").rename(tmp_path / "noise_in_m_sink_off.data")
    with pytest.raises(ModelError, match="noise_in_m.data"):
        model.read_sink(tmp_path)
    (tmp_path / "sink.txt").write_text("i(v1) = -5.66e-07\n")
    with pytest.raises(MeasureError, match="i\\(v5\\)"):
        model.read_sink(tmp_path)


def test_sink_noise_reaches_out_as_a_photocurrent():
    # at 5 MHz a current into in_m is the photocurrent itself (Cj passes it all), so the sink's
    # noise referred to the input is its own density
    whole = circuit()
    f = np.array([5e6])
    referred = model.output_noise(f, whole, T)["sink"] / np.abs(model.transimpedance(f, whole)) ** 2
    sink = whole.sink
    assert referred[0] == pytest.approx(sink.noise_white * (1 + sink.flicker_hz / 5e6), rel=1e-3)
    assert model.output_noise(f, whole, T)["clamp m"][0] == pytest.approx(
        whole.clamp["m"].noise_white * (1 + whole.clamp["m"].flicker_hz / 5e6) * np.abs(model.transimpedance(f, whole)[0]) ** 2,
        rel=1e-3)


def test_alc_input_known_answer(tmp_path):
    print("alc's low-pass at each drain: 48 kohm into 1.08 pF beside 0.75 fF, and 50 kohm into 1.2 pF")
    s = 2j * math.pi * DECADES
    parts = {"m": alc(), "d": alc(rl=50e3, cl=1.2e-12)}
    for j, side in ((1, "m"), (2, "d")):
        y = model.alc_admittance(s, parts[side])
        other = 0.01 * y
        columns = {f"real(i(v{j}))": -y.real, f"imag(i(v{j}))": -y.imag,
                   f"real(i(v{3 - j}))": -other.real, f"imag(i(v{3 - j}))": -other.imag}
        write_columns(tmp_path / f"alc_{j}.data", DECADES, dict(sorted(columns.items())))
    got = model.read_alc(tmp_path)
    for side in ("m", "d"):
        for name in ("rl", "cl", "ca"):
            assert getattr(got[side], name) == pytest.approx(getattr(parts[side], name), rel=1e-6), (side, name)
    # above the low-pass corner (3.3 MHz) out sees rl
    assert model.alc_admittance(2j * math.pi * 100e6, parts["m"]).real == pytest.approx(1 / 48e3, rel=2e-3)


def test_alc_input_of_a_plain_capacitor_fails():
    y = {f: 2j * math.pi * f * 1e-12 for f in (model.LOWPASS_HZ, model.CAP_HZ, model.POLE_HZ)}
    with pytest.raises(ModelError, match="alc m"):
        model.alc_input(y, "m")


def test_ambient_include_and_the_ac_bench():
    print("100 uA of ambient light: the op deck's parameter and the ac bench's source")
    text = model.ambient_include(100e-6)
    assert ".param i_ambient=0.0001" in text
    bench = (model.ROOT / "benches" / "ac.sp").read_text()
    lit = model.with_ambient(bench, 100e-6)
    assert "iph 0 pd dc 0.0001 ac 1" in lit
    assert lit.replace("dc 0.0001 ac 1", "dc 0 ac 1") == bench
    with pytest.raises(ModelError, match="not one"):
        model.with_ambient(bench.replace("iph 0 pd dc 0 ac 1", "iph 0 pd dc 0 ac 0"), 100e-6)
    with pytest.raises(ModelError, match="not one"):
        model.with_ambient(bench + "iph 0 pd dc 0 ac 1\n", 100e-6)


def test_read_ambient(tmp_path):
    with pytest.raises(ModelError, match="ambient.spice"):
        model.read_ambient(tmp_path)
    (tmp_path / "ambient.spice").write_text(model.ambient_include(2e-4))
    assert model.read_ambient(tmp_path) == pytest.approx(2e-4)
    (tmp_path / "ambient.spice").write_text("* nothing\n")
    with pytest.raises(ModelError, match="not one"):
        model.read_ambient(tmp_path)


def test_ambient_needs_the_blocks_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = copy_case(tmp_path)
    assert model.main(["--dir", str(folder), "--no-sim", "--ambient-ua", "100"]) == 1
    assert "--ambient-ua" in capsys.readouterr().err
    assert model.main(["--dir", str(folder), "--ambient-ua", "-5"]) == 1
    assert "-5" in capsys.readouterr().err


def test_white_and_flicker_known_answer():
    # S = 1e-22 (1 + 5 MHz/f)
    low, high = 1e-22 * (1 + 5e6 / 1e4), 1e-22 * (1 + 5e6 / 1e8)
    white, corner = model.white_and_flicker("x", low, high)
    assert white == pytest.approx(1e-22, rel=1e-9)
    assert corner == pytest.approx(5e6, rel=1e-9)
    with pytest.raises(ModelError, match="not white"):
        model.white_and_flicker("x", high, low)


# --- picks --------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
                                              ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_largest_magnitude_either_order(values, expected):
    assert model.largest_magnitude(values) == expected


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(ModelError):
        model.largest_magnitude([])


@pytest.mark.parametrize("bump_ghz, sign", [(0.2, 1), (1.5, 1), (0.2, -1), (1.5, -1)])
def test_largest_db_error_either_end_and_sign(bump_ghz, sign):
    f = np.logspace(7, 10, 301)
    circuit_z = np.full(len(f), 1000.0 + 0j)
    bump = np.exp(-np.log(f / (bump_ghz * 1e9)) ** 2 / 0.01)
    z = circuit_z * 10 ** ((sign * 0.5 * bump) / 20)
    # a smaller error at the other end of the band, and a larger one outside it, are not picked
    other = 1.5 if bump_ghz == 0.2 else 0.2
    z = z * 10 ** ((0.2 * np.exp(-np.log(f / (other * 1e9)) ** 2 / 0.01)) / 20)
    z = z * 10 ** ((3.0 * np.exp(-np.log(f / 5e9) ** 2 / 0.01)) / 20)
    error, at = model.largest_db_error(f, z, circuit_z)
    assert error == pytest.approx(0.5, abs=0.02)
    assert at == pytest.approx(bump_ghz * 1e9, rel=0.05)


def test_peaking_error_is_model_minus_circuit(frozen):
    print("peaking error: a circuit 3 dB up at 1 GHz reads low; a model with 100 fF of photodiode reads high")
    f = model.sweep(10e3, 20e9)
    base = model.transimpedance(f, frozen)
    bump = 10 ** (3.0 * np.exp(-np.log(f / 1e9) ** 2 / 0.02) / 20)
    figures, _ = model.model(frozen, T, circuit_ac=(f, base * bump))
    assert figures["circuit_peaking_db"] > 1.0
    assert figures["peaking_error_db"] == pytest.approx(figures["peaking_db"] - figures["circuit_peaking_db"], abs=1e-12)
    assert figures["peaking_error_db"] < -1.0

    # the other order: the model peaks, the circuit does not
    peaked = model.changed(frozen, photodiode_ff=100)
    figures, _ = model.model(peaked, T, circuit_ac=(f, base))
    assert figures["peaking_db"] > 1.0
    assert figures["peaking_error_db"] == pytest.approx(figures["peaking_db"] - model.ac_figures(f, base)["peaking_db"], abs=1e-12)
    assert figures["peaking_error_db"] > 1.0


@pytest.mark.parametrize("model_ghz, circuit_ghz, expected", [(1.1, 1.0, 10.0), (0.9, 1.0, 10.0), (1.0, 1.1, 9.0909)])
def test_bandwidth_error_both_sides(model_ghz, circuit_ghz, expected):
    assert model.bandwidth_error_pct(model_ghz, circuit_ghz) == pytest.approx(expected, rel=1e-4)


def test_bandwidth_error_needs_a_circuit_bandwidth():
    with pytest.raises(ModelError):
        model.bandwidth_error_pct(1.0, 0.0)


# --- the project's SPICE files ----------------------------------------------------------------

def test_top_level_of_the_project():
    loads, dummy_input = model.top_level((model.ROOT / "spice" / "roapeak.spice").read_text())
    # out_m carries the run to its buffer and the run to alc, 5 fF each
    assert loads["out_m"] == pytest.approx(10e-15)
    assert loads["lx_d"] == pytest.approx(10e-15)
    assert loads["vk"] == pytest.approx(10e-15)
    assert loads["vcl"] == pytest.approx(10e-15)
    assert "cap_cmim" in dummy_input


@pytest.mark.parametrize("old, new", [
    ("xbuf_d out_d ref", "xbuf_d out_m ref"),           # both followers on the main stage
    ("Cw_om out_m vss 5f", "Cw_om out_m vss 5f\nRx out_m vss 1k"),   # an element the model does not know
    ("xopen in in in_d in_d", "xopen in fb in_d in_d"),  # the main loop left open
    ("xalc out_m out_d vk vcl", "xalc out_d out_m vk vcl"),  # alc's inputs swapped
    ("Cw_vk vk vss 10f", "Cw_vk vk out_m 10f"),          # a wire load between two signals
])
def test_top_level_changed_fails(old, new):
    text = (model.ROOT / "spice" / "roapeak.spice").read_text()
    assert old in text
    with pytest.raises(ModelError):
        model.top_level(text.replace(old, new))


CORE = ".subckt tia_core {ports}\nR1 out_m fb_m 3k\n.ends tia_core\n"


def test_core_include_with_the_present_ports():
    ports = " ".join(model.CORE_PORTS)
    text = model.core_include(CORE.format(ports=ports))
    assert text.splitlines() == [f".subckt core {' '.join(model.MODEL_PORTS)}", f"xcore {ports} tia_core", ".ends core"]


def test_core_include_holds_further_ports():
    print("a tia_core with a further port vsub after vcl: the model's core ties it to vss")
    ports = model.CORE_PORTS + ["vsub"]
    text = model.core_include(CORE.format(ports=" ".join(ports)), ports=ports, held={"vsub": "vss"})
    assert text.splitlines()[1] == f"xcore {' '.join(model.MODEL_PORTS)} vss tia_core"


def test_core_include_with_other_ports_fails():
    # tia_core's ports in another order, the ports before vk and vcl, and a new port that the model does not hold
    with pytest.raises(ModelError, match="expects"):
        model.core_include(CORE.format(ports=" ".join(model.CORE_PORTS[::-1])))
    with pytest.raises(ModelError, match="expects"):
        model.core_include(CORE.format(ports=" ".join(model.CORE_PORTS[:-2])))
    ports = model.CORE_PORTS + ["vsub"]
    with pytest.raises(ModelError, match="not all held"):
        model.core_include(CORE.format(ports=" ".join(ports)), ports=ports, held={})


def test_photodiode_of_the_project():
    diode = model.read_photodiode((model.ROOT / "benches" / "photodiode.spice").read_text())
    assert (diode.cj, diode.rs, diode.cpad) == pytest.approx((250e-15, 50.0, 50e-15))


def test_photodiode_otherwise_connected_fails():
    text = (model.ROOT / "benches" / "photodiode.spice").read_text()
    with pytest.raises(MeasureError, match="rs"):
        model.read_photodiode(text.replace("Rs  pd in 50", "Rs  pd 0 50"))


def test_coil_known_answer():
    coil = model.read_coil((CASE / "roapeak_coil.spice").read_text())
    assert coil.l == pytest.approx(57.11053e-9)
    assert coil.r == pytest.approx(44.85451)
    assert coil.cox == pytest.approx(2 * 32.4796e-15)


def test_coil_otherwise_connected_fails():
    text = (CASE / "roapeak_coil.spice").read_text()
    with pytest.raises(MeasureError, match="r1"):
        model.read_coil(text.replace("R1 m b", "R1 m 0"))


def test_kit_mismatch(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n"
                                                       ".param sg13g2_lv_nmos_dl_mm      = 2e-9\n")
    header = f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n"
    assert model.kit_mismatch(header, "delvto") == pytest.approx(3.9e-3)
    assert model.kit_mismatch(header, "dl") == pytest.approx(2e-9)
    with pytest.raises(ModelError, match="sg13g2_lv_nmos_dw_mm"):
        model.kit_mismatch(header, "dw")


def test_kit_mismatch_of_a_missing_kit_fails():
    with pytest.raises(ModelError, match="sg13g2_moslv_mismatch.lib"):
        model.kit_mismatch(".lib /nokit/models/cornerMOSlv.lib mos_tt\n", "delvto")


SF_BUFFER = """.subckt sf_buffer in out vrb vbn vdd vss
XCC in g cap_cmim w=25.8e-6 l=25.8e-6 m=1
XRB g vrb vss rhigh w=0.5e-6 l=23.6e-6 m=1 b=0
XMF1 vdd g out vss sg13_lv_nmos w=26u l=0.13u ng=13 m=1
XMF2 vdd g out vss sg13_lv_nmos w=26u l=0.13u ng=13 m=1
XMS out vbn vss vss sg13_lv_nmos w=26u l=1u ng=13 m=1
.ends sf_buffer
"""


def test_follower_devices_by_their_ports():
    found = model.follower_devices(SF_BUFFER)
    assert found["follower"] == {"area": pytest.approx(52e-6 * 0.13e-6), "count": 2}
    assert found["sink"] == {"area": pytest.approx(26e-6 * 1e-6), "count": 1}


def test_lengthened_follower_and_sink():
    print("sf_buffer with its two follower instances 2 nm longer, and with its sink 2 nm longer")
    ports, body = spice.subcircuit(model.lengthened(SF_BUFFER, "follower", 2e-9), "sf_buffer_follower")
    assert ports == ["in", "out", "vrb", "vbn", "vdd", "vss"]
    lengths = {line.split()[0]: model.device_size(line.split(), line)["l"] for line in body if line.split()[0].startswith("XM")}
    assert lengths == pytest.approx({"XMF1": 0.132e-6, "XMF2": 0.132e-6, "XMS": 1e-6})
    _, body = spice.subcircuit(model.lengthened(SF_BUFFER, "sink", 2e-9), "sf_buffer_sink")
    lengths = {line.split()[0]: model.device_size(line.split(), line)["l"] for line in body if line.split()[0].startswith("XM")}
    assert lengths == pytest.approx({"XMF1": 0.13e-6, "XMF2": 0.13e-6, "XMS": 1.002e-6})
    with pytest.raises(ModelError, match="sink"):
        model.lengthened(SF_BUFFER.replace("XMS out vbn vss", "XMS out vrb vss"), "sink", 2e-9)


def test_length_shifts_are_out_minus_nominal(tmp_path):
    (tmp_path / "length.txt").write_text("v(out_nominal) = 0.3204\nv(out_follower) = 0.3220\nv(out_sink) = 0.3201\n"
                                         "v(vbn) = 0.525\n")
    assert model.length_shifts(tmp_path) == pytest.approx({"follower": 1.6e-3, "sink": -0.3e-3})
    (tmp_path / "length.txt").write_text("v(out_nominal) = 0.3204\nv(out_follower) = 0.3220\nv(out_sink) = 0.3201\n"
                                         "v(vbn) = 0.01\n")
    with pytest.raises(ModelError, match="did not start"):
        model.length_shifts(tmp_path)
    (tmp_path / "length.txt").write_text("v(out_nominal) = 0.3204\nv(vbn) = 0.525\n")
    with pytest.raises(MeasureError, match="out_follower"):
        model.length_shifts(tmp_path)


def test_follower_devices_without_a_sink_fails():
    with pytest.raises(ModelError, match="sink"):
        model.follower_devices(SF_BUFFER.replace("XMS out vbn vss", "XMS out vrb vss"))


def test_offsets_of_a_dead_bias_fail(tmp_path):
    (tmp_path / "offset.txt").write_text("v(out_1) = 0.32\nv(ref_1) = 0.321\nv(vbn_1) = 0.52\n"
                                         "v(out_2) = 0.9\nv(ref_2) = 0.9\nv(vbn_2) = 0.0\n")
    with pytest.raises(ModelError, match="did not start"):
        model.offsets(tmp_path, 2)


def test_offsets_are_ref_minus_out(tmp_path):
    (tmp_path / "offset.txt").write_text("v(out_1) = 0.320\nv(ref_1) = 0.323\nv(vbn_1) = 0.52\n"
                                         "v(out_2) = 0.322\nv(ref_2) = 0.320\nv(vbn_2) = 0.52\n")
    assert model.offsets(tmp_path, 2) == pytest.approx([3e-3, -2e-3])


def test_sweep_has_both_ends():
    f = model.sweep(10e3, 5e9)
    assert f[0] == 10e3 and f[-1] == 5e9
    assert np.all(np.diff(f) > 0)
    assert len(f) == 100 * 5 + 70 + 1


def test_density_points():
    f = model.sweep(10e3, 5e9)
    points = model.density_points(f, np.full(len(f), 3e-12))
    assert points[0][0] == pytest.approx(1e4)
    assert points[-1][0] == pytest.approx(5e9)
    assert len(points) == 3 * 5 + 3


def test_noise_share():
    f = np.logspace(4, 9, 501)
    total = np.full(len(f), 4e-18)
    assert model.noise_share(f, np.full(len(f), 1e-18), total) == pytest.approx(0.25, rel=1e-9)
    # a part that lies above 1 GHz only is not counted
    f = np.logspace(4, 10, 601)
    part = np.where(f > 1.01e9, 1.0, 0.0)
    assert model.noise_share(f, part, np.ones(len(f))) == pytest.approx(0.0, abs=1e-12)
