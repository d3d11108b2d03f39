"""Output current noise

The load current noise near the carrier has three uncorrelated parts, which
add as a root sum of squares. The carrier path's own noise at the carrier
frequency comes from both multipliers, the current amplifiers, the servo's
correction pair and the passive legs on the outputs. Each envelope loop's noise
at an offset from the carrier comes from its filters' legs and its DDA, and
reaches the carrier through the multipliers: the amplitude loop's in phase, the
quadrature loop's in quadrature, each at half its amplitude in each sideband.
"""
import math

import numpy as np

from . import envelope, impedance

BOLTZMANN = 1.380649e-23
OFFSET = 1e3
SENSE_FILTERS = 2


def thermal(parameters):
    """4 k T at the corner's temperature (J)."""
    return 4 * BOLTZMANN * (parameters.temperature + 273.15)


def multiplier_part(parameters):
    """Both multipliers at the load, (G/2) sqrt(2) i_mult (A/rtHz)."""
    return parameters.current_gain / 2 * math.sqrt(2) * parameters.multiplier_noise


def servo_part(parameters):
    """Servo's correction pair at the load, (G/2) i_servo (A/rtHz)."""
    return parameters.current_gain / 2 * parameters.servo_noise


def legs_part(parameters, frequency):
    """Passive legs across the outputs, sqrt(4 k T Re(Y_legs) / 2) (A/rtHz)."""
    return np.sqrt(thermal(parameters) * np.real(impedance.legs_admittance(parameters, frequency)) / 2)


def flicker_factor(parameters, frequency):
    """Rise below the corner, sqrt(1 + f_corner / f)."""
    return np.sqrt(1 + parameters.noise_corner / np.asarray(frequency, dtype=float))


def carrier_noise(parameters, frequency):
    """Carrier path at its frequency (A/rtHz).

    sqrt((i_mult_part^2 + i_servo_part^2 + i_amp^2) (1 + f_corner / f) + i_legs^2).
    """
    active = (multiplier_part(parameters) ** 2 + servo_part(parameters) ** 2 + parameters.current_noise ** 2)
    return np.sqrt(active * flicker_factor(parameters, frequency) ** 2 + legs_part(parameters, frequency) ** 2)


def filter_noise(parameters, legs):
    """Noise of differential filters at their outputs, sqrt(2 4 k T a sum(R_f)) (V/rtHz).

    legs holds each filter's leg resistance R_f. Each leg and its test tap leave
    R_f || R_t = a R_f at the output, and a filter has two legs.
    """
    if len(legs) < 1 or min(legs) <= 0:
        raise ValueError(f"a loop has at least one filter with a positive leg, not {legs}")
    return math.sqrt(2 * thermal(parameters) * parameters.tap_attenuation * sum(legs))


def loop_noise(parameters, legs, dda_noise, offset):
    """One loop's noise on the carrier, (1/2) sqrt(v_filters^2 + v_dda^2) |g_x I / (1 + L I F)| (A/rtHz)."""
    voltage = math.hypot(filter_noise(parameters, legs), dda_noise)
    return voltage * envelope.noise_gain(parameters, offset) / 2


def amplitude_loop_noise(parameters, offset=OFFSET):
    """Amplitude loop, the ip and in filters, the control's shorter-legged one and dda_i (A/rtHz)."""
    legs = [parameters.filter_leg_resistance] * SENSE_FILTERS + [parameters.control_leg_resistance]
    return loop_noise(parameters, legs, parameters.inphase_dda_noise, offset)


def quadrature_loop_noise(parameters, offset=OFFSET):
    """Quadrature loop, two filters (qp and qn) and dda_q (A/rtHz)."""
    legs = [parameters.filter_leg_resistance] * SENSE_FILTERS
    return loop_noise(parameters, legs, parameters.quadrature_dda_noise, offset)


def noise_terms(parameters, frequency, offset=OFFSET):
    """The three parts by name (A/rtHz)."""
    return {
        "carrier": carrier_noise(parameters, frequency),
        "amplitude_loop": amplitude_loop_noise(parameters, offset),
        "quadrature_loop": quadrature_loop_noise(parameters, offset),
    }


def output_noise(parameters, frequency, offset=OFFSET):
    """Load current noise at an offset from a carrier, sqrt(carrier^2 + amplitude^2 + quadrature^2) (A/rtHz)."""
    terms = noise_terms(parameters, frequency, offset)
    return np.sqrt(sum(np.asarray(value) ** 2 for value in terms.values()))
