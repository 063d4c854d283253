"""Tests of one figure of two benches side by side (roapeak.compare)."""

import pytest

from roapeak import compare
from roapeak.compare import CompareError
from roapeak.measure import MeasureError


def write(folder, bench, corner, text):
    path = folder / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "post.log").write_text(text)


def test_known_answer_and_its_table(tmp_path, capsys):
    print("loop on 141.0 nA against 134.3 nA off: +4.99%, met; 150 against 140: +7.14%, missed")
    write(tmp_path, "noise", "tt", "in_rms_na = 141.0\n")
    write(tmp_path, "noise_alc_off", "tt", "# a comment\nin_rms_na = 134.3\n")
    write(tmp_path, "noise", "fast_hot", "in_rms_na = 150\n")
    write(tmp_path, "noise_alc_off", "fast_hot", "in_rms_na = 140\n")
    assert compare.main([str(tmp_path), "noise", "noise_alc_off", "--figure", "in_rms_na",
                         "--corners", "tt,fast_hot", "--budget-pct", "5"]) == 0
    out = capsys.readouterr().out
    assert "| tt | 141 | 134.3 | +4.99 |" in out
    assert "| fast_hot | 150 | 140 | +7.14 (missed) |" in out
    assert "Largest change +7.14% at fast_hot." in out


@pytest.mark.parametrize("first, second, worst", [((100, 96), (100, 103), "a"), ((100, 103), (100, 96), "b")])
def test_a_fall_counts_like_a_rise_in_either_order(first, second, worst):
    rows = [("a", first[1], first[0]), ("b", second[1], second[0])]
    text, misses = compare.report(rows, "x", "y", "f", 3.5)
    assert misses == [f"f 96 against 100 at {worst}: -4.00% (budget 3.5%)"]
    assert f"Largest change -4.00% at {worst}." in text


def test_change_known_answer_and_sign():
    assert compare.change_pct(105, 100) == pytest.approx(5)
    assert compare.change_pct(95, 100) == pytest.approx(-5)
    with pytest.raises(CompareError):
        compare.change_pct(1, 0)


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        compare.figure(tmp_path, "noise", "tt", "in_rms_na")
    write(tmp_path, "noise", "tt", "zt_db = 68\n")
    with pytest.raises(CompareError, match="no figure"):
        compare.figure(tmp_path, "noise", "tt", "in_rms_na")
    write(tmp_path, "noise", "tt", "in_rms_na = 1x4\n")
    with pytest.raises(MeasureError):
        compare.figure(tmp_path, "noise", "tt", "in_rms_na")
    assert compare.main([str(tmp_path), "noise", "noise_alc_off", "--figure", "in_rms_na",
                         "--corners", "tt", "--budget-pct", "5"]) == 1
