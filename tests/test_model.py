"""Tests of the roapeak model's equations and readers on hand-solved networks."""

import math

import numpy as np
import pytest

from roapeak import model
from roapeak.model import ModelError, Network

F = np.logspace(6, 10, 401)
KT = model.BOLTZMANN * 300.0


# --- hand-solved networks ---------------------------------------------------------------

def single_pole_tia(f, rf=10e3, gm=10e-3, go=0.1e-3, c_in=1e-12):
    """A transconductor with output conductance and Rf from out to in, as a two-port block,
    and the input capacitance outside it. By hand:
    Zt(s) = -(gm - 1/Rf) / ((s C + 1/Rf)(go + 1/Rf) + (gm - 1/Rf)/Rf),
    so Zt(0) = -Rf (gm - 1/Rf) / (gm + go) = -9802 ohm, one pole at
    (gm + go) / (2 pi Rf C (go + 1/Rf)) = 803.7 MHz."""
    network = Network(f, ["in", "out"])
    block = np.zeros((len(f), 2, 2), complex)
    block[:, 0, 0], block[:, 0, 1] = 1 / rf, -1 / rf
    block[:, 1, 0], block[:, 1, 1] = gm - 1 / rf, go + 1 / rf
    network.add_block(["in", "out"], block)
    network.add_element("c", "in", "vss", c_in)
    return network


def test_single_pole_tia_known_answer():
    print("single-pole TIA: Zt(0) -9802 ohm, pole 803.7 MHz")
    network = single_pole_tia(F)
    zt = model.transimpedance(network, {"out": 1.0}, "in")
    expected = -9802.0 / (1 + 1j * F / 803.7e6)
    assert np.allclose(zt, expected, rtol=2e-4, atol=0)
    # the sign is kept: light pulls the output down
    assert zt[0].real < 0


def test_single_pole_tia_bandwidth_through_ac_figures():
    # a high-pass of 1 MHz in front, so that ac_figures finds both edges
    f = np.logspace(4, 10, 601)
    zt = model.transimpedance(single_pole_tia(f), {"out": -1.0}, "in")
    zt = zt * (1j * f / 1e6) / (1 + 1j * f / 1e6)
    got = model.ac_figures(f, zt)
    assert got["zt_db"] == pytest.approx(20 * math.log10(9802), abs=0.02)
    # -3.0103 dB below the 50 MHz value: 1 + (f/803.7 MHz)^2 = 2 (1 + (50/803.7)^2)
    assert got["bw_ghz"] == pytest.approx(0.8037 * math.sqrt(1 + 2 * (50 / 803.7) ** 2), rel=0.005)


def test_output_gain_weights_the_node():
    network = single_pole_tia(F)
    plain = model.transimpedance(network, {"out": 1.0}, "in")
    scaled = model.transimpedance(network, {"out": -0.8}, "in")
    assert np.allclose(scaled, -0.8 * plain, rtol=1e-12, atol=0)


def shunt_peaked_stage(f, gm=20e-3, rd=800.0, inductance=57e-9, c_load=100e-15, r_in=1e3, c_in=300e-15):
    """Three ports (in, out, lx) of a transconductor with RD from out to lx inside the block,
    the coil from lx to the supply and the load at out outside it. By hand:
    Zt(s) = -gm (RD + s L) / (1 + s RD C + s^2 L C) / (1/R_in + s C_in)."""
    network = Network(f, ["in", "out", "lx"])
    block = np.zeros((len(f), 3, 3), complex)
    block[:, 1, 0] = gm
    block[:, 1, 1], block[:, 1, 2] = 1 / rd, -1 / rd
    block[:, 2, 1], block[:, 2, 2] = -1 / rd, 1 / rd
    network.add_block(["in", "out", "lx"], block)
    network.add_element("l", "lx", "vdd", inductance)
    network.add_element("c", "out", "vss", c_load)
    network.add_element("r", "in", "vss", r_in)
    network.add_element("c", "in", "vss", c_in)
    s = 2j * math.pi * np.asarray(f)
    expected = -gm * (rd + s * inductance) / (1 + s * rd * c_load + s ** 2 * inductance * c_load) / (1 / r_in + s * c_in)
    return network, expected


def test_three_port_with_inductor_at_lx_known_answer():
    print("three ports with the coil at lx against the shunt-peaked load by hand")
    network, expected = shunt_peaked_stage(F)
    zt = model.transimpedance(network, {"out": 1.0}, "in")
    assert np.allclose(zt, expected, rtol=1e-9, atol=0)
    # the coil lifts the response: at 1 GHz above the plain RC load
    plain, plain_expected = shunt_peaked_stage(F, inductance=1e-15)
    k = np.argmin(abs(F - 1e9))
    assert abs(zt[k]) > 1.1 * abs(model.transimpedance(plain, {"out": 1.0}, "in")[k])


# --- noise ------------------------------------------------------------------------------

def test_resistor_noise_known_answer():
    # R with C: 4kTR / (1 + (omega R C)^2) at the node
    network = Network(F, ["out"])
    network.add_element("r", "out", "vss", 1e3)
    network.add_element("c", "out", "vss", 1e-12)
    density = model.output_noise(network, {"out": 1.0}, 300.0)
    expected = 4 * KT * 1e3 / (1 + (2 * math.pi * F * 1e3 * 1e-12) ** 2)
    assert np.allclose(density, expected, rtol=1e-9, atol=0)


def test_port_noise_of_a_resistor_between_two_ports():
    # a block holding R between ports a and b: short-circuit currents i and -i, so
    # S = 4kT/R [[1, -1], [-1, 1]]; the output noise equals that of R drawn outside
    r = 2e3
    outside = Network(F, ["a", "b"])
    outside.add_element("r", "a", "b", r)
    outside.add_element("r", "b", "vss", 500.0)
    outside.add_element("c", "a", "vss", 1e-12)
    with_resistor = model.output_noise(outside, {"a": 1.0}, 300.0)

    inside = Network(F, ["a", "b"])
    block = np.zeros((len(F), 2, 2), complex)
    block[:, 0, 0] = block[:, 1, 1] = 1 / r
    block[:, 0, 1] = block[:, 1, 0] = -1 / r
    inside.add_block(["a", "b"], block)
    inside.add_element("r", "b", "vss", 500.0)
    inside.add_element("c", "a", "vss", 1e-12)
    correlation = np.zeros((len(F), 2, 2), complex)
    correlation[:, 0, 0] = correlation[:, 1, 1] = 4 * KT / r
    correlation[:, 0, 1] = correlation[:, 1, 0] = -4 * KT / r
    with_ports = model.output_noise(inside, {"a": 1.0}, 300.0, ["a", "b"], correlation)
    assert np.allclose(with_ports, with_resistor, rtol=1e-9, atol=0)

    # the same two currents taken as uncorrelated read otherwise
    correlation[:, 0, 1] = correlation[:, 1, 0] = 0
    assert not np.allclose(model.output_noise(inside, {"a": 1.0}, 300.0, ["a", "b"], correlation), with_resistor, rtol=0.01, atol=0)


@pytest.mark.parametrize("cross", [3e-24 + 2e-24j, -1e-24 - 4e-24j])
def test_correlation_matrix_from_the_three_runs(cross):
    f = np.array([1e6, 1e8, 1e9, 3e9])
    own = [np.full(4, 9e-24), np.full(4, 5e-24)]
    x = 2 * math.pi * f * model.QUADRATURE_TAU
    # the densities that .noise prints for i_a - i_b and i_a - j omega tau i_b
    difference = own[0] + own[1] - 2 * cross.real
    quadrature = own[0] + x ** 2 * own[1] - 2 * x * cross.imag
    matrix = model.correlation_matrix(f, own, {(0, 1): difference}, {(0, 1): quadrature})
    assert np.allclose(matrix[:, 0, 1], cross, rtol=1e-9, atol=0)
    assert np.allclose(matrix[:, 1, 0], np.conj(cross), rtol=1e-9, atol=0)
    assert np.allclose(matrix[:, 0, 0], 9e-24, rtol=1e-12, atol=0)


def test_quadrature_run_against_a_circuit_with_a_capacitor():
    # i_b = j omega tau0 i_a, as a capacitive path would give: S_ab = S_aa (-j omega tau0)
    f = np.logspace(6, 9.5, 50)
    omega = 2 * math.pi * f
    tau0 = 30e-12
    s_aa = np.full(len(f), 4e-24)
    s_bb = s_aa * (omega * tau0) ** 2
    s_ab = s_aa * (-1j * omega * tau0)
    x = omega * model.QUADRATURE_TAU
    difference = s_aa + s_bb - 2 * s_ab.real
    quadrature = s_aa + x ** 2 * s_bb - 2 * x * s_ab.imag
    matrix = model.correlation_matrix(f, [s_aa, s_bb], {(0, 1): difference}, {(0, 1): quadrature})
    assert np.allclose(matrix[:, 0, 1].imag, -s_aa * omega * tau0, rtol=1e-6, atol=0)


# --- picks --------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
                                              ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_largest_magnitude_either_order(values, expected):
    assert model.largest_magnitude(values) == expected


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(ModelError):
        model.largest_magnitude([])


@pytest.mark.parametrize("bump_ghz", [0.2, 1.5])
def test_largest_db_error_either_end(bump_ghz):
    f = np.logspace(7, 10, 301)
    circuit = np.full(len(f), 1000.0 + 0j)
    bump = np.exp(-np.log(f / (bump_ghz * 1e9)) ** 2 / 0.01)
    z = circuit * 10 ** ((0.5 * bump) / 20)
    # a larger error outside 0.1 to 2 GHz is not read
    z = z * 10 ** ((3.0 * np.exp(-np.log(f / 5e9) ** 2 / 0.01)) / 20)
    error, at = model.largest_db_error(f, z, circuit)
    assert error == pytest.approx(0.5, abs=0.02)
    assert at == pytest.approx(bump_ghz * 1e9, rel=0.05)


@pytest.mark.parametrize("model_ghz, circuit_ghz, expected", [(1.1, 1.0, 10.0), (0.9, 1.0, 10.0), (1.0, 1.1, 9.0909)])
def test_bandwidth_error_both_sides(model_ghz, circuit_ghz, expected):
    assert model.bandwidth_error_pct(model_ghz, circuit_ghz) == pytest.approx(expected, rel=1e-4)


def test_bandwidth_error_needs_a_circuit_bandwidth():
    with pytest.raises(ModelError):
        model.bandwidth_error_pct(1.0, 0.0)


# --- readers --------------------------------------------------------------------------------

@pytest.mark.parametrize("word, value", [("250f", 250e-15), ("1.5meg", 1.5e6), ("10m", 10e-3),
                                         ("5.711053e-08", 5.711053e-8), ("50", 50.0), ("14.14u", 14.14e-6)])
def test_spice_number(word, value):
    assert model.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["abc", "", "1..5f"])
def test_spice_number_garbled_fails(word):
    with pytest.raises(ModelError):
        model.spice_number(word)


def test_top_level_of_the_project():
    loads, dummy_input = model.top_level((model.ROOT / "spice" / "roapeak.spice").read_text())
    assert loads["out_m"] == pytest.approx(5e-15)
    assert loads["lx_d"] == pytest.approx(10e-15)
    assert "cap_cmim" in dummy_input


@pytest.mark.parametrize("old, new", [
    ("xbuf_d out_d ref", "xbuf_d out_m ref"),           # both followers on the main stage
    ("Cw_om out_m vss 5f", "Cw_om out_m vss 5f\nRx out_m vss 1k"),   # an element the model does not know
    ("xopen in in in_d in_d", "xopen in fb in_d in_d"),  # the main loop left open
])
def test_top_level_changed_fails(old, new):
    text = (model.ROOT / "spice" / "roapeak.spice").read_text()
    assert old in text
    with pytest.raises(ModelError):
        model.top_level(text.replace(old, new))


def test_mismatch_header():
    header = "\n".join(["* slow_hot",
                        ".lib /kit/cornerMOSlv.lib mos_ss",
                        ".lib /kit/cornerRES.lib res_wcs",
                        ".lib /kit/cornerCAP.lib cap_wcs_mismatch",
                        ".lib /kit/cornerDIO.lib dio_ss",
                        ".option seed=7 method=gear reltol=1e-4"])
    got = model.mismatch_header(header, 1).splitlines()
    assert got[1].endswith("mos_ss_mismatch")
    assert got[2].endswith("res_wcs_mismatch")
    assert got[3].endswith("cap_wcs_mismatch")
    assert got[4].endswith("dio_ss")
    assert got[5] == ".option seed=1 method=gear reltol=1e-4"


def test_mismatch_header_without_mos_fails():
    with pytest.raises(ModelError):
        model.mismatch_header(".lib /kit/cornerRES.lib res_typ\n", 1)


def test_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(in) = 5.5341350448e-01\nv(xdut.xopen.out_m) = -1.0e-03\n")
    assert model.printed_values(path, ["v(in)", "v(xdut.xopen.out_m)"]) == {"v(in)": 0.55341350448, "v(xdut.xopen.out_m)": -1e-3}


@pytest.mark.parametrize("text", ["v(in) = 5.5e-01\nsomething else\n", "v(in) = fast\n", "v(out) = 1\n"])
def test_printed_values_garbled_or_missing_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.printed_values(path, ["v(in)"])


def write_columns(path, f, columns):
    names = list(columns)
    lines = [" frequency " + " ".join(names)]
    lines += [" ".join([f"{f[i]:.10e}"] + [f"{columns[name][i]:.10e}" for name in names]) for i in range(len(f))]
    path.write_text("\n".join(lines) + "\n")


def test_stage_admittance_sign(tmp_path):
    # driving port j, a source's current i(vk) flows into its + terminal from the node:
    # the block's admittance is its negative
    f = np.array([1e4, 1e6, 1e8])
    for j in range(1, 8):
        columns = {}
        for k in range(1, 8):
            value = 1e-3 * (10 * j + k)
            columns[f"real(i(v{k}))"] = np.full(3, -value)
            columns[f"imag(i(v{k}))"] = np.full(3, 0.5 * value)
        write_columns(tmp_path / f"y_{j}.data", f, columns)
    got_f, y, y_cin = model.stage_admittance(tmp_path)
    assert y.shape == (3, 6, 6)
    # row k, column j: the current of port k when port j is driven
    assert y[0, 1, 0] == pytest.approx(1e-3 * 12 * (1 - 0.5j))
    assert y[0, 0, 1] == pytest.approx(1e-3 * 21 * (1 - 0.5j))
    assert y_cin[0] == pytest.approx(1e-3 * 77 * (1 - 0.5j))


def test_missing_block_result_fails_with_no_figure(tmp_path, capsys, monkeypatch):
    print("a run folder with no stage results: the model must name the file and print no figure")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main(["--dir", str(tmp_path), "--no-sim"]) == 1
    captured = capsys.readouterr()
    assert "y_1.data" in captured.err
    assert " = " not in captured.out


def test_garbled_block_result_fails_with_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    f = np.array([1e4, 1e6, 1e8])
    for j in range(1, 8):
        write_columns(tmp_path / f"y_{j}.data", f, {f"{part}(i(v{k}))": np.ones(3) for k in range(1, 8) for part in ("real", "imag")})
    (tmp_path / "y_3.data").write_text((tmp_path / "y_3.data").read_text().replace("1.0000000000e+00", "nan(0)", 1))
    assert model.main(["--dir", str(tmp_path), "--no-sim"]) == 1
    captured = capsys.readouterr()
    assert "y_3.data" in captured.err
    assert " = " not in captured.out


def test_model_needs_the_corner_temperature(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert model.main(["--dir", str(tmp_path), "--no-sim"]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_offsets_of_a_dead_bias_fail(tmp_path):
    (tmp_path / "offset.txt").write_text("v(out_1) = 0.32\nv(ref_1) = 0.321\nv(vbn_1) = 0.52\n"
                                         "v(out_2) = 0.9\nv(ref_2) = 0.9\nv(vbn_2) = 0.0\n")
    with pytest.raises(ModelError, match="did not start"):
        model.offsets(tmp_path, 2)


def test_offsets_are_ref_minus_out(tmp_path):
    (tmp_path / "offset.txt").write_text("v(out_1) = 0.320\nv(ref_1) = 0.323\nv(vbn_1) = 0.52\n"
                                         "v(out_2) = 0.322\nv(ref_2) = 0.320\nv(vbn_2) = 0.52\n")
    assert model.offsets(tmp_path, 2) == pytest.approx([3e-3, -2e-3])


def test_density_points():
    f = np.logspace(4, math.log10(5e9), 300)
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


def test_sweeps_must_match():
    f = np.logspace(4, 10, 601)
    model.check_sweep(f, f.copy(), "same")
    with pytest.raises(ModelError):
        model.check_sweep(f[:-1], f, "shorter")
    with pytest.raises(ModelError):
        model.check_sweep(f * 1.001, f, "shifted")


def test_follower_pair_reads_ref_minus_out(tmp_path):
    # driving the main follower's input: out follows (0.8), ref barely moves (0.01),
    # so ref - out gains -0.79 from out_m; the input draws 2 uA into the block
    f = np.array([1e4, 1e6, 1e8])
    for j, (out, ref) in ((1, (0.8, 0.01)), (2, (0.01, 0.8))):
        columns = {"real(v(out))": np.full(3, out), "imag(v(out))": np.zeros(3),
                   "real(v(ref))": np.full(3, ref), "imag(v(ref))": np.zeros(3),
                   "real(i(v1))": np.full(3, -2e-6 if j == 1 else -1e-9), "imag(i(v1))": np.zeros(3),
                   "real(i(v2))": np.full(3, -1e-9 if j == 1 else -2e-6), "imag(i(v2))": np.zeros(3)}
        write_columns(tmp_path / f"follower_{j}.data", f, columns)
    got_f, gain, y = model.follower_pair(tmp_path)
    assert gain[0, 0] == pytest.approx(-0.79)
    assert gain[0, 1] == pytest.approx(+0.79)
    assert y[0, 0, 0] == pytest.approx(2e-6)
    assert y[0, 1, 0] == pytest.approx(1e-9)
