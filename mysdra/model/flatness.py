"""Amplitude flatness

The amplitude loop holds the in-phase level at the control level, so each
term below is a factor on the load current that the loop cannot see.
"""
import math

import numpy as np

from . import delay, envelope, impedance, ripple

FREQUENCIES = (100e3, 1e6, 5e6)


def control_for(parameters, current):
    """Control voltage for a peak current, k I / a = (4/pi) Rs I (V)."""
    return envelope.level_per_current(parameters) * current / parameters.tap_attenuation


def demodulator_gain(parameters, frequency, current=envelope.NOMINAL_CURRENT, load=delay.LOAD):
    """In-phase demodulator gain, cos(psi).

    psi is the angle between the sensed current and the in-phase edge. The
    quadrature loop puts the current on the quadrature edge, edge_delay late,
    and the in-phase edge is as late, so w t_edge drops out of psi. What is
    left is the offset term and the loop residual.
    """
    angle = (delay.quadrature_offset_term(parameters, current)
             + delay.loop_residual(parameters, frequency, current, load))
    return np.cos(np.radians(angle))


def pin_gain(parameters, frequency, load):
    """Share of the sensed current that reaches the load, 1 / |1 + j w C_pin R_L / 2|."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return 1 / np.abs(1 + 1j * omega * parameters.pin_capacitance * load / 2)


def loop_gain(parameters, frequency, load):
    """Finite DC gain, 1 / (1 + 1 / (A0 L)) with the loaded loop factor."""
    gain = parameters.integrator_gain * impedance.loaded_loop_factor(parameters, frequency, load)
    return 1 / (1 + 1 / gain)


def amplitude(parameters, frequency, load, control):
    """Peak load current for a control voltage (A).

    (a V_ctl - V_i) / k, times the loop gain, the ripple move and the pin
    gain, over the demodulator gain. The control passes a filter with the
    same tap as the sensed levels. V_i adds to the DDA's sum of pairs, so a
    positive offset lowers the current.
    """
    level = parameters.tap_attenuation * control - parameters.inphase_offset
    sensed = level / envelope.level_per_current(parameters)
    return (sensed * loop_gain(parameters, frequency, load) * (1 + ripple.ripple_move(parameters, frequency))
            * pin_gain(parameters, frequency, load) / demodulator_gain(parameters, frequency, sensed, load))


def spread_pct(values):
    """Flatness of a set of amplitudes, 100 (max - min) / mean (%)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("flatness needs at least two finite amplitudes")
    return float(100 * (values.max() - values.min()) / values.mean())


def flatness_pct(parameters, frequencies=FREQUENCIES, load=1e3, current=envelope.NOMINAL_CURRENT):
    """Flatness of the load current over carrier frequencies at one load (%)."""
    control = control_for(parameters, current)
    return spread_pct([amplitude(parameters, frequency, load, control) for frequency in frequencies])


def load_sweep(parameters, frequency, loads, current=envelope.NOMINAL_CURRENT):
    """Peak current (A) and closed-loop delay (deg) at one carrier against load."""
    control = control_for(parameters, current)
    loads = np.asarray(loads, dtype=float)
    amplitudes = np.array([amplitude(parameters, frequency, load, control) for load in loads])
    delays = np.array([delay.closed_loop_delay(parameters, frequency, load, current) for load in loads])
    return amplitudes, delays
