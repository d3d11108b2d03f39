"""Measurement tests"""
import numpy as np
import pytest

from mysdra import measure

FREQUENCY = 1e6


def sine(amplitude, phase_degrees, frequency=FREQUENCY, periods=20, points=400):
    time = np.arange(periods * points + 1) * (1.0 / frequency / points)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase_degrees))


def test_fundamental_amplitude_and_phase():
    time, value = sine(2.0, 30.0)
    amplitude, phase = measure.fundamental(time, value, FREQUENCY, 2e-6, 10)
    assert amplitude == pytest.approx(2.0, rel=1e-4)
    assert phase == pytest.approx(30.0, abs=0.01)


def test_phase_delay_sign_and_order():
    time, reference = sine(1.0, 0.0)
    _, late = sine(0.5, -10.0)
    assert measure.phase_delay(time, late, reference, FREQUENCY, 1e-6, 10) == pytest.approx(10.0, abs=0.01)
    assert measure.phase_delay(time, reference, late, FREQUENCY, 1e-6, 10) == pytest.approx(-10.0, abs=0.01)


def test_thd_of_one_percent_third_harmonic():
    time, value = sine(1.0, 0.0)
    value = value + 0.01 * np.sin(2 * np.pi * 3 * FREQUENCY * time)
    assert measure.thd_dbc(time, value, FREQUENCY, 1e-6, 10) == pytest.approx(-40.0, abs=0.05)


def test_thd_sums_harmonic_powers():
    time, value = sine(1.0, 0.0)
    value = value + 0.01 * np.sin(2 * np.pi * 2 * FREQUENCY * time) + 0.01 * np.cos(2 * np.pi * 5 * FREQUENCY * time)
    assert measure.thd_dbc(time, value, FREQUENCY, 1e-6, 10) == pytest.approx(-40.0 + 10 * np.log10(2), abs=0.05)


def test_settle_time_of_exponential_envelope():
    points = 400
    time = np.arange(100 * points + 1) * (1e-6 / points)
    envelope = 1.0 - np.exp(-time / 10e-6)
    value = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    ends, amplitude = measure.envelope(time, value, FREQUENCY, 0.0, 100e-6)
    settled = measure.settle_time(ends, amplitude, amplitude[-1])
    # 1% of final is reached near 10 us times ln(100), less half a period of averaging
    assert settled == pytest.approx(46e-6, abs=1.5e-6)


def test_settle_fails_when_not_settled():
    ends = np.arange(10) * 1e-6
    amplitude = np.linspace(0.5, 1.0, 10)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(ends, amplitude, 1.2)


def test_overshoot_against_the_step_in_both_directions():
    rising = np.array([0.8, 0.9, 1.02, 1.0, 1.0])
    assert measure.overshoot_pct(rising, 0.8, 1.0) == pytest.approx(10.0)
    falling = np.array([1.0, 0.85, 0.78, 0.8, 0.8])
    assert measure.overshoot_pct(falling, 1.0, 0.8) == pytest.approx(10.0)
    assert measure.overshoot_pct(np.array([0.8, 0.95, 1.0]), 0.8, 1.0) == 0.0


def test_window_agreement():
    assert measure.agree(1.00, 1.02, 0.03)
    assert not measure.agree(1.00, 1.04, 0.03)
    assert not measure.agree(1.04, 1.00, 0.03)


def test_window_outside_record_fails():
    time, value = sine(1.0, 0.0, periods=5)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, value, FREQUENCY, 2e-6, 10)


def test_non_finite_waveform_fails():
    time, value = sine(1.0, 0.0)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, value, FREQUENCY, 0.0, 10)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n2e-9 1 2e-9 2\n3e-9 1 3e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["a", "b", "c"])


def test_reads_pairs():
    import io
    text = "".join(f"{t:e} {t * 2:e} {t:e} {t * 3:e}\n" for t in np.arange(5) * 1e-9)
    path = io.StringIO(text)
    time, vectors = measure.read_wrdata(path, ["a", "b"])
    assert vectors["b"][4] == pytest.approx(12e-9)

def test_period_means_of_offset_sine():
    points = 400
    time = np.arange(20 * points + 1) * (1e-6 / points)
    value = 3e-6 + 500e-6 * np.sin(2 * np.pi * FREQUENCY * time)
    ends, means = measure.period_means(time, value, FREQUENCY, 0.0, 20e-6)
    assert len(ends) == 20
    assert ends[-1] == pytest.approx(20e-6)
    assert means == pytest.approx(np.full(20, 3e-6), abs=2e-9)


def test_within_time_of_decaying_dc_in_both_signs():
    points = 400
    time = np.arange(100 * points + 1) * (1e-6 / points)
    for sign in (1, -1):
        value = sign * 40e-6 * np.exp(-time / 20e-6) + 500e-6 * np.sin(2 * np.pi * FREQUENCY * time)
        ends, means = measure.period_means(time, value, FREQUENCY, 0.0, 100e-6)
        # 40 uA falls to 5 uA at 20 us times ln(8), 41.6 us, which the period from 42 to 43 us first averages under
        assert measure.within_time(ends, means, 5e-6) == pytest.approx(43e-6, abs=1e-9)


def test_within_time_fails_when_still_outside():
    ends = np.arange(1, 6) * 1e-6
    with pytest.raises(measure.MeasureError):
        measure.within_time(ends, np.array([9e-6, 7e-6, 2e-6, 4e-6, 6e-6]), 5e-6)


def test_largest_keeps_sign_in_both_orders():
    assert measure.largest([8e-6, -12e-6, 1e-6]) == pytest.approx(-12e-6)
    assert measure.largest([-8e-6, 12e-6, 1e-6]) == pytest.approx(12e-6)
    with pytest.raises(measure.MeasureError):
        measure.largest([])
