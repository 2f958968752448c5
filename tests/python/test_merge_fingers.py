# ============================================================================
# test_merge_fingers.py  Finger merging of the extracted core
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    return [line.split() for line in lines if merge_fingers.parse_mos_merged(line)]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_with_swapped_ends_merge():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines(True)))
    assert len(merged) == 2
    first = params(merged[0])
    assert first["m"] == "3"
    # X1 is written with drain and source swapped, so its areas swap too
    total_ad = 0.38e-12 + 0.2e-12 + 0.68e-12
    total_as = 0.68e-12 + 0.5e-12 + 0.38e-12
    assert float(first["ad"]) * 3 == pytest.approx(total_ad)
    assert float(first["as"]) * 3 == pytest.approx(total_as)
    assert float(first["pd"]) * 3 == pytest.approx(2.38e-6 + 1e-6 + 4.68e-6)


def test_other_nets_stay_apart_and_other_lines_pass():
    merged = merge_fingers.merge(CASE.read_text().splitlines(True))
    assert params(devices(merged)[1])["m"] == "1"
    assert "C0 a vss 1.5e-15" in merged
    assert merged[-1] == ".ends pair"


def test_line_without_areas_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=2u l=0.13u\n"])


def test_continued_line_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=2u l=0.13u\n", "+ ad=1p\n"])


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos ad=0.3x pd=1u as=1p ps=1u w=2u l=0.13u\n"])
