"""Output current noise

Both multipliers and both current amplifiers are uncorrelated, so their noise
adds as a root sum of squares at the load.
"""
import math

import numpy as np


def multiplier_part(parameters):
    """Both multipliers at the load, (G/2) sqrt(2) i_mult (A/rtHz)."""
    return parameters.current_gain / 2 * math.sqrt(2) * parameters.multiplier_noise


def flicker_factor(parameters, frequency):
    """Rise below the corner, sqrt(1 + f_corner / f)."""
    return np.sqrt(1 + parameters.noise_corner / np.asarray(frequency, dtype=float))


def output_noise(parameters, frequency):
    """Load current noise, sqrt(((G/2) sqrt(2) i_mult)^2 + i_amp^2) sqrt(1 + f_corner / f) (A/rtHz)."""
    white = math.hypot(multiplier_part(parameters), parameters.current_noise)
    return white * flicker_factor(parameters, frequency)
