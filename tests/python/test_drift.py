# ============================================================================
# test_drift.py  Temperature drift from the tuning map
# ============================================================================
import pytest

from auric_tank import drift

HEADER = "corner,mode,code,vtune_v,f_ghz,swing_mvpp,kvco_mhz_v"
VTUNES = (0.15, 0.54, 0.93)

LIMITS = """
[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40
params  = {{vhv = 3.0}}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = {hot_vdd}
temp    = 85
params  = {{vhv = 3.0}}
"""


def map_lines(slope=lambda mode, code, vtune: -1.0):
    """A map in which every point drifts by slope(mode, code, vtune) MHz/K over 125 K."""
    lines = ["# generated for a test", HEADER]
    for corner in ("ss_cold", "ss_hot"):
        for number, mode in enumerate(drift.MODES):
            for code in range(8):
                for vtune in VTUNES:
                    f_mhz = 2000 + 500 * number + 80 * (7 - code) - 100 * vtune
                    if corner == "ss_hot":
                        f_mhz += 125 * slope(mode, code, vtune)
                    lines.append(f"{corner},{mode},{code},{vtune:.4f},{f_mhz / 1e3:.6f},1000.0,-200.0")
    return lines


def write(tmp_path, lines, hot_vdd=1.08):
    path = tmp_path / "map.csv"
    path.write_text("\n".join(lines) + "\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.format(hot_vdd=hot_vdd))
    return path, limits


def table_of(tmp_path, lines):
    path, limits = write(tmp_path, lines)
    return drift.drifts(drift.read_map(path), drift.corner_temperatures(limits))


def test_known_drift_at_centre_and_steepest(tmp_path):
    # -0.5 MHz/K at the centre of every mode, -1.0 elsewhere
    def slope(mode, code, vtune):
        return -0.5 if (code, vtune) == (4, 0.54) else -1.0

    table = table_of(tmp_path, map_lines(slope))
    for mode in drift.MODES:
        centre, steepest = drift.summary(table[mode])
        assert centre == pytest.approx(-0.5, abs=1e-4)
        assert steepest == pytest.approx(-1.0, abs=1e-4)


@pytest.mark.parametrize("steep_code", [0, 7])
def test_steepest_in_either_order(tmp_path, steep_code):
    def slope(mode, code, vtune):
        return -1.6 if code == steep_code else (-0.8 if code == 7 - steep_code else -1.0)

    table = table_of(tmp_path, map_lines(slope))
    assert drift.summary(table["parallel"])[1] == pytest.approx(-1.6, abs=1e-4)


def test_rising_drift_keeps_its_sign(tmp_path):
    table = table_of(tmp_path, map_lines(lambda mode, code, vtune: 0.7))
    assert drift.summary(table["series"]) == pytest.approx((0.7, 0.7), abs=1e-4)


def test_missing_hot_point_fails(tmp_path):
    lines = map_lines()
    del lines[-1]
    with pytest.raises(drift.DriftError):
        table_of(tmp_path, lines)


def test_garbled_row_fails(tmp_path):
    lines = map_lines()
    lines[5] = lines[5].replace(",", ";", 2)
    with pytest.raises(drift.DriftError):
        table_of(tmp_path, lines)


def test_empty_map_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        table_of(tmp_path, ["# nothing"])


def test_corners_differing_in_supply_fail(tmp_path):
    _, limits = write(tmp_path, map_lines(), hot_vdd=1.2)
    with pytest.raises(drift.DriftError):
        drift.corner_temperatures(limits)


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.format(hot_vdd=1.08).replace('"ss_hot"', '"ff_hot"'))
    with pytest.raises(drift.DriftError):
        drift.corner_temperatures(limits)
