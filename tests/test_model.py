"""Model equation tests"""
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from mysdra.model import bench, delay, envelope, extract, flatness, impedance, noise, parameters, ripple, servo

from mysdra.model.parameters import load

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = load(CASES / "typical.json")


def vary(**changes):
    return dataclasses.replace(TYPICAL, **changes)


def closed_loop_system(p):
    unity, pole = 2 * math.pi * p.integrator_unity, 2 * math.pi * p.filter_pole
    leak, gain = unity / p.integrator_gain, envelope.loop_factor(p)
    return signal.lti([gain * unity * pole], [1, leak + pole, leak * pole + gain * unity * pole])


def open_loop_system(p):
    unity, pole = 2 * math.pi * p.integrator_unity, 2 * math.pi * p.filter_pole
    return signal.lti([envelope.loop_factor(p) * unity * pole], np.polymul([1, unity / p.integrator_gain], [1, pole]))


# parameter file

def write_file(path, data):
    path.write_text(json.dumps(data))
    return path


def test_parameters_round_trip(tmp_path):
    parameters.save(TYPICAL, tmp_path / "tt.json")
    assert parameters.load(tmp_path / "tt.json") == TYPICAL


@pytest.mark.parametrize("text", ["", "{\"corner\": ", "[1, 2]", "not json"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "bad.json").write_text(text)
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "bad.json")


def test_missing_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="cannot read"):
        parameters.load(tmp_path / "absent.json")


def test_missing_key_fails(tmp_path):
    data = dataclasses.asdict(TYPICAL)
    del data["filter_pole"]
    with pytest.raises(parameters.ParameterError, match="filter_pole"):
        parameters.load(write_file(tmp_path / "p.json", data))


def test_unknown_key_fails(tmp_path):
    data = dict(dataclasses.asdict(TYPICAL), filter_zero=1e3)
    with pytest.raises(parameters.ParameterError, match="filter_zero"):
        parameters.load(write_file(tmp_path / "p.json", data))


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity", "1e999", "\"36e3\"", "true", "null"])
def test_bad_number_fails(tmp_path, text):
    raw = json.dumps(dataclasses.asdict(TYPICAL)).replace("\"filter_pole\": 36000.0", f"\"filter_pole\": {text}")
    assert text in raw
    (tmp_path / "p.json").write_text(raw)
    with pytest.raises(parameters.ParameterError, match="filter_pole"):
        parameters.load(tmp_path / "p.json")


@pytest.mark.parametrize("name, value", [("sense_resistance", 0.0), ("filter_pole", -36e3),
                                         ("integrator_gain", 0.0), ("side_capacitance", -1e-12),
                                         ("supply", 0.0), ("current_noise", -1e-12), ("tap_attenuation", 1.2),
                                         ("tap_attenuation", 1.0), ("servo_pole", -40.0),
                                         ("servo_first_capacitance", 0.0), ("filter_leg_resistance", 0.0),
                                         ("servo_noise", -1e-12), ("inphase_dda_noise", -1e-9)])
def test_unphysical_value_fails(tmp_path, name, value):
    data = dict(dataclasses.asdict(TYPICAL), **{name: value})
    with pytest.raises(parameters.ParameterError, match=name):
        parameters.load(write_file(tmp_path / "p.json", data))
    assert issubclass(parameters.ParameterError, ValueError)


# envelope loops

def test_loop_factor_by_hand():
    assert envelope.transconductance(TYPICAL) == pytest.approx(1.5625e-3)
    assert envelope.loop_factor(TYPICAL) == pytest.approx(2 * 12 / 13 * 2 / math.pi * 500 * 1.5625e-3)
    assert envelope.inphase_x(TYPICAL) == pytest.approx(0.32)


@pytest.mark.parametrize("pole", [36e3, 8e3])
def test_step_response_against_scipy(pole):
    p = vary(filter_pole=pole)
    time = np.linspace(0, 300e-6, 3001)
    _, expected = signal.step(closed_loop_system(p), T=time)
    assert np.max(np.abs(envelope.step_response(p, time) - expected)) < 1e-6
    system = closed_loop_system(p)
    assert envelope.final_value(p) == pytest.approx(system.num[-1] / system.den[-1], rel=1e-12)


def test_overshoot_and_settling_against_scipy():
    p = vary(filter_pole=8e3)
    time = np.linspace(0, 1e-3, 200001)
    _, response = signal.step(closed_loop_system(p), T=time)
    final = envelope.final_value(p)
    assert envelope.overshoot_pct(p) == pytest.approx(100 * (response.max() / final - 1), rel=1e-3)
    assert envelope.overshoot_pct(p) > 20
    outside = np.flatnonzero(np.abs(response - final) > 0.01 * final)
    assert envelope.settling_time(p) == pytest.approx(time[outside[-1]], abs=2 * (time[1] - time[0]))
    assert envelope.overshoot_pct(vary(filter_pole=1e6)) == 0.0


def test_margin_and_crossover_against_scipy():
    crossover = envelope.crossover(TYPICAL)
    _, response = signal.freqresp(open_loop_system(TYPICAL), w=[2 * math.pi * crossover])
    assert abs(response[0]) == pytest.approx(1, rel=1e-9)
    assert envelope.phase_margin(TYPICAL) == pytest.approx(180 + math.degrees(np.angle(response[0])), abs=1e-9)
    assert envelope.phase_margin(TYPICAL, rotation=-5) == pytest.approx(envelope.phase_margin(TYPICAL) - 5)


def test_damping_formula():
    p = vary(integrator_gain=1e9)
    expected = 0.5 * math.sqrt(p.filter_pole / (envelope.loop_factor(p) * p.integrator_unity))
    assert envelope.damping(p) == pytest.approx(expected, rel=1e-6)


def test_coupled_poles_against_state_space():
    p, rotation = TYPICAL, 10.0
    unity, pole = 2 * math.pi * p.integrator_unity, 2 * math.pi * p.filter_pole
    angle = math.radians(rotation)
    turn = np.array([[math.cos(angle), math.sin(angle)], [-math.sin(angle), math.cos(angle)]])
    matrix = np.block([[-pole * np.eye(2), pole * envelope.loop_factor(p) * turn],
                       [-unity * np.eye(2), -unity / p.integrator_gain * np.eye(2)]])
    expected = np.sort_complex(np.linalg.eigvals(matrix))
    assert np.allclose(np.sort_complex(envelope.coupled_poles(p, rotation)), expected, rtol=1e-9)
    loop = envelope.coupled_loop(p, rotation)
    assert loop.damping[0] < envelope.damping(p) < loop.damping[1]
    assert envelope.coupled_loop(p, -rotation).damping == pytest.approx(loop.damping)


def test_coupled_loop_unstable_at_its_margin():
    margin = envelope.phase_margin(TYPICAL)
    assert max(envelope.coupled_poles(TYPICAL, margin - 1).real) < 0
    assert max(envelope.coupled_poles(TYPICAL, margin + 1).real) > 0
    edge = envelope.coupled_poles(TYPICAL, margin)
    assert np.min(np.abs(edge.real) / np.abs(edge)) < 1e-6
    assert np.max(np.abs(edge.imag)) == pytest.approx(2 * math.pi * envelope.crossover(TYPICAL), rel=1e-6)


def test_margins_at_a_carrier():
    figures = envelope.margins(TYPICAL, 5e6)
    rotation = delay.loop_rotation(TYPICAL, 5e6)
    assert figures["coupled_margin_deg"] == pytest.approx(envelope.phase_margin(TYPICAL) - rotation)
    assert figures["crossover_khz"] == pytest.approx(envelope.crossover(TYPICAL) / 1e3)
    assert figures["coupled_damping"] < figures["amplitude_damping"]
    assert all(math.isfinite(value) for value in figures.values())


# ripple

def simulate_ripple(p, frequency, quadrature, steps=2048):
    """Periodic steady state of both demodulators, filters and integrators, integrated with RK4."""
    gain = envelope.loop_factor(p)
    unity, pole = 2 * math.pi * p.integrator_unity, 2 * math.pi * p.filter_pole
    leak, drive = unity / p.integrator_gain, pole * gain * math.pi / 2
    size = 5 if quadrature else 3

    # states v_i, x_i (, v_q, x_q), 1 with the control level at 1
    def matrix(theta, sine_sign, cosine_sign):
        m = np.zeros(theta.shape + (size, size))
        m[..., 0, 0], m[..., 0, 1] = -pole, drive * np.sin(theta) * sine_sign
        m[..., 1, 0], m[..., 1, 1], m[..., 1, -1] = -unity, -leak, unity
        if quadrature:
            m[..., 0, 3] = drive * np.cos(theta) * sine_sign
            m[..., 2, 1], m[..., 2, 2] = drive * np.sin(theta) * cosine_sign, -pole
            m[..., 2, 3] = drive * np.cos(theta) * cosine_sign
            m[..., 3, 2], m[..., 3, 3] = -unity, -leak
        return m

    # square waves from each step's midpoint, switching on the grid
    step, turn = 1 / (frequency * steps), 2 * math.pi / steps
    theta = turn * np.arange(steps)
    sine_sign, cosine_sign = np.sign(np.sin(theta + turn / 2)), np.sign(np.cos(theta + turn / 2))
    start, middle, end = (matrix(theta + shift, sine_sign, cosine_sign) for shift in (0, turn / 2, turn))

    # one period's transition matrix
    transition = np.eye(size)
    history = []
    for k in range(steps):
        history.append(transition)
        k1 = start[k] @ transition
        k2 = middle[k] @ (transition + step / 2 * k1)
        k3 = middle[k] @ (transition + step / 2 * k2)
        k4 = end[k] @ (transition + step * k3)
        transition = transition + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)

    # periodic state and the current's fundamental
    initial = np.linalg.solve(np.eye(size - 1) - transition[:-1, :-1], transition[:-1, -1])
    states = np.array(history) @ np.append(initial, 1.0)
    current = states[:, 1] * np.sin(theta) + (states[:, 3] * np.cos(theta) if quadrature else 0)
    sine, cosine = 2 * np.mean(current * np.sin(theta)), 2 * np.mean(current * np.cos(theta))
    held = 1 / (gain + 1 / p.integrator_gain)
    return sine / held - 1, -math.degrees(math.atan2(cosine, sine))


@pytest.mark.parametrize("frequency", [100e3, 200e3])
def test_ripple_against_time_simulation(frequency):
    print(f"ripple at {frequency / 1e3:.0f} kHz")
    inphase = ripple.inphase_ripple(TYPICAL, frequency)
    quadrature = ripple.quadrature_ripple(TYPICAL, frequency)

    # amplitude loop alone raises the fundamental
    move, _ = simulate_ripple(TYPICAL, frequency, quadrature=False)
    assert move > 0
    assert ripple.fundamental_move(inphase, 0 * quadrature) == pytest.approx(move, rel=0.02)

    # the quadrature loop lowers it by more
    move, lag = simulate_ripple(TYPICAL, frequency, quadrature=True)
    assert move < 0
    assert ripple.ripple_move(TYPICAL, frequency) == pytest.approx(move, rel=0.02)
    assert ripple.ripple_lag(TYPICAL, frequency) == pytest.approx(lag, rel=0.05)


def test_ripple_matches_first_estimate_well_above_the_pole():
    frequency = 1e6
    fc = envelope.loop_factor(TYPICAL) * TYPICAL.integrator_unity
    estimate = TYPICAL.filter_pole * fc / (36 * frequency ** 2)
    inphase = ripple.inphase_ripple(TYPICAL, frequency)
    assert inphase[0].real == pytest.approx(-6 * estimate, rel=0.01)
    assert ripple.fundamental_move(inphase, 0 * inphase) == pytest.approx(estimate, rel=0.03)
    assert ripple.third_harmonic(inphase, ripple.quadrature_ripple(TYPICAL, frequency)) > 0


# phase delay

def test_delay_terms_by_hand():
    assert delay.edge_term(TYPICAL, 2e6) == pytest.approx(0.4032, rel=1e-6)
    assert delay.pin_lag(TYPICAL, 2e6, 1e3) == pytest.approx(0.10800, rel=1e-4)
    assert delay.reference_lag(TYPICAL, 2e6) == pytest.approx(0.043200, rel=1e-4)
    assert delay.quadrature_offset_term(vary(quadrature_offset=1e-3)) == pytest.approx(0.19500, rel=1e-4)
    lag = servo.carrier_lag(TYPICAL, 1e6, 1e3)
    assert delay.uncompensated_phase(TYPICAL, 1e6) == pytest.approx(1.27424 + lag, rel=1e-5)
    assert delay.uncompensated_phase(vary(multiplier_offset=1e-3), 1e6) == pytest.approx(1.09519 + lag, rel=1e-5)


def test_delay_signs():
    base = delay.closed_loop_delay(TYPICAL, 2e6, 1e3)
    assert delay.pin_lag(TYPICAL, 2e6, 1e3) > 0
    assert delay.closed_loop_delay(vary(pin_capacitance=1e-12), 2e6, 1e3) > base
    assert delay.closed_loop_delay(vary(edge_delay=1e-9), 2e6, 1e3) > base
    assert delay.closed_loop_delay(vary(reference_capacitance=1e-12), 2e6, 1e3) < base
    assert delay.closed_loop_delay(vary(quadrature_offset=1e-3), 2e6, 1e3) > base
    assert delay.closed_loop_delay(vary(quadrature_offset=-1e-3), 2e6, 1e3) < base
    assert delay.test_mode_delay(vary(multiplier_offset=1e-3), 1e6, 1e3) < delay.test_mode_delay(TYPICAL, 1e6, 1e3)


def test_closed_loop_delay_is_the_sum_of_its_terms():
    p, frequency = vary(quadrature_offset=0.5e-3, multiplier_offset=2e-3, integrator_gain=20.0), 2e6
    error = (delay.uncompensated_phase(p, frequency) + delay.reference_lag(p, frequency)
             - delay.edge_term(p, frequency) - delay.quadrature_offset_term(p))
    residual = delay.loop_residual(p, frequency)
    assert residual == pytest.approx(error / (1 + 20 * envelope.loop_factor(p)))
    total = (delay.edge_term(p, frequency) + delay.quadrature_offset_term(p) + residual
             + ripple.ripple_lag(p, frequency) + delay.pin_lag(p, frequency, 1e3) - delay.reference_lag(p, frequency))
    assert delay.closed_loop_delay(p, frequency, 1e3) == pytest.approx(total)
    assert sum(delay.delay_terms(p, frequency, 1e3).values()) == pytest.approx(total)
    assert delay.closed_loop_delay(TYPICAL, 2e6, 1e3) == pytest.approx(0.4032 + 0.1080 - 0.0432, abs=2e-3)


def test_test_mode_by_hand():
    lag = servo.carrier_lag(TYPICAL, 1e6, 1e3)
    assert delay.test_mode_delay(TYPICAL, 1e6, 1e3) == pytest.approx(1.27425 + lag + 0.05400, rel=1e-4)
    assert delay.test_mode_estimate(TYPICAL, 1e6) == pytest.approx(1.27425 + lag + 0.02160 - 0.20160, rel=1e-4)


def test_loop_rotation_by_hand():
    assert delay.loop_rotation(TYPICAL, 5e6) == pytest.approx(4.9270 + 1.4321 + 0.1080 - 1.0080
                                                              + servo.carrier_lag(TYPICAL, 5e6, 1e3), abs=1e-3)


# flatness and load

def test_spread_in_both_orders():
    assert flatness.spread_pct([1.0, 1.01, 0.99]) == pytest.approx(2.0)
    assert flatness.spread_pct([0.99, 1.01, 1.0]) == pytest.approx(2.0)
    assert flatness.spread_pct([1.02, 1.0]) == flatness.spread_pct([1.0, 1.02])
    with pytest.raises(ValueError):
        flatness.spread_pct([1.0])
    with pytest.raises(ValueError):
        flatness.spread_pct([1.0, math.nan])


def test_flatness_independent_of_frequency_order():
    p = vary(pin_capacitance=5e-12)
    rising = flatness.flatness_pct(p, (100e3, 1e6, 5e6))
    assert rising == pytest.approx(flatness.flatness_pct(p, (5e6, 100e3, 1e6)))
    assert rising > flatness.flatness_pct(TYPICAL)


def test_amplitude_by_hand():
    control = 0.32
    ideal = math.pi * control / (4 * 500)
    assert flatness.control_for(TYPICAL, ideal) == pytest.approx(control)
    gain = 1400 * envelope.loop_factor(TYPICAL)
    p = vary(pin_capacitance=1e-18, edge_delay=0.0)
    assert flatness.amplitude(p, 1e6, 1e3, control) == pytest.approx(ideal * gain / (1 + gain), rel=1e-4)
    lowered = flatness.amplitude(vary(pin_capacitance=1e-18, inphase_offset=3e-3), 1e6, 1e3, control)
    assert lowered == pytest.approx(flatness.amplitude(p, 1e6, 1e3, control) * (1 - 3e-3 / (12 / 13 * control)),
                                    rel=1e-6)


def test_pin_capacitance_lowers_the_load_current():
    omega = 2 * math.pi * 5e6
    assert flatness.pin_gain(TYPICAL, 5e6, 1e3) == pytest.approx(1 / math.hypot(1, omega * 0.3e-12 * 500))
    amplitudes, delays = flatness.load_sweep(vary(pin_capacitance=10e-12), 5e6, [100, 300, 1000])
    assert np.all(np.diff(amplitudes) < 0) and np.all(np.diff(delays) > 0)


# output impedance and noise

def test_output_impedance_by_hand():
    print("model test: output impedance of 1 uS sides, four 0.5 uS filter legs and a 2 Mohm servo leg")
    # tiny filter capacitance, large servo capacitors and no servo loop gain to speak of
    p = vary(side_resistance=1e6, side_capacitance=1e-18, filter_leg_resistance=1e6, tap_attenuation=0.5,
             filter_pole=1e12, servo_first_resistance=2e6, servo_first_capacitance=1e-9,
             servo_second_capacitance=1e-9, servo_transconductance=1e-12)
    assert impedance.filter_leg_admittance(p, 1e6) == pytest.approx(0.5e-6, rel=1e-6)
    assert servo.leg_admittance(p, 1e6) == pytest.approx(0.5e-6, rel=1e-3)
    assert impedance.side_admittance(p, 1e6) == pytest.approx(3.5e-6, rel=1e-3)
    assert impedance.output_impedance(p, 1e6) == pytest.approx(1 / 1.75e-6 + 1e3, rel=1e-3)


def test_filter_leg_by_hand():
    # DC: leg and tap in series, 13 R_f; high up: R_f alone
    assert impedance.filter_leg_admittance(TYPICAL, 1e-3) == pytest.approx(1 / 13e6, rel=1e-6)
    assert abs(impedance.filter_leg_admittance(TYPICAL, 1e12)) == pytest.approx(1e-6, rel=1e-6)
    # at the filter pole s R_t C_f = j 13, so Y = 1 / (R_f (1 + 12 / (1 + 13j)))
    expected = 1 / (1e6 * (1 + 12 / (1 + 13j)))
    assert impedance.filter_leg_admittance(TYPICAL, 36e3) == pytest.approx(expected, rel=1e-9)


def test_servo_shunts_the_load_near_dc():
    assert abs(impedance.shunt_factor(TYPICAL, 0.01, 1e3)) < 0.01
    assert abs(impedance.shunt_factor(TYPICAL, 1e6, 1e3)) == pytest.approx(1, abs=0.01)
    assert impedance.output_impedance(TYPICAL, 100e3) < impedance.output_impedance(TYPICAL, 1e6)


def test_output_impedance_needs_every_part():
    for name in ("filter_leg_resistance", "servo_first_resistance", "side_resistance"):
        data = dataclasses.asdict(TYPICAL)
        del data[name]
        with pytest.raises(TypeError):
            parameters.Parameters(**data)


# servo

def test_servo_ladder_by_hand():
    print("model test: servo ladder with 1 Mohm and 1 pF sections at 1 Mrad/s")
    p = vary(servo_first_resistance=1e6, servo_first_capacitance=1e-12, servo_second_resistance=1e6,
             servo_second_capacitance=1e-12)
    frequency = 1e6 / (2 * math.pi)
    assert servo.ladder(p, frequency) == pytest.approx((0.2 - 0.6j) * 1e6, rel=1e-9)
    assert servo.leg_admittance(p, frequency) == pytest.approx((2 + 1j) / 3 * 1e-6, rel=1e-9)
    assert servo.sense_filter(p, frequency) == pytest.approx(-1j / 3, rel=1e-9)
    assert servo.sense_filter(p, 1e-3) == pytest.approx(1, rel=1e-6)


def test_servo_integrator_by_hand():
    assert servo.integrator(TYPICAL, 40.0) == pytest.approx(0.025 / (1 + 1j), rel=1e-9)
    assert servo.integrator(TYPICAL, 1e-6) == pytest.approx(0.025, rel=1e-6)
    expected = 5 * servo.integrator(TYPICAL, 5e3) * servo.sense_filter(TYPICAL, 5e3)
    assert servo.loop_admittance(TYPICAL, 5e3) == pytest.approx(expected, rel=1e-12)
    assert servo.loop_gain(TYPICAL, 5e3, 1e3) == pytest.approx(2e3 * expected, rel=1e-12)


def test_servo_crossover_and_margin_by_hand():
    print("model test: servo as a pure integrator, T = 250 / (1 + j f / 40 Hz)")
    p = vary(servo_first_capacitance=1e-18, servo_second_capacitance=1e-18)
    assert servo.crossover(p, 1e3) == pytest.approx(40 * math.sqrt(250 ** 2 - 1), rel=1e-6)
    assert servo.phase_margin(p, 1e3) == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(250 ** 2 - 1))),
                                                       abs=1e-4)
    # the ladder's lag takes margin, and a smaller load slows the loop
    assert servo.phase_margin(TYPICAL, 1e3) < servo.phase_margin(p, 1e3) - 20
    assert servo.crossover(TYPICAL, 100) < servo.crossover(TYPICAL, 1e3)
    # 1 + T at the crossover of the pure integrator lies 45 deg below the real axis
    assert servo.carrier_lag(p, 10e3, 1e3) == pytest.approx(-44.885, abs=0.01)


def test_servo_without_crossover_fails():
    with pytest.raises(ValueError, match="no crossover"):
        servo.crossover(vary(servo_transconductance=1e-12), 1e3)


# noise

def test_thermal_and_filter_noise_by_hand():
    assert noise.thermal(TYPICAL) == pytest.approx(1.657613e-20, rel=1e-6)
    leg = TYPICAL.filter_leg_resistance
    assert noise.filter_noise(TYPICAL, [leg] * 3) == pytest.approx(302.99e-9, rel=1e-4)
    assert noise.filter_noise(TYPICAL, [leg] * 2) == pytest.approx(247.39e-9, rel=1e-4)
    # a 62.5 kohm control leg adds a sixteenth of a 1 Mohm filter's power
    assert noise.filter_noise(TYPICAL, [leg, leg, 62.5e3]) == pytest.approx(247.39e-9 * (1 + 1 / 32) ** 0.5, rel=1e-4)
    assert noise.thermal(vary(temperature=-40.0)) == pytest.approx(1.657613e-20 * 233.15 / 300.15, rel=1e-6)
    with pytest.raises(ValueError):
        noise.filter_noise(TYPICAL, [])


def test_loop_noise_by_hand():
    print("model test: each loop's noise on the carrier, half of its level noise over k")
    # well inside the crossover the loop turns a volt at its sum into 1 / k amperes
    level = 2 * 12 / 13 * 2 / math.pi * 500
    assert envelope.noise_gain(TYPICAL, 1e3) == pytest.approx(1 / level, rel=2e-3)
    # far outside it only the integrator is left, g_x f_u / f
    assert envelope.noise_gain(TYPICAL, 1e6) == pytest.approx(5 * 625e-6 * 0.5 * 12.7e3 / 1e6, rel=1e-2)
    amplitude = math.hypot(302.99e-9, 280e-9) / level / 2
    quadrature = math.hypot(247.39e-9, 280e-9) / level / 2
    assert noise.amplitude_loop_noise(TYPICAL) == pytest.approx(amplitude, rel=2e-3)
    assert noise.quadrature_loop_noise(TYPICAL) == pytest.approx(quadrature, rel=2e-3)
    # each loop takes its own DDA
    assert noise.amplitude_loop_noise(vary(quadrature_dda_noise=0.0)) == noise.amplitude_loop_noise(TYPICAL)
    assert noise.quadrature_loop_noise(vary(inphase_dda_noise=0.0)) == noise.quadrature_loop_noise(TYPICAL)


def test_carrier_noise_by_hand():
    assert noise.servo_part(TYPICAL) == pytest.approx(10e-12)
    assert noise.legs_part(TYPICAL, 1e6) == pytest.approx(1.9302e-13, rel=2e-3)
    active = math.sqrt((5 * math.sqrt(2) * 5e-12) ** 2 + 10e-12 ** 2 + 60e-12 ** 2) * math.sqrt(1.01)
    assert noise.carrier_noise(TYPICAL, 1e6) == pytest.approx(math.hypot(active, 1.9302e-13), rel=1e-4)
    quiet = vary(multiplier_noise=0.0, current_noise=0.0, servo_noise=0.0)
    assert noise.carrier_noise(quiet, 1e6) == pytest.approx(1.9302e-13, rel=2e-3)


def test_noise_root_sum_square():
    terms = noise.noise_terms(TYPICAL, 1e6)
    assert list(terms) == ["carrier", "amplitude_loop", "quadrature_loop"]
    expected = math.sqrt(sum(value ** 2 for value in terms.values()))
    assert noise.output_noise(TYPICAL, 1e6) == pytest.approx(expected, rel=1e-12)
    assert noise.output_noise(TYPICAL, 1e6) == pytest.approx(478.05e-12, rel=1e-3)
    # a larger offset leaves less of the loops' noise
    assert noise.output_noise(TYPICAL, 1e6, offset=100e3) < noise.output_noise(TYPICAL, 1e6)


# model bench

def test_relative_error_in_both_orders():
    assert bench.relative_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bench.relative_error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert bench.relative_error_pct(50.0, 100.0) == pytest.approx(50.0)
    for bad in (0.0, -100.0, math.nan):
        with pytest.raises(ValueError):
            bench.relative_error_pct(100.0, bad)


def test_model_figures_in_the_rows_units():
    figures = bench.model_figures(TYPICAL)
    assert figures["noise_pa"] == pytest.approx(478.05, rel=1e-3)
    assert figures["zout_kohm"] == pytest.approx(impedance.output_impedance(TYPICAL, 1e6) / 1e3)
    assert figures["servo_crossover_khz"] == pytest.approx(servo.crossover(TYPICAL, 1e3) / 1e3)
    assert figures["noise_carrier_pa"] < figures["noise_pa"]


def test_smallsig_lines_read_and_missing_fails():
    text = (CASES / "smallsig_figures.txt").read_text()
    figures = extract.require(extract.parse_figures(text), bench.SMALLSIG, "smallsig_figures.txt")
    assert figures["noise_pa"] == pytest.approx(100.15)
    assert figures["zout_kohm"] == pytest.approx(231.03)
    broken = text.replace("noise_pa = 100.15", "noise_pa = nan")
    with pytest.raises(extract.RunError, match="noise_pa"):
        extract.require(extract.parse_figures(broken), bench.SMALLSIG, "smallsig_figures.txt")
    with pytest.raises(extract.RunError, match="zout_kohm"):
        extract.require(extract.parse_figures(text.replace("zout_kohm", "zout")), bench.SMALLSIG, "smallsig_figures.txt")


def test_complete_marker_in_the_run_folder(tmp_path):
    bench.mark_complete({"SIGNOFF_DIR": str(tmp_path)})
    assert (tmp_path / "complete").read_text().startswith("every run ended")
    with pytest.raises(KeyError):
        bench.mark_complete({})
