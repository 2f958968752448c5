# ============================================================================
# test_restart.py  Post step of the modewalk bench
# ============================================================================
import math

import pytest

from auric_tank import restart
from auric_tank.restart import RestartError
from auric_tank.waveform import WaveformError

STEP_S = 10e-12
FREQ_HZ = 4.1e9


def write_walk(path, holds, step=STEP_S):
    """holds: (setting, duration, envelope(t since step) in Vpp) in order."""
    lines = [" time vd set1 set2 set3"]
    t = 0.0
    start = 0.0
    for setting, duration, envelope in holds:
        levels = [float(bit) for bit in setting]
        stop = start + duration
        while t < stop - step / 2:
            vd = envelope(t - start) / 2 * math.sin(2 * math.pi * FREQ_HZ * t)
            lines.append(f" {t:.6e} {vd:.9e} {levels[0]:g} {levels[1]:g} {levels[2]:g}")
            t += step
        start = stop
    path.write_text("\n".join(lines) + "\n", encoding="ascii")


def steady(vpp):
    return lambda t: vpp


def growth(final, tau, initial=1e-3):
    """Exponential rise from initial to final, limited at final."""
    return lambda t: min(final, initial * math.exp(t / tau))


def decay(initial, tau, floor=2e-3):
    return lambda t: max(floor, initial * math.exp(-t / tau))


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_regrowth_after_a_stopped_passing_setting(tmp_path):
    # 1 mV to 90 % of 1.7 V at tau = 2 ns takes 2 ln(1530) = 14.66 ns
    write_walk(tmp_path / "modewalk.txt", [
        ("101", 30e-9, steady(1.6)),
        ("100", 40e-9, decay(1.6, 0.5e-9)),
        ("110", 60e-9, growth(1.7, 2e-9)),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert found["swing_mvpp_101"] == pytest.approx([1600], rel=2e-3)
    assert found["swing_mvpp_100"][0] < 5
    assert found["swing_mvpp_110"] == pytest.approx([1700], rel=2e-3)
    assert found["t_restart_ns"] == pytest.approx([14.66], abs=0.6)


def test_the_passing_setting_gets_no_restart_time(tmp_path):
    write_walk(tmp_path / "modewalk.txt", [
        ("110", 30e-9, steady(1.7)),
        ("100", 40e-9, decay(1.7, 0.5e-9)),
        ("101", 40e-9, growth(1.5, 1e-9)),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert len(found["t_restart_ns"]) == 1
    assert found["t_restart_ns"][0] == pytest.approx(math.log(0.9 * 1.5 / 1e-3), abs=0.6)


def test_each_mode_step_in_either_order(tmp_path):
    slow = growth(2.0, 3e-9, initial=0.2)
    fast = growth(1.6, 1e-9, initial=0.2)
    slow_ns = 3 * math.log(0.9 * 2.0 / 0.2)
    fast_ns = 1 * math.log(0.9 * 1.6 / 0.2)
    for first, second, expected in ((slow, fast, (slow_ns, fast_ns)),
                                    (fast, slow, (fast_ns, slow_ns))):
        write_walk(tmp_path / "modewalk.txt", [
            ("011", 30e-9, steady(1.7)),
            ("001", 40e-9, first),
            ("101", 40e-9, second),
        ])
        found = figures(restart.report(tmp_path / "modewalk.txt"))
        assert found["t_restart_ns"] == pytest.approx(list(expected), abs=0.6)


def test_a_late_dip_counts_to_its_recovery(tmp_path):
    def dipped(t):
        return 0.5 if 20e-9 <= t < 24e-9 else 1.6

    write_walk(tmp_path / "modewalk.txt", [
        ("011", 30e-9, steady(1.7)),
        ("001", 50e-9, dipped),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert found["t_restart_ns"] == pytest.approx([24.0], abs=0.6)


def test_a_falling_swing_is_a_restart_at_once(tmp_path):
    write_walk(tmp_path / "modewalk.txt", [
        ("001", 30e-9, steady(2.0)),
        ("101", 40e-9, decay(2.0, 1e-9, floor=1.6)),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert found["t_restart_ns"] == [0.0]


# ----------------------------------------------------------------------------
# Failed modes and holds
# ----------------------------------------------------------------------------
def test_a_mode_that_stops_fails(tmp_path):
    write_walk(tmp_path / "modewalk.txt", [
        ("101", 30e-9, steady(1.6)),
        ("100", 40e-9, steady(1.4)),
        ("110", 40e-9, decay(1.4, 1e-9)),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert found["t_restart_ns"] == [restart.FAILED_NS]


def test_a_mode_below_the_swing_limit_fails(tmp_path):
    write_walk(tmp_path / "modewalk.txt", [
        ("011", 30e-9, steady(1.7)),
        ("001", 40e-9, steady(0.3)),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert found["t_restart_ns"] == [restart.FAILED_NS]


def test_a_mode_still_creeping_fails(tmp_path):
    # 2.4 % between the last two windows, 10 ns apart
    write_walk(tmp_path / "modewalk.txt", [
        ("011", 30e-9, steady(1.7)),
        ("001", 40e-9, lambda t: 2.0 * (1 - 0.5 * math.exp(-t / 20e-9))),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert found["t_restart_ns"] == [restart.FAILED_NS]


def test_a_leg_that_does_not_start_fails(tmp_path):
    write_walk(tmp_path / "modewalk.txt", [
        ("011", 30e-9, steady(0.01)),
        ("001", 40e-9, growth(2.0, 1e-9)),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert found["t_restart_ns"][0] == restart.FAILED_NS


def test_a_passing_setting_still_moving_fails_the_next_mode(tmp_path):
    write_walk(tmp_path / "modewalk.txt", [
        ("101", 30e-9, steady(1.6)),
        ("100", 30e-9, decay(1.6, 20e-9)),
        ("110", 40e-9, steady(1.7)),
    ])
    found = figures(restart.report(tmp_path / "modewalk.txt"))
    assert found["t_restart_ns"] == [restart.FAILED_NS]


def test_a_hold_too_short_to_judge_fails(tmp_path):
    write_walk(tmp_path / "modewalk.txt", [
        ("011", 30e-9, steady(1.7)),
        ("001", 8e-9, steady(2.0)),
        ("101", 30e-9, steady(1.6)),
    ])
    with pytest.raises(RestartError):
        restart.report(tmp_path / "modewalk.txt")


def test_a_setting_off_the_path_fails(tmp_path):
    write_walk(tmp_path / "modewalk.txt", [
        ("101", 30e-9, steady(1.6)),
        ("111", 30e-9, steady(1.6)),
    ])
    with pytest.raises(RestartError):
        restart.report(tmp_path / "modewalk.txt")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        restart.main(tmp_path)


def test_missing_column_fails(tmp_path):
    (tmp_path / "modewalk.txt").write_text(
        " time vd set1 set2\n 0 0 1 1\n 1e-12 0 1 1\n 2e-12 0 1 1\n", encoding="ascii")
    with pytest.raises(RestartError):
        restart.main(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "modewalk.txt").write_text(
        " time vd set1 set2 set3\n 0 0 0 1 1\n 1e-12 x 0 1 1\n 2e-12 0 0 1 1\n", encoding="ascii")
    with pytest.raises(WaveformError):
        restart.main(tmp_path)


def test_folder_from_the_environment(tmp_path, monkeypatch, capsys):
    write_walk(tmp_path / "modewalk.txt", [
        ("011", 30e-9, steady(1.7)),
        ("001", 40e-9, growth(2.0, 1e-9)),
    ])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    restart.main()
    found = figures(capsys.readouterr().out.splitlines())
    assert found["t_restart_ns"] == pytest.approx([math.log(1800)], abs=0.6)
