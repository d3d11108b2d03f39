"""Phase delay

Every term is in degrees, positive where the load current lags. The closed
loop's figure is taken against the sine at the pins, as the phase bench
measures it. The clocks are timed on the source ahead of the pins.
"""
import math

import numpy as np

from . import envelope, ripple, servo

LOAD = 1e3


def _omega(frequency):
    return 2 * math.pi * np.asarray(frequency, dtype=float)


def edge_term(parameters, frequency):
    """Quadrature demodulator edge, 360 f t_edge.

    The loop nulls the quadrature level against the effective edge, t_edge
    after the gap centre, so a late edge makes a lag.
    """
    return 360 * np.asarray(frequency, dtype=float) * parameters.edge_delay


def pin_lag(parameters, frequency, load):
    """Pin capacitance, atan(w C_pin R_L / 2).

    Each load pin's C_pin takes current that is sensed but not delivered, so
    I_load = I_sensed / (1 + j w C_pin R_L / 2) for a floating load R_L.
    """
    return np.degrees(np.arctan(_omega(frequency) * parameters.pin_capacitance * load / 2))


def reference_lag(parameters, frequency):
    """Lag of the sine pins behind the source, atan(w R_ref C_ref), subtracted from the figure."""
    return np.degrees(np.arctan(_omega(frequency) * parameters.reference_resistance
                                * parameters.reference_capacitance))


def quadrature_offset_term(parameters, current=envelope.NOMINAL_CURRENT):
    """Offset V_q of dda_q, asin(V_q / (k I)) with k = 2 a (2/pi) Rs.

    V_q adds to the sum of the DDA's pairs, so the loop holds S_q = -V_q. A
    current lagging by phi gives S_q = -k I sin(phi), so a positive V_q makes
    a lag.
    """
    level = envelope.level_per_current(parameters) * current
    return math.degrees(math.asin(parameters.quadrature_offset / level))


def offset_advance(parameters, current=envelope.NOMINAL_CURRENT):
    """Advance from the cosine multiplier's x offset, atan(x_os / x_i).

    With x_q at zero the cosine path still carries g_x x_os cos(w t), which
    is ahead for a positive x_os, as the mult_offset deck defines it.
    """
    return math.degrees(math.atan(parameters.multiplier_offset / envelope.inphase_x(parameters, current)))


def forward_lag(parameters, frequency, load=LOAD):
    """Lag of the sine path, atan(f / f_iamp) + atan(f / f_mult) + arg(1 + T_servo)."""
    frequency = np.asarray(frequency, dtype=float)
    poles = np.degrees(np.arctan(frequency / parameters.current_pole)
                       + np.arctan(frequency / parameters.multiplier_pole))
    return poles + servo.carrier_lag(parameters, frequency, load)


def uncompensated_phase(parameters, frequency, current=envelope.NOMINAL_CURRENT, load=LOAD):
    """Lag of the load current behind the sine pins with x_q at zero.

    theta_u = forward lag - atan(x_os / x_i). The lag of the pins themselves
    is common to every path and not part of it.
    """
    return forward_lag(parameters, frequency, load) - offset_advance(parameters, current)


def loop_rotation(parameters, frequency, load=LOAD):
    """Rotation of the sine path's sensed current against the demodulator axes.

    alpha = forward lag + reference lag - edge term.
    It couples the two envelope loops (envelope.coupled_loop).
    """
    return (forward_lag(parameters, frequency, load) + reference_lag(parameters, frequency)
            - edge_term(parameters, frequency))


def loop_residual(parameters, frequency, current=envelope.NOMINAL_CURRENT, load=LOAD):
    """What the finite DC gain leaves of the angle the quadrature loop corrects.

    (theta_u + reference lag - edge term - offset term) / (1 + A0 L). The
    multiplier offset is part of theta_u, so its residual
    x_os / (x_i (1 + A0 L)) is included.
    """
    error = (uncompensated_phase(parameters, frequency, current, load) + reference_lag(parameters, frequency)
             - edge_term(parameters, frequency) - quadrature_offset_term(parameters, current))
    return error / (1 + parameters.integrator_gain * envelope.loop_factor(parameters))


def delay_terms(parameters, frequency, load, current=envelope.NOMINAL_CURRENT):
    """The closed loop's terms by name, signed so that they add up to its delay."""
    return {
        "edge": edge_term(parameters, frequency),
        "quadrature_offset": quadrature_offset_term(parameters, current),
        "residual": loop_residual(parameters, frequency, current, load),
        "ripple": ripple.ripple_lag(parameters, frequency),
        "pin": pin_lag(parameters, frequency, load),
        "reference": -reference_lag(parameters, frequency),
    }


def closed_loop_delay(parameters, frequency, load, current=envelope.NOMINAL_CURRENT):
    """Load current against the sine pins with both loops closed.

    edge term + offset term + loop residual + ripple lag + pin lag - reference lag.
    """
    return sum(delay_terms(parameters, frequency, load, current).values())


def test_mode_delay(parameters, frequency, load, current=envelope.NOMINAL_CURRENT):
    """Load current against the sine pins in test mode, theta_u + pin lag."""
    return uncompensated_phase(parameters, frequency, current, load) + pin_lag(parameters, frequency, load)


def test_mode_estimate(parameters, frequency, current=envelope.NOMINAL_CURRENT, load=LOAD):
    """Delay that the three test readings give, theta_u + reference lag - edge term.

    Both demodulators read the sensed current against their late edges, and
    the pin capacitance lies outside the sense point.
    """
    return (uncompensated_phase(parameters, frequency, current, load) + reference_lag(parameters, frequency)
            - edge_term(parameters, frequency))
