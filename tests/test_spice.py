"""Tests of the SPICE text readers and the ngspice runs (roapeak.spice)."""

import numpy as np
import pytest

from roapeak import spice
from roapeak.spice import SpiceError


# --- SPICE text ------------------------------------------------------------------------------

@pytest.mark.parametrize("word, value", [("250f", 250e-15), ("1.5meg", 1.5e6), ("10m", 10e-3),
                                         ("5.711053e-08", 5.711053e-8), ("50", 50.0), ("14.14u", 14.14e-6)])
def test_spice_number(word, value):
    assert spice.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["abc", "", "1..5f"])
def test_spice_number_garbled_fails(word):
    with pytest.raises(SpiceError):
        spice.spice_number(word)


TWO_CELLS = """* two cells
.subckt first a b
R1 a m 1k
+ m=1
C1 m b 10f ; a comment
.ends first
.subckt second a b c
L1 a b 1n
.ends second
"""


def test_subcircuit_joins_continuations_and_drops_comments():
    ports, body = spice.subcircuit(TWO_CELLS, "first")
    assert ports == ["a", "b"]
    assert [line.split() for line in body] == [["R1", "a", "m", "1k", "m=1"], ["C1", "m", "b", "10f"]]
    assert spice.subcircuit(TWO_CELLS, "SECOND")[0] == ["a", "b", "c"]


@pytest.mark.parametrize("text, name", [(TWO_CELLS.replace(".subckt second", ".subckt first"), "first"),
                                        (TWO_CELLS.replace(".ends second\n", ""), "second"), ("R1 a b 1k\n", "first")])
def test_subcircuit_twice_unended_or_missing_fails(text, name):
    with pytest.raises(SpiceError, match=name):
        spice.subcircuit(text, name)


def test_elements_and_element():
    _, body = spice.subcircuit(TWO_CELLS, "first")
    found = spice.elements(body, "first")
    assert spice.element(found, "r1", ("m", "a"), "first") == pytest.approx(1e3)
    assert spice.element(found, "c1", ("m", "b"), "first") == pytest.approx(10e-15)
    with pytest.raises(SpiceError, match="c1"):
        spice.element(found, "c1", ("a", "b"), "first")
    with pytest.raises(SpiceError, match="only resistors"):
        spice.elements(["M1 d g s b nmos"], "first")


def test_two_port_needs_two_ports():
    assert spice.two_port(TWO_CELLS, "first")[0] == ["a", "b"]
    with pytest.raises(SpiceError, match="two expected"):
        spice.two_port(TWO_CELLS, "second")


def test_mismatch_header():
    header = "\n".join(["* slow_hot",
                        ".lib /kit/cornerMOSlv.lib mos_ss",
                        ".lib /kit/cornerRES.lib res_wcs",
                        ".lib /kit/cornerCAP.lib cap_wcs_mismatch",
                        ".lib /kit/cornerDIO.lib dio_ss",
                        ".option seed=7 method=gear reltol=1e-4"])
    got = spice.mismatch_header(header, 1).splitlines()
    assert got[1].endswith("mos_ss_mismatch")
    assert got[2].endswith("res_wcs_mismatch")
    assert got[3].endswith("cap_wcs_mismatch")
    assert got[4].endswith("dio_ss")
    assert got[5] == ".option seed=1 method=gear reltol=1e-4"


def test_mismatch_header_without_mos_fails():
    with pytest.raises(SpiceError):
        spice.mismatch_header(".lib /kit/cornerRES.lib res_typ\n", 1)


@pytest.mark.parametrize("text, celsius", [("* fast_cold\n.temp -40\n.param vdd=1.2\n", -40.0),
                                           ("* slow_hot\n.param vdd=1.08\n.TEMP 125\n", 125.0)])
def test_header_temperature(tmp_path, text, celsius):
    (tmp_path / "header.spice").write_text(text)
    assert spice.header_temperature(tmp_path / "header.spice") == celsius


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.2\n", "* tt\n.temp 27\n.temp 125\n", "* tt\n.temp hot\n"])
def test_header_temperature_missing_twice_or_garbled_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(SpiceError):
        spice.header_temperature(tmp_path / "header.spice")


def test_header_temperature_without_a_header_fails(tmp_path):
    with pytest.raises(SpiceError, match="header.spice"):
        spice.header_temperature(tmp_path / "header.spice")


# --- what ngspice wrote ----------------------------------------------------------------------

def test_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(in) = 5.5341350448e-01\nv(xdut.xopen.out_m) = -1.0e-03\n")
    assert spice.printed_values(path, ["v(in)", "v(xdut.xopen.out_m)"]) == {"v(in)": 0.55341350448, "v(xdut.xopen.out_m)": -1e-3}


@pytest.mark.parametrize("text", ["v(in) = 5.5e-01\nsomething else\n", "v(in) = fast\n", "v(out) = 1\n"])
def test_printed_values_garbled_or_missing_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        spice.printed_values(path, ["v(in)"])


def test_point_at_exactly_one_frequency():
    table = {"frequency": np.array([1e4, 1e5, 1e6]), "real(x)": np.array([1.0, 2.0, 3.0]),
             "imag(x)": np.array([0.0, -1.0, 0.5])}
    assert spice.complex_at(table, "x.data", "x", 1e5) == 2 - 1j
    with pytest.raises(SpiceError, match="no point at 2e"):
        spice.point(table, "x.data", 2e5)


# --- the runs --------------------------------------------------------------------------------

def test_prepare_deck_makes_includes_full_paths(tmp_path):
    print("a deck's includes: the run's own file by name, the others beside the deck")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "photodiode.spice").write_text("* photodiode\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    (benches / "b.sp").write_text('title\n.include header.spice\n.include "photodiode.spice"\nr1 a 0 1k\n.end\n')
    run = tmp_path / "run"
    run.mkdir()
    written = spice.prepare_deck(benches / "b.sp", run, {"header.spice": header}, name="c.sp", add_includes=("header.spice",))
    assert written == run / "c.sp"
    assert written.read_text().splitlines() == [
        "title", f'.include "{header}"', f'.include "{header}"',
        f'.include "{(benches / "photodiode.spice").resolve()}"', "r1 a 0 1k", ".end"]


def test_prepare_deck_with_a_missing_include_fails(tmp_path):
    (tmp_path / "b.sp").write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(SpiceError, match="nowhere.spice"):
        spice.prepare_deck(tmp_path / "b.sp", tmp_path, {})


def test_run_files_need_the_signoff_variables(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SpiceError, match="SIGNOFF_NETLIST"):
        spice.run_files()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(SpiceError, match="SIGNOFF_NETLIST"):
        spice.run_files()


def test_ngspice_error_line_fails(tmp_path):
    print("a deck that ngspice cannot run must fail with its log named")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 1k\nq1 a b c nomodel\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="broken.log"):
        spice.ngspice(deck, tmp_path)
