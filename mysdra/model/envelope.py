"""Envelope loops

Both loops act on the envelope of the carrier. The DDA integrates the sum of
its pairs, a + b - c, and its output is wired so that the loop is negative,
x = -I(s) F(s) (S - c). Levels S are the sums of both resistors' filters.
"""
import cmath
import math
from typing import NamedTuple

import numpy as np
from scipy import optimize

NOMINAL_CURRENT = 500e-6


class CoupledLoop(NamedTuple):
    poles: np.ndarray
    damping: tuple
    crossover: float
    margin: float


def level_per_current(parameters):
    """Summed in-phase level per ampere of peak current, k = 2 a (2/pi) Rs (V/A).

    Each resistor's square demodulator gives (2/pi) Rs I at DC, its filter
    keeps a of that (tap_attenuation), and the DDA adds both resistors.
    """
    return 2 * parameters.tap_attenuation * (2 / math.pi) * parameters.sense_resistance


def transconductance(parameters):
    """Peak load current per volt of x, g_x = (G/2) K y (A/V)."""
    return parameters.current_gain / 2 * parameters.multiplier_gain * parameters.reference_peak


def loop_factor(parameters):
    """Loop factor from x to the summed level, L = k g_x."""
    return level_per_current(parameters) * transconductance(parameters)


def inphase_x(parameters, current=NOMINAL_CURRENT):
    """The sine multiplier's x for a peak load current, x_i = I / g_x (V)."""
    return current / transconductance(parameters)


def integrator(parameters, s):
    """DDA integrator, I(s) = w_u / (s + w_u / A0)."""
    unity = 2 * math.pi * parameters.integrator_unity
    return unity / (s + unity / parameters.integrator_gain)


def sense_filter(parameters, s):
    """Sense and control filter, F(s) = 1 / (1 + s / w_p)."""
    return 1 / (1 + s / (2 * math.pi * parameters.filter_pole))


def open_loop(parameters, frequency):
    """Open-loop gain at an envelope frequency, L I(s) F(s) with s = j 2 pi f."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return loop_factor(parameters) * integrator(parameters, s) * sense_filter(parameters, s)


def noise_gain(parameters, frequency):
    """Load current per volt at the DDA's sum, |g_x I(s) / (1 + L I(s) F(s))| (A/V).

    Noise at the sum, or on a filter output, enters the loop past the filter.
    Well inside the crossover this is 1 / k.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    forward = transconductance(parameters) * integrator(parameters, s)
    return np.abs(forward / (1 + loop_factor(parameters) * integrator(parameters, s) * sense_filter(parameters, s)))


def crossover(parameters):
    """Envelope frequency where |L I F| = 1 (Hz)."""
    if loop_factor(parameters) * parameters.integrator_gain <= 1:
        raise ValueError("the envelope loop has no crossover: its DC gain is below 1")
    unity = parameters.integrator_unity
    return math.exp(optimize.brentq(lambda logf: math.log(abs(open_loop(parameters, math.exp(logf)))),
                                    math.log(unity * 1e-9), math.log(unity * 1e6), xtol=1e-14))


def phase_margin(parameters, rotation=0.0):
    """Phase margin, 180 + arg(L I F) at crossover minus |rotation| (deg).

    A rotation alpha of the carrier between the sine path and the demodulator
    axes couples the loops. With equal loops the modes see L e^(+-j alpha), so
    the worse mode loses |alpha| of margin at the same crossover.
    """
    angle = math.degrees(cmath.phase(open_loop(parameters, crossover(parameters))))
    return 180 + angle - abs(rotation)


def mode_poles(parameters, rotation=0.0):
    """Closed-loop poles of the mode L e^(j alpha) (rad/s).

    They are the roots of (s + w_i)(s + w_p) + e^(j alpha) L w_u w_p, where
    w_i = w_u / A0. With no rotation they are the amplitude loop's poles.
    """
    unity = 2 * math.pi * parameters.integrator_unity
    leak = unity / parameters.integrator_gain
    pole = 2 * math.pi * parameters.filter_pole
    gain = cmath.exp(1j * math.radians(rotation)) * loop_factor(parameters) * unity * pole
    return np.roots([1, leak + pole, leak * pole + gain])


def pole_damping(pole):
    """Damping of a pole pair, zeta = -Re(p) / |p|."""
    return -pole.real / abs(pole)


def damping(parameters):
    """Damping of the amplitude loop, near 0.5 sqrt(w_p / (L w_u)) for a large A0."""
    return min(pole_damping(pole) for pole in mode_poles(parameters))


def step_response(parameters, time):
    """Load current after a unit step of the control level, in units of the ideal final value.

    The control passes a copy of the sense filter, so the closed loop is
    L w_u w_p / ((s + w_i)(s + w_p) + L w_u w_p) with no zero. For poles p1, p2
    y(t) = H0 (1 + (p2 e^(p1 t) - p1 e^(p2 t)) / (p1 - p2)), H0 = A0 L / (1 + A0 L).
    """
    time = np.asarray(time, dtype=float)
    first, second = mode_poles(parameters).astype(complex)
    final = final_value(parameters)
    if abs(first - second) < 1e-9 * abs(first):
        return final * (1 - (1 - first.real * time) * np.exp(first.real * time))
    shape = (second * np.exp(first * time) - first * np.exp(second * time)) / (first - second)
    return final * (1 + shape.real)


def final_value(parameters):
    """Final value of a step, A0 L / (1 + A0 L)."""
    gain = parameters.integrator_gain * loop_factor(parameters)
    return gain / (1 + gain)


def overshoot_pct(parameters):
    """Overshoot against the step, 100 exp(pi Re(p) / |Im(p)|) for complex poles (%)."""
    pole = mode_poles(parameters)[0]
    if abs(pole.imag) < 1e-12 * abs(pole):
        return 0.0
    return 100 * math.exp(math.pi * pole.real / abs(pole.imag))


def settling_time(parameters, tolerance=0.01):
    """Time after which a step stays within tolerance of its final value (s)."""
    slowest = min(-pole.real for pole in mode_poles(parameters))
    time = np.linspace(0, 40 / slowest, 40001)
    final = final_value(parameters)
    outside = np.flatnonzero(np.abs(step_response(parameters, time) - final) > tolerance * final)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    return optimize.brentq(lambda t: abs(step_response(parameters, t) - final) - tolerance * final,
                           time[last], time[last + 1], xtol=1e-15)


def coupled_poles(parameters, rotation):
    """The four poles of both loops when the carrier is rotated by alpha (deg, lag positive).

    With x = x_i + j x_q, the sensed current is g_x e^(-j alpha) (x_i + j x_q),
    so the level vector is L R x with R = [[cos a, sin a], [-sin a, cos a]].
    R has the eigenvalues e^(+-j alpha), so each mode is one loop of gain
    L e^(+-j alpha), and the second mode's poles are the first's conjugates.
    """
    poles = mode_poles(parameters, rotation)
    return np.concatenate([poles, np.conj(poles)])


def coupled_loop(parameters, rotation):
    """Poles, the damping of each pole pair, crossover (Hz) and margin (deg) with both loops closed."""
    poles = coupled_poles(parameters, rotation)
    pairs = tuple(sorted(pole_damping(pole) for pole in mode_poles(parameters, rotation)))
    return CoupledLoop(poles, pairs, crossover(parameters), phase_margin(parameters, rotation))


def margins(parameters, frequency, current=NOMINAL_CURRENT):
    """Envelope figures at a carrier frequency, by name, with both loops closed there."""
    # delay imports this module, so it is imported here
    from . import delay

    loop = coupled_loop(parameters, float(delay.loop_rotation(parameters, frequency)))
    return {
        "crossover_khz": loop.crossover / 1e3,
        "amplitude_margin_deg": phase_margin(parameters),
        "coupled_margin_deg": loop.margin,
        "amplitude_damping": damping(parameters),
        "coupled_damping": loop.damping[0],
        "overshoot_pct": overshoot_pct(parameters),
        "settle_us": settling_time(parameters) * 1e6,
    }
