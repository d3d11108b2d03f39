"""DC servo

The servo senses outp - outn through two RC sections, integrates the second
section's voltage in a degenerated pair, and steers a correction pair into the
current amplifiers' inputs. In differential mode each side is a half circuit:
the leg R1 into C1, then R2 into C2 with the pair's gates, where C1 and C2 are
each node's capacitance to the virtual ground. The correction current
difference is g(s) times the second section's voltage difference, and the
current amplifiers pass G/2 of it to the load.
"""
import cmath
import math

import numpy as np
from scipy import optimize


def _s(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


def second_section(parameters, frequency):
    """Second section's impedance to the virtual ground, Z2 = R2 + 1 / (s C2) (ohm, complex)."""
    s = _s(frequency)
    return parameters.servo_second_resistance + 1 / (s * parameters.servo_second_capacitance)


def ladder(parameters, frequency):
    """Impedance behind the first leg, Z1 = 1 / (s C1 + 1 / Z2) (ohm, complex)."""
    s = _s(frequency)
    return 1 / (s * parameters.servo_first_capacitance + 1 / second_section(parameters, frequency))


def leg_admittance(parameters, frequency):
    """Admittance of one output into the servo, Y_leg = 1 / (R1 + Z1) (S, complex)."""
    return 1 / (parameters.servo_first_resistance + ladder(parameters, frequency))


def sense_filter(parameters, frequency):
    """Pair voltage per output voltage, H = Z1 / (R1 + Z1) / (1 + s R2 C2)."""
    s = _s(frequency)
    first = ladder(parameters, frequency)
    return (first / (parameters.servo_first_resistance + first)
            / (1 + s * parameters.servo_second_resistance * parameters.servo_second_capacitance))


def integrator(parameters, frequency):
    """Correction current difference per volt at the pair, g = g0 / (1 + s / w_p) (A/V, complex)."""
    s = _s(frequency)
    return parameters.servo_transconductance / (1 + s / (2 * math.pi * parameters.servo_pole))


def loop_admittance(parameters, frequency):
    """Differential admittance of the servo loop across the outputs, Y_loop = (G/2) g H (S, complex).

    A voltage across the outputs makes the servo steer a current that opposes
    it, so the loop shunts the load like an admittance. It is large near DC.
    """
    return parameters.current_gain / 2 * integrator(parameters, frequency) * sense_filter(parameters, frequency)


def loop_gain(parameters, frequency, load):
    """Servo loop gain, T = Y_loop (R_L + 2 Rs) (complex).

    The side impedances across the outputs are over a hundred times the load
    and are left out here.
    """
    return loop_admittance(parameters, frequency) * (load + 2 * parameters.sense_resistance)


def crossover(parameters, load):
    """Frequency where |T| = 1 (Hz)."""
    def excess(logf):
        return math.log(abs(complex(loop_gain(parameters, math.exp(logf), load))))

    low, high = math.log(1e-3), math.log(1e9)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("the servo loop has no crossover between 1 mHz and 1 GHz")
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12))


def phase_margin(parameters, load):
    """Phase margin, 180 + arg(T) at the crossover (deg)."""
    return 180 + math.degrees(cmath.phase(complex(loop_gain(parameters, crossover(parameters, load), load))))


def carrier_lag(parameters, frequency, load):
    """Lag that the servo adds to the load current, arg(1 + T) (deg).

    The servo's current joins the carrier ahead of the sense point, so the
    load current is I / (1 + T). The envelope loops correct it when they run.
    """
    return np.degrees(np.angle(1 + loop_gain(parameters, frequency, load)))
