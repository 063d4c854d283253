"""Tests of the margins against the source (roapeak.margins)."""

import numpy as np
import pytest

from roapeak import margins, model, spice
from roapeak.margins import CASES, FIGURES, MarginsError
from roapeak.measure import MeasureError, phase_margin

ROOT = margins.ROOT
PHOTODIODE = (ROOT / "benches" / "photodiode.spice").read_text()
TOP_LEVEL = (ROOT / "spice" / "roapeak.spice").read_text()
LIMITS = {"zt_db": (66, None, "dBohm"), "bw_ghz": (1.0, None, "GHz"),
          "peaking_db": (None, 1.5, "dB"), "pm_deg": (50, None, "deg")}


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in spice.subcircuit(text, "photodiode")[1]}


# --- the copies -------------------------------------------------------------------------

def test_photodiode_copy_known_answer():
    print("photodiode: 300 fF with 200 ohm, the pad kept")
    got = elements(margins.photodiode_copy(PHOTODIODE, junction="300f", series="200"))
    assert got == {"Cj": ["pd", "0", "300f"], "Rs": ["pd", "in", "200"], "Cpad": ["in", "0", "50f"]}


def test_photodiode_copy_changes_only_what_is_given():
    assert elements(margins.photodiode_copy(PHOTODIODE, series="10")) == {
        "Cj": ["pd", "0", "250f"], "Rs": ["pd", "in", "10"], "Cpad": ["in", "0", "50f"]}
    assert elements(margins.photodiode_copy(PHOTODIODE, junction="200f"))["Rs"] == ["pd", "in", "50"]
    assert elements(margins.photodiode_copy(PHOTODIODE)) == elements(PHOTODIODE)


@pytest.mark.parametrize("text", [
    ".subckt photodiode pd in\nCj pd 0 250f\nCpad in 0 50f\n.ends photodiode\n",
    ".subckt photodiode pd in\nCj pd 0 250f\nCj2 pd 0 1f\nRs pd in 50\nRs pd in 50\n.ends photodiode\n",
    ".subckt photodiode pd in\nCj pd 0 250f m=2\nRs pd in 50\n.ends photodiode\n",
    ".subckt other pd in\nCj pd 0 250f\nRs pd in 50\n.ends other\n",
])
def test_photodiode_copy_without_its_elements_fails(text):
    with pytest.raises(MarginsError):
        margins.photodiode_copy(text, junction="200f", series="10")


def test_top_level_copy_adds_to_each_lx():
    print("top level: 20 fF more on lx_m and lx_d, 10 fF of wire load on each already")
    copy = margins.top_level_copy(TOP_LEVEL, "20f")
    loads, _ = model.top_level(copy)
    femto = {net: value * 1e15 for net, value in loads.items()}
    assert femto["lx_m"] == pytest.approx(30)
    assert femto["lx_d"] == pytest.approx(30)
    assert femto["out_m"] == pytest.approx(10)
    assert femto["vk"] == pytest.approx(10)
    # the IP itself and everything else as written
    assert spice.subcircuit(copy, "roapeak") == spice.subcircuit(TOP_LEVEL, "roapeak")
    assert margins.top_level_copy(TOP_LEVEL, "") == TOP_LEVEL


@pytest.mark.parametrize("text", [
    ".subckt roapeak in out ref vdd vss\n.ends roapeak\n",
    ".subckt roapeak_open in out vdd vss\nCw out vss 5f\n.ends roapeak_open\n",
])
def test_top_level_copy_without_its_nets_fails(text):
    with pytest.raises(MeasureError):
        margins.top_level_copy(text, "20f")


def test_cases_cover_the_brief():
    got = {(case.junction, case.series, case.lx_more, case.ambient) for case in CASES}
    assert got == {("", "", "", ""), ("200f", "", "", ""), ("300f", "", "", ""), ("350f", "", "", ""),
                   ("", "10", "", ""), ("", "200", "", ""), ("200f", "10", "", ""), ("300f", "200", "", ""),
                   ("", "", "20f", ""), ("", "", "", "50u"), ("", "", "", "100u"), ("", "", "", "200u")}
    assert len({case.name for case in CASES}) == len(CASES)


# --- ambient light on the decks -------------------------------------------------------------

def source_line(text):
    return [line.split() for line in text.splitlines() if line.split()[:1] == ["iph"]]


@pytest.mark.parametrize("bench, ac", [("ac", "1"), ("loop", "0")])
def test_deck_with_light_sets_the_dc_value_only(bench, ac):
    print(f"{bench} deck: 100 uA of DC photocurrent, the ac value kept")
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    copy = margins.deck_with_light(text, "100u")
    assert source_line(copy) == [["iph", "0", "pd", "dc", "100u", "ac", ac]]
    others = [line for line in copy.splitlines() if line.split()[:1] != ["iph"]]
    assert others == [line for line in text.splitlines() if line.split()[:1] != ["iph"]]
    assert margins.deck_with_light(text, "") == text


@pytest.mark.parametrize("text", [
    "title\nvdd vdd 0 1.2\n.end\n",
    "title\niph 0 pd dc 0 ac 1\niph 0 pd dc 0 ac 1\n.end\n",
    "title\niph 0 pd 0 ac 1\n.end\n",
    "title\niph 0 pd ac 1 dc\n.end\n",
])
def test_deck_with_light_without_a_single_source_fails(text):
    with pytest.raises(MarginsError):
        margins.deck_with_light(text, "50u")


# --- limits, misses and the worst corner --------------------------------------------------

def test_locked_limits_of_the_project():
    assert margins.locked_limits(ROOT / "signoff" / "roapeak.limits.toml") == LIMITS


def spec_rows(bandwidth):
    return "".join(f'[[spec]]\nname = "{row}"\nfigure = "{bench}.{name}"\n{bound}\n'
                   for name, (bench, row, _), bound in zip(FIGURES, FIGURES.values(),
                                                           ["min = 66", bandwidth, "max = 1.5", "min = 50"]))


def test_locked_limits_leave_out_the_stretch_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(spec_rows('min = 1.5\nstretch = true\n[[spec]]\nname = "bandwidth"\nfigure = "ac.bw_ghz"\nmin = 1.0'))
    assert margins.locked_limits(path)["bw_ghz"] == (1.0, None, "")
    path.write_text(spec_rows("min = 1.5\nstretch = true"))
    with pytest.raises(MarginsError, match="no single locked row bandwidth"):
        margins.locked_limits(path)


def test_locked_limits_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(spec_rows("min = 1.0\nmax = 3.0"))
    with pytest.raises(MarginsError, match="no single locked row bandwidth"):
        margins.locked_limits(path)
    path.write_text("[[spec]\nname = ")
    with pytest.raises(MarginsError):
        margins.locked_limits(path)
    with pytest.raises(MarginsError):
        margins.locked_limits(tmp_path / "none.toml")


def test_missed_at_the_limit_and_either_side():
    assert not margins.missed(1.0, LIMITS["bw_ghz"])
    assert margins.missed(0.999, LIMITS["bw_ghz"])
    assert not margins.missed(1.5, LIMITS["peaking_db"])
    assert margins.missed(1.501, LIMITS["peaking_db"])


@pytest.mark.parametrize("values, figure, expected", [
    ({"tt": 1.75, "slow_hot": 1.28}, "bw_ghz", "slow_hot"),
    ({"slow_hot": 1.28, "tt": 1.75}, "bw_ghz", "slow_hot"),
    ({"tt": 0.2, "fast_cold": 1.6}, "peaking_db", "fast_cold"),
    ({"fast_cold": 1.6, "tt": 0.2}, "peaking_db", "fast_cold"),
])
def test_worst_either_order(values, figure, expected):
    assert margins.worst(values, LIMITS[figure]) == expected


# --- reading the corners' logs and the report -----------------------------------------------

def log_text(changes=None, netlists="tia_core extracted by Magic, sf_buffer schematic"):
    values = {f"{case.name}_{name}": value for case in CASES
              for name, value in {"zt_db": 68.0, "bw_ghz": 1.5, "peaking_db": 0.5, "pm_deg": 70.0}.items()}
    values.update(changes or {})
    return f"# netlists: {netlists}\n# margins: nominal\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


def corner_logs(tmp_path, texts):
    logs = {}
    for corner, text in texts.items():
        (tmp_path / corner).mkdir()
        logs[corner] = tmp_path / corner / "command.log"
        logs[corner].write_text(text)
    return logs


def test_report_known_answer(tmp_path):
    logs = corner_logs(tmp_path, {"tt": log_text(), "fast_cold": log_text({"pd200_peaking_db": 1.6, "pd300_rs200_bw_ghz": 0.926})})
    table = margins.gather(logs)
    assert table["fast_cold"]["pd200"]["peaking_db"] == 1.6
    text, misses = margins.report(table, LIMITS, margins.run_line(logs, "abc1234"))
    print(text)
    assert misses == ["bandwidth 0.926 GHz at fast_cold with Cj 300 fF, Rs 200 ohm (limit at least 1 GHz)",
                      "peaking above midband 1.60 dB at fast_cold with Cj 200 fF (limit at most 1.5 dB)"]
    assert "| Cj 200 fF | 0.50 | 1.60 (missed) | 1.60 (fast_cold) |" in text
    assert "| Cj 300 fF, Rs 200 ohm | 1.500 | 0.926 (missed) | 0.926 (fast_cold) |" in text
    assert "| nominal (Cj 250 fF, Rs 50 ohm) | 68.00 | 68.00 | 68.00 (tt) |" in text
    assert text.startswith("From `make margins` at commit abc1234: tia_core extracted by Magic, sf_buffer schematic;")
    assert "| peaking above midband (dB), at most 1.5 dB | tt | fast_cold | worst |" in text
    assert "Misses of a locked limit (2):\n\n- missed: bandwidth 0.926 GHz" in text


def test_report_without_misses(tmp_path):
    table = margins.gather(corner_logs(tmp_path, {"tt": log_text()}))
    text, misses = margins.report(table, LIMITS)
    assert misses == [] and "Every case meets every locked limit" in text


@pytest.mark.parametrize("text, match", [
    (log_text().replace("lx20_pm_deg = 70.0\n", ""), "no figure lx20_pm_deg"),
    (log_text().replace("pd350_bw_ghz = 1.5", "pd350_bw_ghz = nan?"), "not a number"),
    ("roapeak.margins: error: ac.sp: ngspice exit 1\n", "no figure"),
])
def test_gather_missing_or_garbled_fails(tmp_path, text, match):
    with pytest.raises(MarginsError, match=match):
        margins.gather(corner_logs(tmp_path, {"tt": text}))


def test_gather_missing_corner_fails(tmp_path):
    with pytest.raises(MarginsError, match="no such file"):
        margins.gather({"tt": tmp_path / "tt" / "command.log"})


def test_run_line_needs_one_netlist(tmp_path):
    logs = corner_logs(tmp_path, {"tt": log_text(), "slow_hot": log_text(netlists="tia_core schematic")})
    with pytest.raises(MarginsError, match="different netlists"):
        margins.run_line(logs, "abc1234")
    (tmp_path / "tt" / "command.log").write_text(log_text().replace("# netlists: ", "# "))
    with pytest.raises(MarginsError, match="0 lines"):
        margins.run_line({"tt": tmp_path / "tt" / "command.log"}, "abc1234")


def test_run_line_names_the_form(tmp_path):
    print("the merged form: its netlist is included by path and carries no label")
    logs = corner_logs(tmp_path, {"tt": log_text(netlists="sf_buffer schematic, bias schematic")})
    line = margins.run_line(logs, "abc1234", form="tia_core merged")
    assert line.startswith("From `make margins` at commit abc1234: tia_core merged, sf_buffer schematic, bias schematic;")


def test_netlist_views():
    text = ("* The cells of bench margins\n* tia_core, extracted by Magic\n.subckt tia_core a b\n.ends tia_core\n"
            "* bias\n.subckt bias a b\n.ends bias\n* a comment, not a cell\n")
    assert margins.netlist_views(text) == {"tia_core": "extracted by Magic", "bias": "schematic"}
    with pytest.raises(MarginsError):
        margins.netlist_views(".subckt bias a b\n.ends bias\n")


# --- the command ---------------------------------------------------------------------------

def test_run_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert margins.main(["run", "--dir", str(tmp_path)]) == 1
    assert margins.main(["run", "--dir", str(tmp_path), "--case", "pd999"]) == 1
    errors = capsys.readouterr().err
    assert "SIGNOFF_HEADER" in errors and "no case pd999" in errors


def test_table_command_fails_on_a_missing_corner(tmp_path, capsys):
    corner_logs(tmp_path, {"tt": log_text()})
    assert margins.main(["table", str(tmp_path), "--corners", "tt,slow_hot"]) == 1
    assert "slow_hot" in capsys.readouterr().err


# --- the stage's loop under light --------------------------------------------------------

F = np.logspace(3, 10.5, 751)


def two_poles(f, t0=10.0, pole_hz=300e6, high_pass_hz=0.0):
    s = 2j * np.pi * f
    t = t0 / (1 + s / (2 * np.pi * pole_hz)) ** 2
    if high_pass_hz:
        t = t * (s / (2 * np.pi * high_pass_hz)) / (1 + s / (2 * np.pi * high_pass_hz))
    return t


def test_stage_margin_known_answer():
    print("two equal poles, T0 = 10: |T| = 1 at 3 times the pole, margin 180 - 2 atan(3) = 36.87 deg")
    margin, fc = margins.stage_margin(F, two_poles(F))
    assert margin == pytest.approx(36.87, abs=0.05)
    assert fc == pytest.approx(900e6, rel=0.01)
    assert margin == pytest.approx(phase_margin(F, two_poles(F))[0], abs=1e-6)


def test_stage_margin_under_light_reads_the_stage_crossing():
    print("the same loop with a 100 kHz high-pass: |T| = 0.1 at 1 kHz, the stage's margin unchanged")
    t = two_poles(F, high_pass_hz=100e3)
    assert abs(t[0]) < 1
    with pytest.raises(MeasureError):
        phase_margin(F, t)
    margin, fc = margins.stage_margin(F, t)
    assert margin == pytest.approx(36.87, abs=0.05)
    assert fc == pytest.approx(900e6, rel=0.01)


@pytest.mark.parametrize("t, f", [
    (-two_poles(F), F),                                   # positive feedback at midband
    (two_poles(F, t0=0.5), F),                            # no gain at midband
    (two_poles(F, pole_hz=1e12), F),                      # no crossing within the sweep
    (two_poles(F[F > 1e8]), F[F > 1e8]),                  # the sweep starts above midband
])
def test_stage_margin_undecided_fails(t, f):
    with pytest.raises(MarginsError):
        margins.stage_margin(f, t)


def write_loop(folder, loop, t):
    """Injection files whose T is t: Tv = Ti = 2T + 1 gives T = (Tv Ti - 1)/(2 + Tv + Ti)."""
    vx, iy = -(2 * t + 1), 1 / (2 * t + 2)
    with open(folder / f"{loop}_v.data", "w") as handle:
        handle.write("frequency real(vy) imag(vy) real(vx) imag(vx)\n")
        for f, x in zip(F, vx):
            handle.write(f"{f:.9e} 1 0 {x.real:.12e} {x.imag:.12e}\n")
    with open(folder / f"{loop}_i.data", "w") as handle:
        handle.write("frequency real(iy) imag(iy)\n")
        for f, y in zip(F, iy):
            handle.write(f"{f:.9e} {y.real:.12e} {y.imag:.12e}\n")


@pytest.mark.parametrize("main, dummy", [(10.0, 20.0), (20.0, 10.0)])
def test_stage_loop_margin_takes_the_lesser_loop(tmp_path, main, dummy):
    print(f"main T0 {main:g}, dummy T0 {dummy:g}: the lesser margin is the T0 = 20 loop's")
    write_loop(tmp_path, "main", two_poles(F, t0=main, high_pass_hz=100e3))
    write_loop(tmp_path, "dummy", two_poles(F, t0=dummy, high_pass_hz=100e3))
    expected = 180 - 2 * np.degrees(np.arctan(np.sqrt(20 - 1)))
    assert margins.stage_loop_margin(tmp_path)["pm_deg"] == pytest.approx(expected, abs=0.05)


def test_stage_loop_margin_missing_or_garbled_fails(tmp_path):
    write_loop(tmp_path, "main", two_poles(F))
    with pytest.raises(MeasureError):
        margins.stage_loop_margin(tmp_path)
    write_loop(tmp_path, "dummy", two_poles(F))
    (tmp_path / "dummy_i.data").write_text("frequency real(iy) imag(iy)\n1 x 0\n2 0 0\n3 0 0\n")
    with pytest.raises(MeasureError):
        margins.stage_loop_margin(tmp_path)
