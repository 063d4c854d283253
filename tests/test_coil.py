"""Tests of the peaking coil's lumped model (roapeak.coil)."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from roapeak import coil

REPO = Path(__file__).resolve().parent.parent

# One geometry for the known answers: n 5, w 10 um, s 5 um, d_out 300 um.
#   d_in  = 300 - 2*5*10 - 2*4*5 = 160 um
#   d_avg = (300 + 160) / 2 = 230 um,  rho = 140 / 460 = 0.304348
#   mu0 n^2 d_avg = 4 pi 1e-7 * 25 * 230e-6 = 7.22566e-9
D_OUT, D_IN = 300e-6, 160e-6

# Square, c1..c4 = 1.27, 2.07, 0.18, 0.13:
#   ln(2.07 / 0.304348) = 1.917133,  0.18 rho = 0.054783,  0.13 rho^2 = 0.012042
#   bracket = 1.983957;  L = 7.22566e-9 * 1.27/2 * 1.983957 = 9.103 nH
L_SQUARE = 9.103e-9
# Octagonal, c1..c4 = 1.07, 2.29, 0.00, 0.19:
#   ln(2.29 / 0.304348) = 2.018136,  0.19 rho^2 = 0.017599
#   bracket = 2.035735;  L = 7.22566e-9 * 1.07/2 * 2.035735 = 7.870 nH
L_OCTAGONAL = 7.870e-9


def test_square_known_answer():
    assert coil.inductance("square", 5, D_OUT, D_IN) == pytest.approx(L_SQUARE, rel=0.01)


def test_octagonal_known_answer():
    assert coil.inductance("octagonal", 5, D_OUT, D_IN) == pytest.approx(L_OCTAGONAL, rel=0.01)


def test_square_over_octagonal_ratio():
    # (1.27 * 1.983957) / (1.07 * 2.035735) = 1.15672: square above octagonal by 15.7 %
    ratio = coil.inductance("square", 5, D_OUT, D_IN) / coil.inductance("octagonal", 5, D_OUT, D_IN)
    assert ratio == pytest.approx(1.15672, rel=0.002)


def test_swapped_diameters_rejected():
    with pytest.raises(ValueError, match="d_in"):
        coil.inductance("square", 5, D_IN, D_OUT)


def test_inner_diameter():
    assert coil.inner_diameter(5, 10e-6, 5e-6, 300e-6) == pytest.approx(160e-6)


def test_series_resistance_q8_at_1ghz():
    # R = 2 pi * 1e9 * 8e-9 / 8 = 2 pi = 6.2832 ohm
    assert coil.series_resistance(8e-9) == pytest.approx(2 * math.pi, rel=1e-9)


def test_oxide_capacitance():
    # 1 mm of 4 um trace: 4.1 * 8.8542e-12 * 1e-3 * 4e-6 / 11.2e-6 = 12.965 fF
    assert coil.oxide_capacitance(1e-3, 4e-6) == pytest.approx(12.965e-15, rel=1e-3)


def test_model_octagonal_cox_and_resonance():
    # l = 5 * 8 * 230 um * tan(pi/8) = 3.81076 mm
    # Cox = 4.1 * 8.8542e-12 * 3.81076e-3 * 10e-6 / 11.2e-6 = 123.52 fF
    # f_self = 1 / (2 pi sqrt(7.870 nH * 61.76 fF)) = 7.219 GHz
    c = coil.model(coil.Geometry("octagonal", 5, 10.0, 5.0, 300.0))
    assert c.L == pytest.approx(L_OCTAGONAL, rel=0.01)
    assert c.Cox == pytest.approx(123.52e-15, rel=1e-3)
    assert c.f_self == pytest.approx(7.219e9, rel=2e-3)


@pytest.mark.parametrize(
    "shape, n, w, s, d_out",
    [
        ("octagonal", 0, 4.0, 2.0, 300.0),      # n <= 0
        ("octagonal", -3, 4.0, 2.0, 300.0),
        ("octagonal", "six", 4.0, 2.0, 300.0),  # n not a number
        ("octagonal", True, 4.0, 2.0, 300.0),
        ("octagonal", 30, 4.0, 2.0, 300.0),     # turns do not fit: d_in <= 0
        ("octagonal", 8, 0.0, 2.0, 300.0),      # w <= 0
        ("octagonal", 8, -4.0, 2.0, 300.0),
        ("octagonal", 8, 4.0, -2.0, 300.0),     # s < 0
        ("octagonal", 8, 4.0, 2.0, 0.0),        # d_out <= 0
        ("octagonal", 8, 4.0, 2.0, -300.0),
        ("nokit", 8, 4.0, 2.0, 300.0),          # unknown shape
    ],
)
def test_bad_geometry_raises(shape, n, w, s, d_out):
    with pytest.raises(ValueError):
        coil.Geometry(shape, n, w, s, d_out)


def test_d_in_not_below_d_out_raises():
    with pytest.raises(ValueError):
        coil.inductance("octagonal", 8, 200e-6, 200e-6)
    with pytest.raises(ValueError):
        coil.inductance("octagonal", 8, 200e-6, 0.0)


def _toml(tmp_path, body):
    path = tmp_path / "geometry.toml"
    path.write_text(body)
    return path


GOOD = '[coil]\nshape = "octagonal"\nn = 8\nw = 4.0\ns = 2.0\nd_out = 315.0\n'


def test_toml_missing_and_unknown_keys(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        coil.load_geometry(_toml(tmp_path, GOOD.replace("s = 2.0\n", "")))
    with pytest.raises(ValueError, match="unknown"):
        coil.load_geometry(_toml(tmp_path, GOOD + "h = 3.0\n"))
    with pytest.raises(ValueError, match="unknown"):
        coil.load_geometry(_toml(tmp_path, GOOD + "[extra]\nx = 1\n"))
    assert coil.load_geometry(_toml(tmp_path, GOOD)).n == 8


def test_committed_geometry():
    c = coil.model(coil.load_geometry(REPO / "roapeak" / "coil.toml"))
    assert c.geometry.shape == "octagonal" and c.geometry.d_out <= 450
    # the corner closure's coil (design notes, section "Closing the corners"): 50 to 70 nH,
    # inside the range compared with field solvers, self-resonance above 3 GHz
    assert 50e-9 <= c.L <= 70e-9
    assert coil.outside_compared_range(c) == []
    assert c.f_self > 3e9


def _run(*args):
    return subprocess.run([sys.executable, "-m", "roapeak.coil", *args],
                          cwd=REPO, capture_output=True, text=True)


def test_writer_subcircuit_matches_printed_values(tmp_path):
    out = tmp_path / "new" / "roapeak_coil.spice"
    r = _run("--out", str(out), "--set", "n=6")
    assert r.returncode == 0, r.stderr
    printed = dict(part.split(" = ") for part in r.stdout.strip().split(", "))
    text = out.read_text()
    assert text.startswith("* generated by python -m roapeak.coil from roapeak/coil.toml")
    cards = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert cards[0] == [".subckt", "roapeak_coil", "a", "b"]
    assert cards[-1] == [".ends", "roapeak_coil"]
    elements = {c[0]: (c[1], c[2], float(c[3])) for c in cards[1:-1]}
    assert set(elements) == {"L1", "R1", "C1", "C2"}
    assert elements["L1"][:2] == ("a", "m") and elements["R1"][:2] == ("m", "b")
    assert elements["C1"][:2] == ("a", "0") and elements["C2"][:2] == ("b", "0")
    assert elements["L1"][2] * 1e9 == pytest.approx(float(printed["L"].split()[0]), rel=1e-3)
    assert elements["R1"][2] == pytest.approx(float(printed["R"].split()[0]), rel=1e-3)
    cox = float(printed["Cox"].split()[0]) * 1e-15
    assert elements["C1"][2] == pytest.approx(cox / 2, rel=1e-3)
    assert elements["C2"][2] == pytest.approx(cox / 2, rel=1e-3)
    # the override reached the model: 6 turns, not the committed 9
    assert "* n      6 turns" in text


@pytest.mark.parametrize("body", [None, "[coil\nshape = octagonal\n", ""])
def test_writer_bad_geometry_file_fails(tmp_path, body):
    path = tmp_path / "geometry.toml"
    if body is not None:
        path.write_text(body)
    out = tmp_path / "x.spice"
    r = _run("--geometry", str(path), "--out", str(out))
    assert r.returncode != 0
    assert "error" in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("item", ["n=abc", "n=-1", "h=3", "n"])
def test_writer_bad_set_fails(tmp_path, item):
    r = _run("--out", str(tmp_path / "x.spice"), "--set", item)
    assert r.returncode != 0
    assert "error" in r.stderr


# Range compared with field solvers (Mohan, section "Comparison to field solvers")

def test_geometry_inside_compared_range():
    # octagonal, 10 turns of 2 um at 2 um, d_out 380 um: L about 69.6 nH, rho 0.12
    c = coil.model(coil.Geometry("octagonal", 10, 2.0, 2.0, 380.0))
    assert 60e-9 < c.L < 70e-9
    assert coil.outside_compared_range(c) == []
    assert coil.range_report(c).startswith("inside")


def test_geometry_outside_compared_range_by_inductance():
    # the first cut's coil: 12 turns, d_out 390 um, about 94.7 nH, over the 70 nH bound
    c = coil.model(coil.Geometry("octagonal", 12, 2.0, 2.0, 390.0))
    outside = coil.outside_compared_range(c)
    assert len(outside) == 1 and outside[0].startswith("L_nH 94.7")
    assert coil.range_report(c).startswith("OUTSIDE")


def test_geometry_outside_compared_range_by_diameter_and_spacing():
    # d_out 450 um is over 400; s/w = 8 / 2 = 4 is over 3; L stays small (3 turns)
    c = coil.model(coil.Geometry("octagonal", 3, 2.0, 8.0, 450.0))
    names = [item.split()[0] for item in coil.outside_compared_range(c)]
    assert names == ["d_out", "s/w"]


def test_range_report_in_command_output_and_header(tmp_path):
    out = tmp_path / "coil.spice"
    done = subprocess.run(
        [sys.executable, "-m", "roapeak.coil", "--set", "n=12", "--set", "d_out=390", "--out", str(out)],
        capture_output=True, text=True, cwd=REPO)
    assert done.returncode == 0, done.stderr
    assert "geometry OUTSIDE the range compared with field solvers" in done.stdout
    assert "* range  OUTSIDE" in out.read_text()
