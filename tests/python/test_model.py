# ============================================================================
# test_model.py  Equations of the oscillator model
# ============================================================================
import math

import pytest

from auric_tank import model
from auric_tank.model import ModelError, Shunt


def rlc_sweep(inductance, capacitance, conductance, start=1e9, stop=8e9, points=701):
    step = (stop - start) / (points - 1)
    sweep = []
    for k in range(points):
        f = start + k * step
        w = 2 * math.pi * f
        sweep.append((f, complex(conductance, w * capacitance - 1 / (w * inductance))))
    return sweep


def lc_frequency(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


# ----------------------------------------------------------------------------
# Known tank
# ----------------------------------------------------------------------------
def test_resonance_and_q_of_a_known_tank():
    sweep = rlc_sweep(1e-9, 1e-12, 2e-3)
    f0 = model.resonance(sweep)
    assert f0 == pytest.approx(lc_frequency(1e-9, 1e-12), rel=1e-4)

    # parallel RLC: Q = R sqrt(C / L) = 500 sqrt(1e-3) = 15.81
    q = model.loaded_q(f0, model.slope(sweep, f0), 2e-3)
    assert q == pytest.approx(15.811, rel=0.01)


def test_shunt_moves_the_resonance():
    sweep = rlc_sweep(1e-9, 1e-12, 2e-3)
    f0 = model.resonance(sweep, Shunt(0.0, 0.21e-12))
    assert f0 == pytest.approx(lc_frequency(1e-9, 1.21e-12), rel=1e-4)


def test_two_crossings_are_refused():
    sweep = rlc_sweep(1e-9, 1e-12, 2e-3)
    twice = sweep + [(f + 10e9, -y) for f, y in sweep]
    with pytest.raises(ModelError):
        model.resonance(twice)
    with pytest.raises(ModelError):
        model.resonance(rlc_sweep(1e-9, 1e-12, 2e-3, start=6e9, stop=8e9))


def test_frequency_outside_the_sweep_is_refused():
    with pytest.raises(ModelError):
        model.admittance(rlc_sweep(1e-9, 1e-12, 2e-3), 9e9)


# ----------------------------------------------------------------------------
# Each element counted once
# ----------------------------------------------------------------------------
def known_tank(pair_small_c, pair_large_c, pair_g=-5e-3):
    """A 1 nH tank whose sweep already holds the pair's small-signal shunt."""
    fixed_c = 0.8e-12
    sweep = rlc_sweep(1e-9, fixed_c + pair_small_c, 4e-3 + pair_g)
    pair = [(0.01, Shunt(pair_g, pair_small_c)), (1.0, Shunt(pair_g, pair_large_c))]
    currents = [(0.01, 1e-3), (1.0, 1e-3)]
    varactor = {0.6: [(0.01, Shunt(0.0, 0.1e-12)), (1.0, Shunt(0.0, 0.1e-12))]}
    return model.Tank(sweep, pair, currents, varactor, 0.6), fixed_c


def test_pair_capacitance_is_counted_once():
    tank, fixed_c = known_tank(0.2e-12, 0.2e-12)
    freq, amplitude, loss = tank.solve(0.6, 1.2)

    # the sweep holds the pair once; a second copy would give 1.2 pF
    assert freq == pytest.approx(lc_frequency(1e-9, fixed_c + 0.2e-12), rel=1e-4)
    assert abs(freq - lc_frequency(1e-9, fixed_c + 0.4e-12)) > 0.05 * freq

    # the pair's negative conductance is taken out of the loss
    assert loss == pytest.approx(4e-3, rel=1e-6)


def test_only_the_large_signal_change_is_added():
    tank, fixed_c = known_tank(0.2e-12, 0.3e-12)
    freq, amplitude, _ = tank.solve(0.6, 1.2)
    expected_c = fixed_c + 0.2e-12 + (0.3e-12 - 0.2e-12) * amplitude / 1.0
    assert freq == pytest.approx(lc_frequency(1e-9, expected_c), rel=1e-3)


def test_swing_follows_current_and_loss():
    tank, _ = known_tank(0.2e-12, 0.2e-12)
    _, amplitude, loss = tank.solve(0.6, 5.0)
    assert amplitude == pytest.approx(4 * 1e-3 / (math.pi * 4e-3), rel=1e-3)


def test_swing_is_held_to_the_supply():
    tank, _ = known_tank(0.2e-12, 0.2e-12)
    _, amplitude, _ = tank.solve(0.6, 0.2)
    assert amplitude == pytest.approx(0.2, rel=1e-3)


# ----------------------------------------------------------------------------
# Block fundamentals
# ----------------------------------------------------------------------------
def means(freq, amplitude, g, c, points=4000):
    """Cycle means of i sin and i cos for i = G v + C dv/dt, v = A sin(wt)."""
    w = 2 * math.pi * freq
    total_sin = total_cos = 0.0
    for k in range(points):
        t = k / (points * freq)
        i = g * amplitude * math.sin(w * t) + c * amplitude * w * math.cos(w * t)
        total_sin += i * math.sin(w * t)
        total_cos += i * math.cos(w * t)
    return total_sin / points, total_cos / points


def test_fundamental_of_a_known_shunt():
    ms, mc = means(4e9, 0.6, 2e-3, 300e-15)
    shunt = model.fundamental(4e9, 0.6, ms, mc)
    assert shunt.g == pytest.approx(2e-3, rel=1e-6)
    assert shunt.c == pytest.approx(300e-15, rel=1e-6)


def test_fundamental_needs_a_drive():
    with pytest.raises(ModelError):
        model.fundamental(4e9, 0.0, 1e-3, 1e-3)


def test_interpolation_of_shunts():
    table = [(0.0, Shunt(1.0, 10.0)), (1.0, Shunt(3.0, 30.0))]
    middle = model.interpolate(table, 0.25)
    assert (middle.g, middle.c) == pytest.approx((1.5, 15.0))
    assert model.interpolate(table, 2.0) == table[-1][1]
    with pytest.raises(ModelError):
        model.interpolate([], 0.5)


# ----------------------------------------------------------------------------
# Phase noise and figure of merit
# ----------------------------------------------------------------------------
def test_leeson_against_a_hand_worked_number():
    # S / (A B' df)^2 = 1e-22 / (1 * 1e-11 * 1e6)^2 = 1e-12, so -120 dBc/Hz
    assert model.leeson(1e-22, 1.0, 1e-11, 1e6) == pytest.approx(-120.0, abs=0.01)

    # twice the amplitude is 6 dB better, ten times the offset 20 dB
    assert model.leeson(1e-22, 2.0, 1e-11, 1e6) == pytest.approx(-126.02, abs=0.01)
    assert model.leeson(1e-22, 1.0, 1e-11, 1e7) == pytest.approx(-140.0, abs=0.01)


def test_leeson_equals_the_textbook_form():
    temp_c, g, amplitude, f0, b_slope = 27.0, 8e-3, 0.9, 3.7e9, 1.2e-11
    noise = 3.1e-22
    kt = model.BOLTZMANN * (temp_c + 273.15)
    factor = model.noise_factor(noise, g, temp_c)
    q = model.loaded_q(f0, b_slope, g)
    signal = amplitude ** 2 * g / 2
    textbook = 10 * math.log10(2 * factor * kt / signal * (f0 / (2 * q * 1e6)) ** 2)
    assert model.leeson(noise, amplitude, b_slope, 1e6) == pytest.approx(textbook, abs=1e-6)


def test_leeson_refuses_a_negative_offset_or_slope():
    with pytest.raises(ModelError):
        model.leeson(1e-22, 1.0, 1e-11, -1e6)
    with pytest.raises(ModelError):
        model.leeson(1e-22, 1.0, -1e-11, 1e6)


# ----------------------------------------------------------------------------
# FM terms
# ----------------------------------------------------------------------------
def test_fm_noise_against_a_hand_worked_number():
    # 100 MHz/V on 10 nV/rtHz: S_f = 1e16 * 1e-16 = 1 Hz^2/Hz
    # L = 1 / (2 * (1e6)^2) = 5e-13, so -123.01 dBc/Hz
    s_f = model.frequency_noise({"gp": (100e6, 1e-16)})
    assert s_f == pytest.approx(1.0, rel=1e-9)
    assert model.fm_noise(s_f, 1e6) == pytest.approx(-123.01, abs=0.01)

    # ten times the offset is 20 dB lower
    assert model.fm_noise(s_f, 1e7) == pytest.approx(-143.01, abs=0.01)


def test_fm_noise_sums_the_nodes_in_power():
    # 1 + 1 + 0.5 = 2.5 Hz^2/Hz
    terms = {"gp": (100e6, 1e-16), "gn": (-50e6, 4e-16), "vbn": (20e6, 1.25e-15)}
    assert model.frequency_noise(terms) == pytest.approx(2.5, rel=1e-9)
    one = model.fm_noise(model.frequency_noise({"gp": terms["gp"]}), 1e6)
    two = model.fm_noise(model.frequency_noise({"gp": terms["gp"], "gn": terms["gn"]}), 1e6)
    assert two - one == pytest.approx(3.01, abs=0.01)


def test_correlated_nodes_add_in_amplitude():
    # two equal, fully correlated nodes: (1e8 * 1e-8 + 1e8 * 1e-8)^2 = 4 Hz^2/Hz
    terms = {"gp": (100e6, 1e-16), "gn": (100e6, 1e-16)}
    assert model.frequency_noise(terms, {("gp", "gn"): 1e-16}) == pytest.approx(4.0, rel=1e-9)
    # uncorrelated, 2 Hz^2/Hz; opposite sensitivities on correlated nodes cancel
    assert model.frequency_noise(terms) == pytest.approx(2.0, rel=1e-9)
    opposite = {"gp": (100e6, 1e-16), "vbn": (-100e6, 1e-16)}
    assert model.frequency_noise(opposite, {("gp", "vbn"): 1e-16}) == pytest.approx(0.0, abs=1e-9)
    # half correlated, unequal: 1 + 4 + 2 * 1e8 * 2e8 * 0.5 * 1e-16 = 7
    unequal = {"gp": (100e6, 1e-16), "vbn": (200e6, 1e-16)}
    assert model.frequency_noise(unequal, {("gp", "vbn"): 0.5e-16}) == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("cross", [
    {("gp", "gn"): 2e-16},
    {("gp", "absent"): 1e-17},
    {("gp", "gp"): 1e-17},
    {("gp", "gn"): float("nan")},
])
def test_impossible_cross_spectrum_fails(cross):
    with pytest.raises(ModelError):
        model.frequency_noise({"gp": (100e6, 1e-16), "gn": (100e6, 1e-16)}, cross)


def test_gate_carries_half_the_tuning_gain():
    assert model.gate_sensitivity(-364e6) == pytest.approx(182e6)
    assert model.gate_sensitivity(100e6) == pytest.approx(-50e6)


@pytest.mark.parametrize("terms", [
    {},
    {"gp": (100e6, float("nan"))},
    {"gp": (float("inf"), 1e-16)},
    {"gp": (100e6, -1e-16)},
    {"gp": (100e6, 0.0)},
])
def test_garbled_or_missing_fm_input_fails(terms):
    with pytest.raises(ModelError):
        model.frequency_noise(terms)


def test_fm_noise_refuses_no_noise_or_offset():
    with pytest.raises(ModelError):
        model.fm_noise(0.0, 1e6)
    with pytest.raises(ModelError):
        model.fm_noise(1.0, 0.0)
    with pytest.raises(ModelError):
        model.fm_noise(float("nan"), 1e6)


def test_power_sum():
    assert model.power_sum(-120.0, -120.0) == pytest.approx(-116.99, abs=0.01)
    assert model.power_sum(-110.0, -120.0) == pytest.approx(-109.59, abs=0.01)
    assert model.power_sum(-120.0, -110.0) == pytest.approx(-109.59, abs=0.01)
    with pytest.raises(ModelError):
        model.power_sum()
    with pytest.raises(ModelError):
        model.power_sum(-120.0, float("nan"))


def test_fom_t_against_a_hand_worked_number():
    # -120 - 20 log10(4e9 * 10 / 10 / 1e6) + 10 log10(10) = -182.04
    assert model.fom_t(-120.0, 4e9, 10.0, 10e-3) == pytest.approx(-182.04, abs=0.01)
    # a wider range is better
    assert model.fom_t(-120.0, 4e9, 56.4, 10e-3) < model.fom_t(-120.0, 4e9, 10.0, 10e-3)


def test_tuning_range():
    assert model.tuning_range_pct(2.8e9, 5.0e9) == pytest.approx(56.41, abs=0.01)
    with pytest.raises(ModelError):
        model.tuning_range_pct(5.0e9, 2.8e9)


def test_amplitude_of_a_complementary_core():
    assert model.current_limited_amplitude(1e-3, 10e-3) == pytest.approx(0.12732, rel=1e-4)
    with pytest.raises(ModelError):
        model.current_limited_amplitude(1e-3, 0.0)


def test_worst_in_both_orders():
    assert model.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert model.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert model.worst({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert model.worst({"b": 2.0, "a": 1.0}, largest=False) == ("a", 1.0)
    with pytest.raises(ModelError):
        model.worst({})
