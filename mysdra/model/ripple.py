"""Demodulator ripple

The derivation, with theta = w t, the load current i = A sin(theta) and m even:

The in-phase square demodulator gives
|sin theta| = (2/pi) (1 - sum 2 cos(m theta) / (m^2 - 1)) and the quadrature
one gives sin theta sign(cos theta) = (2/pi) sum (-1)^(m/2 - 1) 2m sin(m theta) / (m^2 - 1).
Against the in-phase level S = L x_i, the 2f terms are -(2/3) S cos 2 theta and
(4/3) S sin 2 theta. The loop gain G_m = L I(jmw) F(jmw) is small at mf, so each
x follows x = -I F S open loop there:

    x_i = x_i (1 + sum Re(r_i,m e^(j m theta))),   r_i,m = 2 G_m / (m^2 - 1)
    x_q = x_q0 + x_i sum Re(r_q,m e^(j m theta)),  r_q,m = j (-1)^(m/2 - 1) 2m G_m / (m^2 - 1)

Well above the filter pole G_2 = -L w_u w_p / (2w)^2, so r_i,2 = -eps with
eps = fc fp / (6 f^2), fc = L f_u. The current x_i(t) sin theta + x_q(t) cos theta
holds odd harmonics n, and a ripple order m feeds n = m + 1 and n = m - 1:

    Re(r e^(j m theta)) sin theta = (Im(r e^(j(m+1) theta)) - Im(r e^(j(m-1) theta))) / 2
    Re(r e^(j m theta)) cos theta = (Re(r e^(j(m+1) theta)) + Re(r e^(j(m-1) theta))) / 2

A square demodulator passes harmonic n at 1/n of its weight, the quadrature one
with the sign (-1)^((n-1)/2). The amplitude loop holds sum A_n / n at the
control level and the quadrature loop holds sum (-1)^((n-1)/2) B_n / n at
zero, where A_n and B_n are the sine and cosine parts. The fundamental moves by
A_1 / sum(A_n / n) - 1 and moves ahead by B_1 / A_1.

With m = 2 alone the amplitude loop moves the fundamental by +eps/6 = fp fc / (36 f^2)
and the quadrature loop by -eps/3, so the two partly cancel. The quadrature
demodulator's higher orders fall only as 1/m^3 and take 14% off its share, so
both loops together move the fundamental by about -eps/8 = -fp fc / (48 f^2).
Terms of second order in eps are left out, which is within 1.5% at 100 kHz.
"""
import math

import numpy as np

from . import envelope

ORDERS = np.arange(2, 81, 2)


def _loop_gain(parameters, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)[..., None] * ORDERS
    return envelope.loop_factor(parameters) * envelope.integrator(parameters, s) * envelope.sense_filter(parameters, s)


def inphase_ripple(parameters, frequency):
    """Relative ripple of x_i at each order m of ORDERS, r_i,m = 2 G_m / (m^2 - 1) (complex)."""
    return 2 * _loop_gain(parameters, frequency) / (ORDERS ** 2 - 1)


def quadrature_ripple(parameters, frequency):
    """Ripple of x_q against x_i at each order m, r_q,m = j (-1)^(m/2 - 1) 2m G_m / (m^2 - 1) (complex)."""
    signs = np.where((ORDERS // 2) % 2 == 1, 1, -1)
    return 1j * signs * 2 * ORDERS * _loop_gain(parameters, frequency) / (ORDERS ** 2 - 1)


def current_harmonics(inphase, quadrature):
    """Sine and cosine parts of harmonics 1, 3, 5, ... once both loops hold their levels.

    inphase and quadrature hold the ripples at m = 2, 4, ... on their last axis.
    The parts are in units of the current that the amplitude loop would hold
    with no ripple.
    """
    inphase, quadrature = np.broadcast_arrays(np.asarray(inphase, dtype=complex),
                                              np.asarray(quadrature, dtype=complex))
    count = inphase.shape[-1]
    sine = np.zeros(inphase.shape[:-1] + (count + 1,))
    cosine = np.zeros_like(sine)
    sine[..., 0] = 1

    # each order feeds the harmonics either side
    sine[..., 1:] += (inphase.real - quadrature.imag) / 2
    sine[..., :-1] += (-inphase.real - quadrature.imag) / 2
    cosine[..., 1:] += (inphase.imag + quadrature.real) / 2
    cosine[..., :-1] += (-inphase.imag + quadrature.real) / 2

    # quadrature loop nulls its level, amplitude loop holds its own
    harmonic = 2 * np.arange(count + 1) + 1
    signs = np.where(np.arange(count + 1) % 2 == 0, 1, -1)
    cosine[..., 0] = -np.sum(signs[1:] * cosine[..., 1:] / harmonic[1:], axis=-1)
    level = np.sum(sine / harmonic, axis=-1)
    return sine / level[..., None], cosine / level[..., None]


def fundamental_move(inphase, quadrature):
    """Relative move of the fundamental, A_1 / sum(A_n / n) - 1."""
    sine, _ = current_harmonics(inphase, quadrature)
    return sine[..., 0] - 1


def fundamental_lag(inphase, quadrature):
    """Lag of the fundamental, -atan(B_1 / A_1) (deg)."""
    sine, cosine = current_harmonics(inphase, quadrature)
    return np.degrees(-np.arctan2(cosine[..., 0], sine[..., 0]))


def third_harmonic(inphase, quadrature):
    """Third harmonic against the fundamental, |A_3 + j B_3| / A_1."""
    sine, cosine = current_harmonics(inphase, quadrature)
    return np.hypot(sine[..., 1], cosine[..., 1]) / sine[..., 0]


def ripple_move(parameters, frequency):
    """Relative move of the fundamental at carrier f from both loops' ripple."""
    return fundamental_move(inphase_ripple(parameters, frequency), quadrature_ripple(parameters, frequency))


def ripple_lag(parameters, frequency):
    """Lag of the fundamental at carrier f from both loops' ripple (deg)."""
    return fundamental_lag(inphase_ripple(parameters, frequency), quadrature_ripple(parameters, frequency))
