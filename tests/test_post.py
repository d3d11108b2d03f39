"""Bench post-processing tests on synthetic waveforms"""
import numpy as np
import pytest

from mysdra import measure, post


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def write(path, time, columns):
    rows = np.column_stack([np.column_stack([time, column]) for column in columns])
    np.savetxt(path, rows)


def sine_record(frequency, stop, delay_degrees, amplitude=500e-6, points=200):
    time = np.arange(int(stop * frequency * points) + 1) / (frequency * points)
    omega = 2 * np.pi * frequency
    load = amplitude * np.sin(omega * time - np.radians(delay_degrees))
    return time, load, 0.25 * np.sin(omega * time) + 2.5, -0.25 * np.sin(omega * time) + 2.5


def test_phase_reports_delay_magnitude(tmp_path, capsys):
    time, load, sinp, sinn = sine_record(2e6, 30e-6, 2.0)
    write(tmp_path / "phase.txt", time, [load, sinp, sinn])
    assert post.main(["phase", "--folder", str(tmp_path), "--frequency", "2e6", "--stop", "30e-6"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["delay_deg"] == pytest.approx(2.0, abs=1e-3)
    assert values["iout_ua"] == pytest.approx(500, rel=1e-3)


def test_phase_lead_also_reports_magnitude(tmp_path, capsys):
    time, load, sinp, sinn = sine_record(2e6, 30e-6, -1.5)
    write(tmp_path / "phase.txt", time, [load, sinp, sinn])
    assert post.main(["phase", "--folder", str(tmp_path), "--frequency", "2e6", "--stop", "30e-6"]) == 0
    assert figures(capsys.readouterr().out)["delay_deg"] == pytest.approx(1.5, abs=1e-3)


def test_phase_fails_when_windows_disagree(tmp_path):
    time, load, sinp, sinn = sine_record(2e6, 30e-6, 2.0)
    load = load * (1 + 0.01 * time / 30e-6)
    write(tmp_path / "phase.txt", time, [load, sinp, sinn])
    assert post.main(["phase", "--folder", str(tmp_path), "--frequency", "2e6", "--stop", "30e-6"]) == 1


def test_phase_fails_on_missing_record(tmp_path):
    assert post.main(["phase", "--folder", str(tmp_path), "--frequency", "2e6", "--stop", "30e-6"]) == 1


def test_test_mode_delay_sign():
    phi = np.radians(3.0)
    assert post.test_mode_delay(2.5 - 0.05 * np.sin(phi), 2.5 + 0.05 * np.cos(phi), 2.5) == pytest.approx(3.0)
    assert post.test_mode_delay(2.5 + 0.05 * np.sin(phi), 2.5 + 0.05 * np.cos(phi), 2.5) == pytest.approx(-3.0)
    with pytest.raises(measure.MeasureError):
        post.test_mode_delay(2.5, 2.5 - 0.01, 2.5)


def test_testmode_error_against_measured_delay(tmp_path, capsys):
    frequency, delay = 1e6, 4.0
    time, load, sinp, sinn = sine_record(frequency, 100e-6, delay)
    phi = np.radians(3.0)
    atest = np.where(time < 50e-6, 2.5 - 0.05 * np.sin(phi), np.where(time < 75e-6, 2.5 + 0.05 * np.cos(phi), 2.5))
    write(tmp_path / "testmode.txt", time, [load, sinp, sinn, atest])
    assert post.main(["testmode", "--folder", str(tmp_path), "--frequency", "1e6", "--periods", "4",
                      "--state-ends", "50e-6", "75e-6", "100e-6"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["estimate_deg"] == pytest.approx(3.0, abs=0.01)
    assert values["uncompensated_deg"] == pytest.approx(4.0, abs=0.01)
    assert values["error_deg"] == pytest.approx(1.0, abs=0.02)
    assert values["dc_ua"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("direct", [3e-6, -7e-6])
def test_testmode_dc_current_keeps_its_sign(tmp_path, capsys, direct):
    time, load, sinp, sinn = sine_record(1e6, 100e-6, 4.0)
    load = load + np.where(time >= 75e-6, direct, 0.0)
    phi = np.radians(3.0)
    atest = np.where(time < 50e-6, 2.5 - 0.05 * np.sin(phi), np.where(time < 75e-6, 2.5 + 0.05 * np.cos(phi), 2.5))
    write(tmp_path / "testmode.txt", time, [load, sinp, sinn, atest])
    assert post.main(["testmode", "--folder", str(tmp_path), "--frequency", "1e6", "--periods", "4",
                      "--state-ends", "50e-6", "75e-6", "100e-6"]) == 0
    assert figures(capsys.readouterr().out)["dc_ua"] == pytest.approx(direct * 1e6, rel=0.01)


def test_flat_spread_and_5m_delay(tmp_path, capsys):
    for label, frequency, amplitude, delay in (("100k", 1e5, 500e-6, 0.1), ("1m", 1e6, 502e-6, 0.5), ("5m", 5e6, 497e-6, 1.2)):
        time, load, sinp, sinn = sine_record(frequency, 30e-6, delay, amplitude)
        write(tmp_path / f"flat_{label}.txt", time, [load, sinp, sinn])
    assert post.main(["flat", "--folder", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["flatness_pct"] == pytest.approx(5 / 499.667 * 100, rel=2e-3)
    assert values["delay_5m_deg"] == pytest.approx(1.2, abs=1e-3)
    assert values["thd_1m_dbc"] < -100


def test_flat_distortion_at_each_frequency(tmp_path, capsys):
    for label, frequency, second in (("100k", 1e5, 0.01), ("1m", 1e6, 0.001), ("5m", 5e6, 0.0)):
        time, load, sinp, sinn = sine_record(frequency, 30e-6, 0.0)
        load = load + second * 500e-6 * np.sin(4 * np.pi * frequency * time)
        write(tmp_path / f"flat_{label}.txt", time, [load, sinp, sinn])
    assert post.main(["flat", "--folder", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["thd_100k_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert values["thd_1m_dbc"] == pytest.approx(-60.0, abs=0.05)


def write_flat(folder, direct_100k, stop_100k=60e-6):
    """Write the three flat records, with a DC current added at 100 kHz."""
    for label, frequency, stop in (("100k", 1e5, stop_100k), ("1m", 1e6, 30e-6), ("5m", 5e6, 30e-6)):
        time, load, sinp, sinn = sine_record(frequency, stop, 0.0)
        if label == "100k":
            load = load + direct_100k(time)
        write(folder / f"flat_{label}.txt", time, [load, sinp, sinn])


@pytest.mark.parametrize("sign", [1, -1])
def test_flat_dc_current_at_100k(tmp_path, capsys, sign):
    # 30 uA decaying with 15 us averages 21.90, 11.24, 5.77 and 2.96 uA over the first four periods,
    # so the period from 30 to 40 us first averages inside
    write_flat(tmp_path, lambda time: sign * 30e-6 * np.exp(-time / 15e-6))
    assert post.main(["flat", "--folder", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["dc_peak_100k_ua"] == pytest.approx(sign * 21.90, abs=0.05)
    assert values["dc_within_100k_us"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(8e-6, -12e-6), (-12e-6, 8e-6)])
def test_flat_dc_peak_keeps_the_larger_with_its_sign(tmp_path, capsys, first, second):
    # one value over the first period, the other over the second
    write_flat(tmp_path, lambda time: np.where(time < 10e-6, first, np.where(time < 20e-6, second, 0.0)))
    assert post.main(["flat", "--folder", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["dc_peak_100k_ua"] == pytest.approx(-12.0, abs=0.05)
    assert values["dc_within_100k_us"] == pytest.approx(30.0, abs=1e-3)


def test_flat_fails_when_the_dc_never_settles(tmp_path):
    write_flat(tmp_path, lambda time: np.full_like(time, 6e-6))
    assert post.main(["flat", "--folder", str(tmp_path)]) == 1


def test_flat_fails_on_missing_100k_record(tmp_path):
    write_flat(tmp_path, lambda time: np.zeros_like(time))
    (tmp_path / "flat_100k.txt").unlink()
    assert post.main(["flat", "--folder", str(tmp_path)]) == 1


def run_drive(folder, capsys, time, load, frequency, step, stop, dip=None):
    """Write a drive record around a load current and return the figures."""
    flat = np.full_like(time, 2.5)
    write(folder / "drive.txt", time, [load, np.full_like(time, -4e-3), flat, flat, flat, flat, flat, flat, flat,
                                       2 * flat, 2.5 + 0.25 * np.sin(2 * np.pi * frequency * time), flat])
    arguments = ["drive", "--folder", str(folder), "--step", str(step), "--stop", str(stop)]
    if dip is not None:
        arguments += ["--dip", str(dip)]
    assert post.main(arguments) == 0
    return figures(capsys.readouterr().out)


def drive_envelope(time, dip, step):
    """500 uA from enable, 400 uA from the dip, and a ringing step back to 500 uA."""
    startup = 500e-6 * (1 - np.exp(-time / 8e-6))
    lower = 400e-6 + 100e-6 * np.exp(-(time - dip) / 4e-6)
    after = 400e-6 + 100e-6 * (1 - np.exp(-(time - step) / 5e-6) * np.cos((time - step) / 5e-6))
    return np.where(time < dip, startup, np.where(time < step, lower, after))


def test_drive_figures(tmp_path, capsys):
    frequency, dip, step, stop = 1e6, 70e-6, 110e-6, 150e-6
    time = np.arange(int(stop * frequency * 200) + 1) / (frequency * 200)
    load = drive_envelope(time, dip, step) * np.sin(2 * np.pi * frequency * time)
    values = run_drive(tmp_path, capsys, time, load, frequency, step, stop, dip)
    assert values["iout_ua"] == pytest.approx(500, rel=1e-3)
    assert values["iout_80_ua"] == pytest.approx(400, rel=1e-3)
    assert values["idd_ma"] == pytest.approx(4.0)
    # settling is read on the rise from enable to 500 uA, not on the step
    assert values["settle_us"] == pytest.approx(8 * np.log(100), abs=1.5)
    # 1 - exp(-x) cos(x) peaks at x = 3 pi / 4, 6.70% past the final value
    assert values["overshoot_pct"] == pytest.approx(6.70, abs=0.2)
    assert values["started"] == 1


def test_drive_dip_defaults_to_half_the_step(tmp_path, capsys):
    frequency, step, stop = 1e6, 80e-6, 120e-6
    time = np.arange(int(stop * frequency * 200) + 1) / (frequency * 200)
    load = drive_envelope(time, step / 2, step) * np.sin(2 * np.pi * frequency * time)
    values = run_drive(tmp_path, capsys, time, load, frequency, step, stop)
    assert values["iout_80_ua"] == pytest.approx(400, rel=1e-3)
    assert values["overshoot_pct"] == pytest.approx(6.70, abs=0.2)


def test_drive_dip_after_the_step_fails(tmp_path, capsys):
    frequency, step, stop = 1e6, 60e-6, 100e-6
    time = np.arange(int(stop * frequency * 200) + 1) / (frequency * 200)
    load = 500e-6 * np.sin(2 * np.pi * frequency * time)
    flat = np.full_like(time, 2.5)
    write(tmp_path / "drive.txt", time, [load, np.full_like(time, -4e-3), flat, flat, flat, flat, flat, flat, flat,
                                         2 * flat, 2.5 + 0.25 * np.sin(2 * np.pi * frequency * time), flat])
    assert post.main(["drive", "--folder", str(tmp_path), "--dip", "70e-6", "--step", str(step),
                      "--stop", str(stop)]) == 1


def test_drive_dc_current_from_start_up(tmp_path, capsys):
    frequency, step, stop = 1e6, 60e-6, 100e-6
    time = np.arange(int(stop * frequency * 200) + 1) / (frequency * 200)
    # 40 uA decaying with 10 us from 5 us, whose first period averages 38.0 uA below the 1 uA end
    direct = 1e-6 - 41e-6 * np.exp(-np.maximum(time - 5e-6, 0) / 10e-6)
    load = direct + 500e-6 * np.sin(2 * np.pi * frequency * time)
    values = run_drive(tmp_path, capsys, time, load, frequency, step, stop)
    assert values["dc_ua"] == pytest.approx(1.0, abs=0.01)
    assert values["dc_peak_ua"] == pytest.approx(-38.0, abs=0.1)
    # the DC crosses -5 uA at 24.2 us, and the period from 24 to 25 us first averages inside
    assert values["dc_within_us"] == pytest.approx(25.0, abs=1e-3)


def test_drive_startup_peak(tmp_path, capsys):
    frequency, step, stop = 1e6, 80e-6, 120e-6
    time = np.arange(int(stop * frequency * 200) + 1) / (frequency * 200)
    # 1 - exp(-x) cos(x) peaks 6.70% past its final value, here 500 uA from enable
    rise = 1 - np.exp(-time / 6e-6) * np.cos(time / 6e-6)
    envelope = np.where(time < step / 2, 500e-6 * rise, np.where(time < step, 400e-6, 500e-6))
    load = envelope * np.sin(2 * np.pi * frequency * time)
    values = run_drive(tmp_path, capsys, time, load, frequency, step, stop)
    assert values["startup_peak_ua"] == pytest.approx(533.5, abs=1.5)
    assert values["startup_peak_pct"] == pytest.approx(6.70, abs=0.3)
    assert values["iout_80_ua"] == pytest.approx(400, rel=1e-3)


def recovery_record(folder, first, second, stop=180e-6, frequency=1e6):
    """Write a recovery record: 500 uA, an envelope of first() after 20 us and second() after 100 us."""
    time = np.arange(int(stop * frequency * 200) + 1) / (frequency * 200)
    envelope = np.where(time < 20e-6, 500e-6, np.where(time < 100e-6, first(time - 20e-6), second(time - 100e-6)))
    load = envelope * np.sin(2 * np.pi * frequency * time)
    x = np.full_like(time, 2.5)
    write(folder / "recovery.txt", time, [load, x + 0.15, x - 0.15, x, x])


RECORD_FAULTS = ["--faults", "20e-6", "40e-6", "100e-6", "120e-6"]
OPEN_PEAK = 1 + 0.2 * 5 * (1 - np.exp(-0.2))


def open_load(elapsed):
    """No current for 20 us, then 120% decaying to the set current with 5 us."""
    return np.where(elapsed < 20e-6, 0.0, 500e-6 + 100e-6 * np.exp(-(elapsed - 20e-6) / 5e-6))


def clock_loss(elapsed):
    """Rising to 110% over the 20 us fault, then decaying with 8 us."""
    return np.where(elapsed < 20e-6, 500e-6 + 50e-6 * elapsed / 20e-6,
                    500e-6 + 50e-6 * np.exp(-(elapsed - 20e-6) / 8e-6))


def test_recovery_figures(tmp_path, capsys):
    recovery_record(tmp_path, open_load, clock_loss)
    assert post.main(["recovery", "--folder", str(tmp_path)] + RECORD_FAULTS) == 0
    values = figures(capsys.readouterr().out)
    assert values["iout_ua"] == pytest.approx(500, rel=1e-3)
    # the first whole period after the open load averages 100 uA exp(-t / 5 us) to 90.6 uA
    assert values["open_peak_ratio"] == pytest.approx(OPEN_PEAK, abs=0.003)
    assert values["clock_peak_ratio"] == pytest.approx(1.1, abs=0.003)
    # 100 uA falls under 5 uA after 5 ln 20 = 15.0 us, 50 uA after 8 ln 10 = 18.4 us
    assert values["open_recovery_us"] == pytest.approx(5 * np.log(20), abs=1.5)
    assert values["clock_recovery_us"] == pytest.approx(8 * np.log(10), abs=1.5)
    assert values["peak_ratio"] == pytest.approx(OPEN_PEAK, abs=0.003)
    assert values["recovery_us"] == pytest.approx(8 * np.log(10), abs=1.5)
    assert values["open_x_peak_v"] == pytest.approx(0.3, abs=1e-6)


def test_recovery_picks_the_worst_in_either_order(tmp_path, capsys):
    recovery_record(tmp_path, clock_loss, open_load)
    assert post.main(["recovery", "--folder", str(tmp_path)] + RECORD_FAULTS) == 0
    values = figures(capsys.readouterr().out)
    assert values["open_peak_ratio"] == pytest.approx(1.1, abs=0.003)
    assert values["clock_peak_ratio"] == pytest.approx(OPEN_PEAK, abs=0.003)
    assert values["peak_ratio"] == pytest.approx(OPEN_PEAK, abs=0.003)
    assert values["recovery_us"] == pytest.approx(8 * np.log(10), abs=1.5)


def test_recovery_that_never_settles_fails(tmp_path, capsys):
    recovery_record(tmp_path, open_load, lambda elapsed: 500e-6 + 50e-6 * elapsed / 80e-6)
    assert post.main(["recovery", "--folder", str(tmp_path)] + RECORD_FAULTS) == 1


def test_recovery_without_record_or_with_odd_windows_fails(tmp_path, capsys):
    assert post.main(["recovery", "--folder", str(tmp_path)]) == 1
    recovery_record(tmp_path, open_load, clock_loss)
    assert post.main(["recovery", "--folder", str(tmp_path), "--faults", "20e-6", "40e-6", "100e-6"]) == 1
    assert post.main(["recovery", "--folder", str(tmp_path), "--faults", "40e-6", "20e-6", "100e-6", "120e-6"]) == 1


LEVELS_MV = (-100, -50, 50, 100)


def refcm_record(folder, amplitudes, seconds, supplies, output_errors, stop=72e-6, start=12e-6, dwell=15e-6,
                 frequency=1e6, levels=LEVELS_MV):
    """Write a reference common-mode record, one amplitude, second harmonic, supply and output CM a level.

    Before start the record holds mid-rail with the first level's figures except its common mode.
    """
    time = np.arange(int(stop * frequency * 200) + 1) / (frequency * 200)
    index = np.clip(((time - start) / dwell).astype(int), 0, len(levels) - 1)
    omega = 2 * np.pi * frequency
    amplitude = np.array(amplitudes)[index]
    load = amplitude * (np.sin(omega * time) + np.array(seconds)[index] * np.sin(2 * omega * time))
    supply = -np.array(supplies)[index]
    common_mode = 2.5 + np.where(time < start, 0.0, np.array(levels)[index] * 1e-3)
    # output common mode rippling at 2f with the level's peak error
    output = 2.5 + np.array(output_errors)[index] * np.cos(2 * omega * time)
    sinp = common_mode + 0.25 * np.sin(omega * time)
    sinn = common_mode - 0.25 * np.sin(omega * time)
    cosp = common_mode + 0.25 * np.cos(omega * time)
    cosn = common_mode - 0.25 * np.cos(omega * time)
    x = np.full_like(time, 2.5)
    write(folder / "refcm.txt", time, [load, supply, output, output, np.full_like(time, 5.0), sinp, sinn, cosp, cosn,
                                       x, x, x, x])


def run_refcm(folder):
    return post.main(["refcm", "--folder", str(folder), "--frequency", "1e6", "--start", "12e-6", "--dwell", "15e-6",
                      "--periods", "5", "--levels", *[str(level) for level in LEVELS_MV]])


def test_refcm_figures(tmp_path, capsys):
    # second harmonics of 1%, 0.1%, 0.3% and 3% are -40, -60, -50.5 and -30.5 dBc
    refcm_record(tmp_path, [480e-6, 500e-6, 505e-6, 520e-6], [0.01, 0.001, 0.003, 0.03],
                 [4.5e-3, 4.6e-3, 6.5e-3, 8.4e-3], [0.095, 0.002, 0.004, 0.010])
    assert run_refcm(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["thd_dbc"] == pytest.approx(20 * np.log10(0.03), abs=0.05)
    assert values["iout_min_ua"] == pytest.approx(480, rel=1e-3)
    assert values["iout_max_ua"] == pytest.approx(520, rel=1e-3)
    assert values["idd_ma"] == pytest.approx(8.4, rel=1e-3)
    assert values["output_cm_mv"] == pytest.approx(95, rel=1e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_refcm_picks_the_worst_in_either_order(tmp_path, capsys, order):
    amplitudes = [490e-6, 510e-6, 478e-6, 523e-6][::order]
    seconds = [0.002, 0.02, 0.001, 0.005][::order]
    supplies = [4.4e-3, 7.9e-3, 4.5e-3, 5.0e-3][::order]
    output_errors = [0.003, 0.001, 0.060, 0.005][::order]
    refcm_record(tmp_path, amplitudes, seconds, supplies, output_errors)
    assert run_refcm(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["thd_dbc"] == pytest.approx(-33.98, abs=0.05)
    assert values["iout_min_ua"] == pytest.approx(478, rel=1e-3)
    assert values["iout_max_ua"] == pytest.approx(523, rel=1e-3)
    assert values["idd_ma"] == pytest.approx(7.9, rel=1e-3)
    assert values["output_cm_mv"] == pytest.approx(60, rel=1e-2)


def test_refcm_fails_on_a_missing_level(tmp_path):
    refcm_record(tmp_path, [500e-6] * 4, [0.001] * 4, [4.5e-3] * 4, [0.002] * 4, stop=57e-6)
    assert run_refcm(tmp_path) == 1


def test_refcm_fails_when_the_reference_does_not_step(tmp_path):
    refcm_record(tmp_path, [500e-6] * 4, [0.001] * 4, [4.5e-3] * 4, [0.002] * 4, levels=(0, 0, 0, 0))
    assert run_refcm(tmp_path) == 1


def test_refcm_fails_on_missing_or_garbled_record(tmp_path):
    assert run_refcm(tmp_path) == 1
    (tmp_path / "refcm.txt").write_text("0 1 2\nnot a number\n")
    assert run_refcm(tmp_path) == 1
