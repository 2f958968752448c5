# ============================================================================
# model.py  Frequency, swing, tuning gain and phase noise of the tank
# ============================================================================
"""Equations of the oscillator model.

The tank is the loaded two-node admittance Y(f) between tp and tn from an AC
sweep of the whole oscillator at its operating point, with the varactor at
mid-tuning. That sweep already holds every element once, the extracted core
(pair, switches, bank) included, and the pair enters it with its small-signal
admittance. The model adds only what the sweep cannot show, each as a
conductance and a capacitance from a block simulation at the same corner:

    Y(f) = Y_sweep(f) + dY_varactor(vtune, A) + dY_pair(A)

    dY_varactor = Y_var(vtune, A) - Y_var(mid, 0)
    dY_pair     = Y_pair(A) - Y_pair(0)

where A is the differential peak amplitude and each block admittance is
G + j 2 pi f C from the fundamental of its current under a sine drive. The
oscillation frequency is where Im(Y) = 0.
"""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Block admittances
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Shunt:
    """A conductance and a capacitance across the tank, differential."""

    g: float
    c: float

    def at(self, freq_hz):
        return complex(self.g, 2 * math.pi * freq_hz * self.c)

    def __add__(self, other):
        return Shunt(self.g + other.g, self.c + other.c)

    def __sub__(self, other):
        return Shunt(self.g - other.g, self.c - other.c)


def fundamental(freq_hz, amplitude, mean_i_sin, mean_i_cos):
    """Shunt from the cycle means of i sin(wt) and i cos(wt) under v = A sin(wt).

    The in-phase part of the fundamental current is 2 mean(i sin) and the
    quadrature part 2 mean(i cos), so G = 2 mean(i sin) / A and
    C = 2 mean(i cos) / (w A).
    """
    if amplitude <= 0:
        raise ModelError(f"drive amplitude {amplitude:g} V is not positive")
    omega = 2 * math.pi * freq_hz
    return Shunt(2 * mean_i_sin / amplitude, 2 * mean_i_cos / (omega * amplitude))


def interpolate(table, x):
    """Linear interpolation in a sorted list of (x, value), clamped at the ends.

    The values may be numbers or Shunts.
    """
    if not table:
        raise ModelError("empty table")
    if x <= table[0][0]:
        return table[0][1]
    if x >= table[-1][0]:
        return table[-1][1]
    for (x0, v0), (x1, v1) in zip(table, table[1:]):
        if x0 <= x <= x1:
            share = (x - x0) / (x1 - x0)
            if isinstance(v0, Shunt):
                return Shunt(v0.g + share * (v1.g - v0.g), v0.c + share * (v1.c - v0.c))
            return v0 + share * (v1 - v0)
    raise ModelError(f"{x:g} not placed in the table")


# ----------------------------------------------------------------------------
# Resonance of the loaded tank
# ----------------------------------------------------------------------------
def admittance(sweep, freq_hz, extra=Shunt(0.0, 0.0)):
    """Y_sweep interpolated at a frequency, plus a shunt."""
    for (f0, y0), (f1, y1) in zip(sweep, sweep[1:]):
        if f0 <= freq_hz <= f1:
            share = (freq_hz - f0) / (f1 - f0)
            return y0 + share * (y1 - y0) + extra.at(freq_hz)
    raise ModelError(f"{freq_hz / 1e9:.4f} GHz is outside the sweep")


def resonance(sweep, extra=Shunt(0.0, 0.0)):
    """Frequency where Im(Y_sweep + extra) crosses zero from below.

    Exactly one crossing must lie in the sweep, or the tank is not one
    resonance and the model refuses it.
    """
    crossings = []
    values = [(f, y + extra.at(f)) for f, y in sweep]
    for (f0, y0), (f1, y1) in zip(values, values[1:]):
        if (y0.imag < 0) != (y1.imag < 0):
            crossings.append(f0 + (f1 - f0) * y0.imag / (y0.imag - y1.imag))
    if len(crossings) != 1:
        raise ModelError(f"{len(crossings)} crossings of Im(Y) in the sweep, not one")
    return crossings[0]


def slope(sweep, freq_hz, extra=Shunt(0.0, 0.0)):
    """dIm(Y)/df at a frequency, from the two sweep points around it."""
    for (f0, y0), (f1, y1) in zip(sweep, sweep[1:]):
        if f0 <= freq_hz <= f1:
            return (y1.imag - y0.imag) / (f1 - f0) + 2 * math.pi * extra.c
    raise ModelError(f"{freq_hz / 1e9:.4f} GHz is outside the sweep")


def loaded_q(freq_hz, susceptance_slope, conductance):
    """Q of a parallel resonance, f0 dB/df / (2 G)."""
    if conductance <= 0:
        raise ModelError(f"tank conductance {conductance:g} S is not a loss")
    return freq_hz * susceptance_slope / (2 * conductance)


# ----------------------------------------------------------------------------
# Loaded tank
# ----------------------------------------------------------------------------
class Tank:
    """One mode and code: the sweep and the block corrections around it."""

    def __init__(self, sweep, pair, currents, varactor, vtune_mid):
        self.sweep = sweep
        self.pair = pair
        self.currents = currents
        self.varactor = varactor
        self.small_pair = pair[0][1]
        self.small_varactor = interpolate(varactor[self._key(vtune_mid)], 0.0)
        self.vtunes = sorted(varactor)

    @staticmethod
    def _key(vtune):
        return round(vtune, 6)

    def varactor_change(self, vtune, amplitude):
        large = interpolate(
            [(v, interpolate(self.varactor[v], amplitude)) for v in self.vtunes], vtune)
        return large - self.small_varactor

    def pair_change(self, amplitude):
        return interpolate(self.pair, amplitude) - self.small_pair

    def correction(self, vtune, amplitude):
        """dY of the varactor and the pair at a tuning voltage and amplitude."""
        return self.varactor_change(vtune, amplitude) + self.pair_change(amplitude)

    def loss(self, freq_hz, vtune, amplitude):
        """Tank conductance with the pair taken out and the varactor at its swing."""
        without_pair = self.varactor_change(vtune, amplitude) - self.small_pair
        return admittance(self.sweep, freq_hz, without_pair).real

    def state(self, vtune, amplitude):
        """Frequency, loss and the amplitude that the core's current gives there."""
        freq = resonance(self.sweep, self.correction(vtune, amplitude))
        loss = self.loss(freq, vtune, amplitude)
        current = interpolate(self.currents, amplitude)
        return freq, loss, current_limited_amplitude(current, loss)

    def solve(self, vtune, vdd):
        """Frequency, amplitude and loss at a tuning voltage.

        The amplitude is where the current-limited swing equals the swing
        assumed for the block corrections, found by bisection between the
        smallest drive and vdd. The core's mean current falls steeply once
        the nodes reach the rails, so a plain fixed-point iteration rings.
        Each node swings between the rails at most, so the amplitude is held
        to vdd.
        """
        low, high = self.pair[0][0], vdd
        if self.state(vtune, low)[2] <= low:
            raise ModelError("the core's current gives no swing")
        if self.state(vtune, high)[2] >= high:
            freq, loss, _ = self.state(vtune, high)
            return freq, high, loss
        for _ in range(40):
            middle = (low + high) / 2
            if self.state(vtune, middle)[2] > middle:
                low = middle
            else:
                high = middle
        amplitude = (low + high) / 2
        freq, loss, _ = self.state(vtune, amplitude)
        return freq, amplitude, loss


# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------
def current_limited_amplitude(mean_current, conductance):
    """Differential peak amplitude 4 I Rp / pi of a complementary core.

    The core steers its mean current through the tank as a square wave whose
    fundamental is 4 I / pi, and the tank turns it into A = 4 I Rp / pi.
    """
    if conductance <= 0:
        raise ModelError(f"tank conductance {conductance:g} S is not a loss")
    return 4 * mean_current / (math.pi * conductance)


# ----------------------------------------------------------------------------
# Phase noise and figure of merit
# ----------------------------------------------------------------------------
def noise_factor(noise_a2_hz, conductance, temp_c):
    """Noise of the whole tank over the noise of its loss alone, 4kTG."""
    return noise_a2_hz / (4 * BOLTZMANN * (temp_c + 273.15) * conductance)


def leeson(noise_a2_hz, amplitude, susceptance_slope, offset_hz):
    """Leeson estimate of L(offset) in dBc/Hz, without the flicker corner.

    L = 10 log10((2 F k T / Psig) (f0 / (2 Q df))^2) with Psig = A^2 G / 2,
    F = S / (4 k T G) and Q = f0 B' / (2 G). G cancels, leaving

        L = 10 log10(S / (A^2 B'^2 df^2))

    where S is the one-sided noise current density across the tank (A^2/Hz),
    A the differential peak amplitude and B' = dIm(Y)/df.
    """
    if amplitude <= 0 or susceptance_slope <= 0 or offset_hz <= 0 or noise_a2_hz <= 0:
        raise ModelError("Leeson estimate needs positive noise, amplitude, slope and offset")
    return 10 * math.log10(noise_a2_hz / (amplitude * susceptance_slope * offset_hz) ** 2)


def gate_sensitivity(kvco_hz_v):
    """df/dV of one varactor gate from the tuning gain df/dvtune.

    Each side's varactor sees its gate against vtune, so a gate moves its
    own side as vtune would with the sign reversed. vtune moves both sides,
    and each side holds half of the tank's varactor capacitance, so

        df/dV_gate = -(1/2) df/dvtune
    """
    return -kvco_hz_v / 2


def frequency_noise(terms, cross=None):
    """Frequency noise S_f in Hz^2/Hz of the nodes that tune the tank.

        S_f = sum_i (df/dV_i)^2 S_i + 2 sum_(i<j) (df/dV_i)(df/dV_j) Re S_ij

    terms maps each node to (df/dV in Hz/V, S in V^2/Hz, one-sided), and
    cross maps a pair of nodes to the real part of their cross spectrum.
    Uncorrelated nodes need no cross entry.
    """
    if not terms:
        raise ModelError("no nodes for the frequency noise")
    total = 0.0
    for node, (sensitivity, density) in terms.items():
        if not (math.isfinite(sensitivity) and math.isfinite(density)) or density <= 0:
            raise ModelError(f"{node}: df/dV {sensitivity!r} Hz/V and S {density!r} V^2/Hz "
                             "are not a sensitivity and a noise density")
        total += sensitivity ** 2 * density
    for (first, second), density in (cross or {}).items():
        if first not in terms or second not in terms or first == second:
            raise ModelError(f"cross spectrum of {first} and {second}: not two of the nodes")
        bound = math.sqrt(terms[first][1] * terms[second][1])
        if not math.isfinite(density) or abs(density) > bound * (1 + 1e-6):
            raise ModelError(f"cross spectrum {density!r} V^2/Hz of {first} and {second} "
                             f"exceeds their densities")
        total += 2 * terms[first][0] * terms[second][0] * density
    return total


def fm_noise(frequency_noise_hz2_hz, offset_hz):
    """Phase noise of a frequency noise, L_FM(fm) = S_f / (2 fm^2), in dBc/Hz.

    S_f is one-sided, so the phase noise is S_phi = S_f / fm^2, and L is half
    of S_phi.
    """
    if not frequency_noise_hz2_hz > 0 or not offset_hz > 0:
        raise ModelError("FM noise needs a positive frequency noise and offset")
    return 10 * math.log10(frequency_noise_hz2_hz / (2 * offset_hz ** 2))


def power_sum(*levels_dbc):
    """Uncorrelated noise levels added in power, 10 log10(sum 10^(L/10))."""
    if not levels_dbc or not all(math.isfinite(level) for level in levels_dbc):
        raise ModelError(f"levels {levels_dbc!r} are not noise levels")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_dbc))


def tuning_range_pct(f_low_hz, f_high_hz):
    """Tuning range 200 (f_high - f_low) / (f_high + f_low) in percent."""
    if not 0 < f_low_hz < f_high_hz:
        raise ModelError("tuning range needs 0 < f_low < f_high")
    return 200 * (f_high_hz - f_low_hz) / (f_high_hz + f_low_hz)


def fom_t(phase_noise_dbc, f0_hz, tuning_pct, power_w, offset_hz=1e6):
    """Tuning-range figure of merit FoM_T in dBc/Hz, lower is better.

    FoM_T = L(df) - 20 log10(f0 TR / (10 df)) + 10 log10(P / 1 mW), the form
    with TR in percent, so that a 10 % range adds nothing to the plain FoM.
    """
    if power_w <= 0 or tuning_pct <= 0:
        raise ModelError("FoM_T needs positive power and tuning range")
    return (phase_noise_dbc - 20 * math.log10(f0_hz * tuning_pct / (10 * offset_hz))
            + 10 * math.log10(power_w / 1e-3))


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------
def worst(values, largest=True):
    """(key, value) of the largest (or smallest) value of a mapping."""
    if not values:
        raise ModelError("no values")
    pick = max if largest else min
    return pick(values.items(), key=lambda item: item[1])
