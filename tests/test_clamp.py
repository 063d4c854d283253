"""Tests of the clamp's share and leakage (roapeak.clamp)."""

import pytest

from roapeak import clamp
from roapeak.clamp import ClampError
from roapeak.measure import MeasureError

CORE = """* tia_core
.subckt tia_core in_m fb_m out_m lx_m in_d fb_d out_d lx_d vcas vss vbp vdd vk vcl
XM1MA x_m in_m vss vss sg13_lv_nmos w=60u l=0.13u ng=12 m=1
XMSM x_m vbp vdd vdd sg13_lv_pmos w=100u l=0.5u ng=8 m=1
XMKM in_m vk vss vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1
XMPCM b_m vcl in_m vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XQCMA in_m b_m vss vss npn13G2 Nx=1
XQCMB in_m b_m vss vss npn13G2 Nx=1
XRBCM b_m vss vss rhigh w=0.5e-6 l=18e-6 m=1 b=0
XMPCD b_d vcl in_d vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XQCDA in_d b_d vss vss npn13G2 Nx=1
XQCDB in_d b_d vss vss npn13G2 Nx=1
XRBCD b_d vss vss rhigh w=0.5e-6 l=18e-6 m=1 b=0
.ends tia_core
* alc
.subckt alc out_m out_d vk vcl alc_en vbn vbp vdd vss
XMRP vcl vcl na vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XRLM out_m lp_m vss rhigh w=0.5e-6 l=14.7e-6 m=1 b=0
.ends alc
"""


def names(text, subckt="tia_core"):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == subckt
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            lines.append(words[0])
    return lines


# --- the scratch copies ------------------------------------------------------------------

def test_without_clamps_removes_exactly_the_clamp():
    print("the clamp's eight devices go, the sink, the share, M1 and the alc cell stay")
    text, removed = clamp.without_clamps(CORE)
    assert names(text) == ["XM1MA", "XMSM", "XMKM"]
    assert sorted(kind for kind, _ in removed) == ["mos", "mos", "npn", "npn", "npn", "npn", "rbc", "rbc"]
    assert names(text, "alc") == ["XMRP", "XRLM"]


def test_probed_moves_the_input_pins_behind_a_source():
    print("each clamp device's pin on in_m or in_d moves to <input>_clamp, and a 0 V source joins them")
    text = clamp.probed(CORE)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()[:1] != ["*"] and line.strip()}
    assert lines["XMPCM"][1:5] == ["b_m", "vcl", "in_m_clamp", "vdd"]
    assert lines["XQCDA"][1:5] == ["in_d_clamp", "b_d", "vss", "vss"]
    assert lines["XMKM"][1:5] == ["in_m", "vk", "vss", "vss"]
    assert lines["XM1MA"][1:5] == ["x_m", "in_m", "vss", "vss"]
    assert lines["vin_m_clamp"] == ["vin_m_clamp", "in_m", "in_m_clamp", "0"]
    assert lines["vin_d_clamp"] == ["vin_d_clamp", "in_d", "in_d_clamp", "0"]
    assert names(text)[-2:] == ["vin_m_clamp", "vin_d_clamp"]
    assert names(text, "alc") == ["XMRP", "XRLM"]


@pytest.mark.parametrize("drop", ["XQCMA", "XMPCD", "XRBC"])
def test_a_core_without_part_of_its_clamp_fails(drop):
    text = "\n".join(line for line in CORE.splitlines() if not line.startswith(drop))
    if drop == "XQCMA":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("XQCMB"))
    with pytest.raises(ClampError):
        clamp.without_clamps(text)
    with pytest.raises(ClampError):
        clamp.probed(text)


@pytest.mark.parametrize("text", [
    CORE.replace(".subckt tia_core", ".subckt tia_other"),
    CORE + CORE,
    CORE.replace(".ends tia_core", ""),
    CORE.replace("XQCMB in_m b_m vss vss npn13G2 Nx=1", "XQCMB in_m b_m\n+ vss vss npn13G2 Nx=1"),
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(ClampError):
        clamp.without_clamps(text)


def test_deck_with_height_known_answer_and_garbled():
    deck = clamp.ECHO_DECK.read_text()
    copy = clamp.deck_with_height(deck, "100u")
    assert [line for line in copy.splitlines() if line.startswith(".param height")] == [".param height=100u"]
    with pytest.raises(ClampError):
        clamp.deck_with_height(deck.replace(".param height=20u", ""), "100u")
    with pytest.raises(ClampError):
        clamp.deck_with_height(deck + ".param height=5u\n", "100u")


# --- the figures and their budgets ------------------------------------------------------------

GAINS = {("20", True): 68.45, ("20", False): 68.49, ("100", True): 67.50, ("100", False): 67.54}


def test_figures_known_answer():
    print("share = with less without; compression = 100 uA less 20 uA, both with the clamps")
    out = clamp.figures(GAINS, {"in_m": 0.30, "in_d": -0.31})
    assert out["share_20_db"] == pytest.approx(-0.04)
    assert out["share_100_db"] == pytest.approx(-0.04)
    assert out["compression_db"] == pytest.approx(-0.95)
    assert out["leak_ua"] == pytest.approx(-0.31)
    assert clamp.figures(GAINS, {"in_m": -0.31, "in_d": 0.30})["leak_ua"] == pytest.approx(-0.31)


def values(share=-0.04, leak_m=0.3, leak_d=0.3):
    return {"share_20_db": share, "share_100_db": share, "leak_in_m_ua": leak_m, "leak_in_d_ua": leak_d}


def test_judge_misses_a_share_at_any_corner_and_a_leak_only_at_125_c():
    table = {"tt": values(share=-0.31, leak_m=0.9), "slow_hot": values(leak_d=0.6), "fast_hot": values(leak_m=-0.6)}
    temps = {"tt": 27, "slow_hot": 125, "fast_hot": 125}
    misses = clamp.judge(table, temps)
    assert len(misses) == 4
    assert sum("share" in miss and "at tt" in miss for miss in misses) == 2
    assert any("in_d 0.600 uA at slow_hot" in miss for miss in misses)
    assert any("in_m -0.600 uA at fast_hot" in miss for miss in misses)
    assert clamp.judge({"tt": values(share=-0.3, leak_m=0.5)}, {"tt": 125}) == []


def test_gather_missing_or_garbled_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError):
        clamp.gather(tmp_path, ["tt"])
    (tmp_path / "tt" / "command.log").write_text("# netlists: tia_core schematic\ngain_20_db = 68.4\n")
    (tmp_path / "tt" / "header.spice").write_text(".temp 27\n")
    with pytest.raises(ClampError, match="no figure"):
        clamp.gather(tmp_path, ["tt"])
    (tmp_path / "tt" / "command.log").write_text("# netlists: tia_core schematic\ngain_20_db = 6x8\n")
    with pytest.raises(MeasureError):
        clamp.gather(tmp_path, ["tt"])


def test_gather_and_report_known_answer(tmp_path):
    for corner, temp, leak in (("tt", 27, 0.3), ("slow_hot", 125, 0.7)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "header.spice").write_text(f".temp {temp}\n")
        lines = ["# netlists: tia_core schematic"] + [f"{name} = {value}" for name, value in {
            "gain_20_db": 68.45, "gain_100_db": 67.5, "share_20_db": -0.04, "share_100_db": -0.034,
            "compression_db": -0.95, "leak_in_m_ua": leak, "leak_in_d_ua": 0.31}.items()]
        (tmp_path / corner / "command.log").write_text("\n".join(lines) + "\n")
    table, temps, views = clamp.gather(tmp_path, ["tt", "slow_hot"])
    assert temps == {"tt": 27, "slow_hot": 125}
    assert views == "tia_core schematic"
    text, misses = clamp.report(table, temps)
    assert misses == ["leakage from in_m 0.700 uA at slow_hot (budget 0.5 uA at 125 C)"]
    assert "| slow_hot (125 C) | 68.45 | 67.50 | -0.040 | -0.034 | -0.95 | 0.700 | 0.310 |" in text
