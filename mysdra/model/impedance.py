"""Output impedance

Each side is an iamp output, side_resistance in parallel with
side_capacitance. The two sides are in series across the load, with both sense
resistors.
"""
import math

import numpy as np

from . import envelope


def side_impedance(parameters, frequency):
    """One iamp output, R_side / (1 + j w R_side C_side) (ohm, complex)."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    resistance = parameters.side_resistance
    return resistance / (1 + 1j * omega * resistance * parameters.side_capacitance)


def output_impedance(parameters, frequency):
    """Differential output impedance, |2 Z_side + 2 Rs| (ohm)."""
    return np.abs(2 * side_impedance(parameters, frequency) + 2 * parameters.sense_resistance)


def shunt_factor(parameters, frequency, load):
    """Share of the iamp current that passes the sense resistors and load.

    2 Z_side / (2 Z_side + 2 Rs + R_L). The sense point is past the shunt, so
    the loops correct it and only the loop factor changes.
    """
    sides = 2 * side_impedance(parameters, frequency)
    return sides / (sides + 2 * parameters.sense_resistance + load)


def loaded_loop_factor(parameters, frequency, load):
    """Loop factor with the output loaded, L |shunt factor|.

    K and G are taken from block benches that drive low impedances.
    """
    return envelope.loop_factor(parameters) * np.abs(shunt_factor(parameters, frequency, load))
