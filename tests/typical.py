"""Typical design values at tt, for the model's tests only"""
from mysdra.model import parameters

TYPICAL = parameters.Parameters(
    corner="tt", temperature=27.0, supply=5.0, sense_resistance=500.0, tap_attenuation=12 / 13,
    filter_pole=36e3, integrator_unity=12.7e3, integrator_gain=1400.0, inphase_offset=0.0,
    quadrature_offset=0.0, multiplier_gain=625e-6, multiplier_pole=200e6, multiplier_offset=0.0,
    current_gain=10.0, current_pole=58e6, reference_peak=0.5, edge_delay=0.56e-9,
    pin_capacitance=0.3e-12, reference_resistance=200.0, reference_capacitance=0.3e-12,
    side_resistance=1.2e6, side_capacitance=0.6e-12, multiplier_noise=5e-12, current_noise=60e-12,
    noise_corner=10e3)
