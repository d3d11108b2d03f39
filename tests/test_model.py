"""Model equation tests"""
import dataclasses
import json
import math

import numpy as np
import pytest
from scipy import signal

from mysdra.model import delay, envelope, flatness, impedance, noise, parameters, ripple

from typical import TYPICAL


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
                                         ("supply", 0.0), ("current_noise", -1e-12), ("tap_attenuation", 1.2)])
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
    assert delay.uncompensated_phase(TYPICAL, 1e6) == pytest.approx(1.27424, rel=1e-5)
    assert delay.uncompensated_phase(vary(multiplier_offset=1e-3), 1e6) == pytest.approx(1.09519, rel=1e-5)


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
    assert delay.test_mode_delay(TYPICAL, 1e6, 1e3) == pytest.approx(1.27425 + 0.05400, rel=1e-4)
    assert delay.test_mode_estimate(TYPICAL, 1e6) == pytest.approx(1.27425 + 0.02160 - 0.20160, rel=1e-4)


def test_loop_rotation_by_hand():
    assert delay.loop_rotation(TYPICAL, 5e6) == pytest.approx(4.9270 + 1.4321 + 0.1080 - 1.0080, abs=1e-3)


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
    corner = 1 / (2 * math.pi * 1.2e6 * 0.6e-12)
    assert impedance.output_impedance(TYPICAL, corner) == pytest.approx(math.hypot(1.2e6 + 1e3, 1.2e6))
    side = 1.2e6 / math.hypot(1, 2 * math.pi * 1e6 * 1.2e6 * 0.6e-12)
    assert impedance.output_impedance(TYPICAL, 1e6) == pytest.approx(2 * side, rel=2e-3)
    assert impedance.shunt_factor(TYPICAL, 1.0, 1e3) == pytest.approx(2.4e6 / (2.4e6 + 2e3), abs=1e-8)


def test_noise_root_sum_square():
    p = vary(multiplier_noise=30e-12 / (5 * math.sqrt(2)), current_noise=40e-12, noise_corner=0.0)
    assert noise.output_noise(p, 1e6) == pytest.approx(50e-12)
    assert noise.output_noise(vary(current_noise=0.0, noise_corner=0.0), 1e6) == pytest.approx(5 * math.sqrt(2) * 5e-12)
    assert noise.output_noise(p, 1e3) == pytest.approx(50e-12)
    assert noise.output_noise(vary(noise_corner=1e6), 1e6) == pytest.approx(
        math.sqrt(2) * math.hypot(5 * math.sqrt(2) * 5e-12, 60e-12))
