"""Tests of the merged form of the extracted core (roapeak.merged, roapeak.forms)."""

import tomllib

import pytest

from roapeak import forms, merged
from roapeak.model import ROOT, spice_number

CASE = ROOT / "tests" / "cases" / "merged" / "extracted.spice"
LIMITS = ROOT / "signoff" / "roapeak.limits.toml"
CORNERS = ["tt", "fast_cold"]


def devices(text):
    """{name: (nodes, model, {parameter: value})} of the MOS lines in a netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5] in merged.MOS_MODELS:
            params = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                params[key] = int(value) if key in ("ng", "pre_layout") else spice_number(value)
            found[words[0]] = (words[1:5], words[5], params)
    return found


@pytest.fixture
def merged_case(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merged.main([str(CASE), str(out)]) == 0
    return out.read_text(), capsys.readouterr().out


# --- merging ---------------------------------------------------------------------------

def test_fingers_merged_by_hand(merged_case):
    print("four NMOS fingers of 2u, the second and fourth with drain and source swapped")
    text, _ = merged_case
    nodes, model, params = devices(text)["X0"]
    assert (nodes, model) == (["out", "in", "vss", "vss"], "sg13_lv_nmos")
    assert params["ng"] == 4 and params["pre_layout"] == 1
    # out holds two shared diffusions (four halves of 0.38p), vss both ends (0.68p) and one shared
    expected = {"w": 8e-6, "l": 0.13e-6, "ad": 1.52e-12, "pd": 9.52e-6, "as": 2.12e-12, "ps": 14.12e-6}
    assert {key: params[key] for key in expected} == pytest.approx(expected)


def test_sums_equal_the_kit_formula_for_abutted_fingers(merged_case):
    print("two PMOS fingers: the kit's own as/ad/ps/pd for ng=2 with z1 = 0.34u, z2 = 0.38u")
    text, _ = merged_case
    nodes, _, params = devices(text)["X4"]
    assert nodes == ["out", "bias", "vdd", "vdd"]
    width, z1, z2, ng = 3e-6, 0.34e-6, 0.38e-6, 2
    kit = {"as": width * 2 * z1, "ad": width * z2 / 2 * ng,
           "ps": 2 * (width * 2 + 2 * z1), "pd": (width + z2) * ng}
    assert {key: params[key] for key in kit} == pytest.approx(kit)
    assert params["w"] == pytest.approx(6e-6) and params["ng"] == 2


def test_other_length_or_other_nets_not_merged(merged_case):
    text, _ = merged_case
    found = devices(text)
    assert sorted(found) == ["X0", "X4", "X5", "X7", "X8"]
    assert found["X5"][2]["l"] == pytest.approx(0.26e-6) and found["X5"][2]["ng"] == 1
    assert found["X7"][0] == ["out", "bias", "vss", "vss"] and found["X7"][2]["ng"] == 1
    # a lone finger keeps its own areas and becomes the kit's device too
    assert found["X7"][2]["as"] == pytest.approx(0.68e-12) and found["X7"][2]["pre_layout"] == 1


def test_everything_else_kept_in_place(merged_case):
    text, _ = merged_case
    lines = text.splitlines()
    kept = ["X9 out in vss rppd l=10u w=1u", "X10 vdd out vss npn13G2 Nx=1", "Cw0 in vss 1.5e-15",
            "Cw1 out in 2.2e-17", "Rfloat0 net_1 0 1e15"]
    assert [line for line in lines if line.split()[0] in ("X9", "X10", "Cw0", "Cw1", "Rfloat0")] == kept
    assert lines[0] == "* demo, extracted by Magic"
    assert ".subckt demo in out bias vss vdd" in lines and lines[-1] == ".ends demo"
    assert "pre_layout=0" not in text


def test_summary_per_model(merged_case):
    _, printed = merged_case
    print(printed)
    assert "sg13_lv_nmos: 7 instances before, 4 after (w 14 um in both)" in printed
    assert "sg13_lv_pmos: 2 instances before, 1 after (w 6 um in both)" in printed


def test_finger_order_does_not_matter(tmp_path):
    print("the same fingers in reverse order: the same device, its areas on the same nets")
    lines = CASE.read_text().splitlines()
    fingers = [line for line in lines if line.split()[0] in ("X0", "X1", "X2", "X3")]
    others = [line for line in lines if line not in fingers]
    reverse = tmp_path / "reverse.spice"
    reverse.write_text("\n".join(others[:2] + fingers[::-1] + others[2:]) + "\n")
    assert merged.main([str(reverse), str(tmp_path / "out.spice")]) == 0
    nodes, _, params = devices((tmp_path / "out.spice").read_text())["X3"]
    assert nodes[0] == "vss" and nodes[2] == "out"
    assert params["as"] == pytest.approx(1.52e-12) and params["ad"] == pytest.approx(2.12e-12)


# --- refusals --------------------------------------------------------------------------

@pytest.mark.parametrize("change, says", [
    (("Cw0 in vss 1.5e-15", "Cw0 in vss"), "cut short"),
    (("X2 out in vss vss", "X2 out in vss"), "needs 4 nodes"),
    (("as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0\nX3", "as=junk ps=2.38u w=2u l=0.13u pre_layout=0\nX3"), ", as: not a SPICE number"),
    (("X7 out bias vss vss sg13_lv_nmos ad=0.68p", "X7 out bias vss vss sg13_lv_nmos ad=0.68p vss"), "name=value"),
    (("w=2u l=0.26u", "w=2u"), "has no l"),
    ((".ends demo", ""), "has no .ends"),
    ((".subckt demo in out bias vss vdd", ""), ".ends outside"),
])
def test_garbled_netlist_fails(tmp_path, capsys, change, says):
    old, new = change
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    assert merged.main([str(path), str(tmp_path / "out.spice")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "roapeak.merged: error:" in error and says in error
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", ["", "* nothing here\n", "Cw0 in vss 1f\n"])
def test_no_subcircuit_fails(tmp_path, capsys, text):
    path = tmp_path / "empty.spice"
    path.write_text(text)
    assert merged.main([str(path), str(tmp_path / "out.spice")]) == 1
    assert "no .subckt" in capsys.readouterr().err


def test_no_mos_finger_fails(tmp_path, capsys):
    path = tmp_path / "passive.spice"
    path.write_text(".subckt passive a b\nCw0 a b 1f\n.ends passive\n")
    assert merged.main([str(path), str(tmp_path / "out.spice")]) == 1
    assert "finger to merge" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert merged.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "absent.spice" in error and "No such file" in error


# --- the merged configuration ---------------------------------------------------------

def test_merged_configuration_follows_the_signoff():
    print("sweeps/merged.toml repeats the library, [spice] and benches of the sign-off")
    read = lambda name: tomllib.loads((ROOT / name).read_text())
    mine, signoff, sweeps = read("sweeps/merged.toml"), read("signoff/roapeak.toml"), read("sweeps/roapeak.toml")
    assert mine["include"] == signoff["include"]
    assert mine["library"] == signoff["library"] and mine["spice"] == signoff["spice"]
    theirs = {bench["name"]: bench for bench in signoff["bench"] + sweeps["bench"]}
    for bench in mine["bench"]:
        assert bench == theirs[bench["name"]]
    assert mine["cell"] == [{"name": "tia_core", "netlist": "build/merged/tia_core.spice"}]
    assert [cell["name"] for cell in signoff["cell"]] == ["tia_core"]


# --- the table of both forms -----------------------------------------------------------

def write_run(folder, values, netlist_line):
    rows = ["row,where,value,unit,netlist"]
    for row, by_corner in values.items():
        rows += [f"{row},{corner},{value},x,schematic" for corner, value in by_corner.items()]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    for bench in ("ac", "loop"):
        for corner in CORNERS:
            (folder / "spec" / bench / corner).mkdir(parents=True)
            (folder / "spec" / bench / corner / "cells.spice").write_text(f"* The cells of bench {bench}\n{netlist_line}\n")


def figures(peaking_fast_cold):
    return {"transimpedance": {"tt": 68.26, "fast_cold": 67.37}, "bandwidth": {"tt": 1.757, "fast_cold": 2.096},
            "peaking": {"tt": 0.0, "fast_cold": peaking_fast_cold}, "phase_margin": {"tt": 76.6, "fast_cold": 74.7}}


def test_forms_table_and_misses(tmp_path, capsys):
    print("both forms at two corners, the merged one over 1.5 dB of peaking at fast_cold")
    write_run(tmp_path / "signoff", figures(0.73), "* tia_core, extracted by Magic")
    write_run(tmp_path / "merged", figures(1.62), '.include "/x/build/merged/tia_core.spice"')
    argv = [str(tmp_path / "signoff"), str(tmp_path / "merged"), "--corners", ",".join(CORNERS), "--limits", str(LIMITS)]
    assert forms.main(argv) == 0
    text = capsys.readouterr().out
    print(text)
    assert "| fast_cold | 67.37 | 67.37 | 2.096 | 2.096 | 0.73 | 1.62 (missed) | 74.7 | 74.7 |" in text
    assert "- missed: peaking_db 1.62 dB at fast_cold in the merged form (limit at most 1.5 dB)" in text


def test_forms_refuses_a_run_of_the_wrong_form(tmp_path, capsys):
    write_run(tmp_path / "signoff", figures(0.73), "* tia_core, extracted by Magic")
    write_run(tmp_path / "merged", figures(0.97), "* tia_core, extracted by Magic")
    argv = [str(tmp_path / "signoff"), str(tmp_path / "merged"), "--corners", ",".join(CORNERS)]
    assert forms.main(argv) == 1
    assert "does not include build/merged/tia_core.spice" in capsys.readouterr().err


def test_forms_refuses_a_missing_figure(tmp_path, capsys):
    values = figures(0.73)
    del values["phase_margin"]["fast_cold"]
    write_run(tmp_path / "signoff", values, "* tia_core, extracted by Magic")
    write_run(tmp_path / "merged", figures(0.97), '.include "/x/build/merged/tia_core.spice"')
    argv = [str(tmp_path / "signoff"), str(tmp_path / "merged"), "--corners", ",".join(CORNERS)]
    assert forms.main(argv) == 1
    assert "no phase_margin at fast_cold" in capsys.readouterr().err
