"""Output impedance

Each side is a current amplifier's output at the held peak with its
demodulator switches, side_resistance in parallel with side_capacitance. Beside
it sit four envelope-filter legs, two on each end of its sense resistor, whose
filter outputs the DDA gates hold near AC ground, and one servo leg. The servo
loop shunts the two outputs, and both sense resistors are in series with the
load.
"""
import math

import numpy as np

from . import envelope, servo

FILTER_LEGS_PER_SIDE = 4


def side_impedance(parameters, frequency):
    """One current amplifier output, R_side / (1 + j w R_side C_side) (ohm, complex)."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    resistance = parameters.side_resistance
    return resistance / (1 + 1j * omega * resistance * parameters.side_capacitance)


def filter_leg_admittance(parameters, frequency):
    """One envelope-filter leg, 1 / (R_f + R_t / (1 + s R_t C_f)) (S, complex).

    The test tap R_t = a R_f / (1 - a) and the filter output's capacitance
    C_f = 1 / (2 pi f_p a R_f) follow from the tap attenuation a and the
    filter pole f_p, since the pole is that of R_f || R_t = a R_f into C_f.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    leg = parameters.filter_leg_resistance
    tap = parameters.tap_attenuation
    tap_resistance = tap * leg / (1 - tap)
    capacitance = 1 / (2 * math.pi * parameters.filter_pole * tap * leg)
    return 1 / (leg + tap_resistance / (1 + s * tap_resistance * capacitance))


def legs_admittance(parameters, frequency):
    """Passive legs on one side, 4 Y_filter_leg + Y_servo_leg (S, complex)."""
    return (FILTER_LEGS_PER_SIDE * filter_leg_admittance(parameters, frequency)
            + servo.leg_admittance(parameters, frequency))


def side_admittance(parameters, frequency):
    """Everything on one side, 1 / Z_side + the legs (S, complex)."""
    return 1 / side_impedance(parameters, frequency) + legs_admittance(parameters, frequency)


def output_admittance(parameters, frequency):
    """Differential admittance across the amplifier outputs, Y_side / 2 + Y_loop (S, complex)."""
    return side_admittance(parameters, frequency) / 2 + servo.loop_admittance(parameters, frequency)


def output_impedance(parameters, frequency):
    """Differential output impedance, |1 / Y_out + 2 Rs| (ohm)."""
    return np.abs(1 / output_admittance(parameters, frequency) + 2 * parameters.sense_resistance)


def shunt_factor(parameters, frequency, load):
    """Share of the amplifiers' current that passes the sense resistors and load.

    1 / (1 + Y_out (2 Rs + R_L)). The sense point is past the shunt, so the
    loops correct it and only the loop factor changes.
    """
    return 1 / (1 + output_admittance(parameters, frequency) * (2 * parameters.sense_resistance + load))


def loaded_loop_factor(parameters, frequency, load):
    """Loop factor with the output loaded, L |shunt factor|.

    K and G are taken from block benches that drive low impedances.
    """
    return envelope.loop_factor(parameters) * np.abs(shunt_factor(parameters, frequency, load))
