"""Closed-loop output impedance tests on a synthetic Norton source"""
import shutil
from pathlib import Path

import numpy as np
import pytest

from mysdra import measure, zclosed

CASES = Path(__file__).parent / "cases"
# Norton source of 1.2 Mohm in parallel with 60 fF
NORTON_CURRENT = 500e-6
PARALLEL_RESISTANCE = 1.2e6
PARALLEL_CAPACITANCE = 60e-15


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def load_current(frequency, load):
    """Load current phasor of the synthetic source."""
    admittance = 1 / PARALLEL_RESISTANCE + 2j * np.pi * frequency * PARALLEL_CAPACITANCE
    return NORTON_CURRENT / (1 + load * admittance)


def write_record(path, frequency, current, stop=40e-6, drift=0.0, points=400):
    time = np.arange(int(round(stop * frequency * points)) + 1) / (frequency * points)
    omega = 2 * np.pi * frequency
    # carrier with a little 2f ripple and DC, as the loops leave
    amplitude = abs(current) * (1 + drift * time / stop)
    load = amplitude * np.sin(omega * time + np.angle(current)) + 1e-6 * np.sin(2 * omega * time) + 0.2e-6
    sinp = 2.5 + 0.25 * np.sin(omega * time)
    sinn = 2.5 - 0.25 * np.sin(omega * time)
    rows = np.column_stack([time, load, time, sinp, time, sinn])
    np.savetxt(path, rows)


def write_pair(folder, frequency, swap=False, drift=0.0):
    label = zclosed.frequency_label(frequency)
    small, large = load_current(frequency, 100.0), load_current(frequency, 1000.0)
    if swap:
        small, large = large, small
    write_record(folder / zclosed.record_name(label, 100.0), frequency, small, drift=drift)
    write_record(folder / zclosed.record_name(label, 1000.0), frequency, large)


def run(folder, frequencies=("1e6",)):
    return zclosed.main(["--folder", str(folder), "--frequencies", *frequencies, "--stop", "40e-6"])


def test_amplitude_impedance_known_answer():
    small = NORTON_CURRENT * 1e6 / (1e6 + 100)
    large = NORTON_CURRENT * 1e6 / (1e6 + 1000)
    assert zclosed.amplitude_impedance(small, large, 100, 1000) == pytest.approx(1e6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        zclosed.amplitude_impedance(large, small, 100, 1000)
    with pytest.raises(measure.MeasureError):
        zclosed.amplitude_impedance(small, large, 1000, 100)


def test_norton_source_at_two_frequencies(tmp_path, capsys):
    print("test: a synthetic Norton source at 1 MHz and 4 MHz")
    write_pair(tmp_path, 1e6)
    write_pair(tmp_path, 4e6)
    assert run(tmp_path, ["1e6", "4e6"]) == 0
    values = figures(capsys.readouterr().out)
    for label, frequency in (("1m", 1e6), ("4m", 4e6)):
        admittance = 1 / PARALLEL_RESISTANCE + 2j * np.pi * frequency * PARALLEL_CAPACITANCE
        assert values[f"zout_closed_{label}_kohm"] == pytest.approx(1200, rel=0.01)
        assert values[f"zout_closed_{label}_parallel_kohm"] == pytest.approx(1200, rel=0.01)
        assert values[f"zout_closed_{label}_magnitude_kohm"] == pytest.approx(1e-3 / abs(admittance), rel=0.01)
        assert values[f"cout_closed_{label}_ff"] == pytest.approx(60, rel=0.02)
        assert values[f"iout_{label}_100_ua"] == pytest.approx(abs(load_current(frequency, 100)) * 1e6, rel=1e-4)
        assert values[f"iout_{label}_1000_ua"] == pytest.approx(abs(load_current(frequency, 1000)) * 1e6, rel=1e-4)
        assert values[f"window_error_{label}_pct"] < 1


def test_swapped_loads_fail(tmp_path):
    write_pair(tmp_path, 1e6, swap=True)
    assert run(tmp_path) == 1


def test_drift_between_windows_fails(tmp_path):
    write_pair(tmp_path, 1e6, drift=3e-4)
    assert run(tmp_path) == 1


def test_missing_record_fails(tmp_path):
    write_pair(tmp_path, 1e6)
    (tmp_path / zclosed.record_name("1m", 1000.0)).unlink()
    assert run(tmp_path) == 1


def test_garbled_record_fails(tmp_path):
    write_pair(tmp_path, 1e6)
    shutil.copy(CASES / "zout_garbled.txt", tmp_path / zclosed.record_name("1m", 100.0))
    assert run(tmp_path) == 1


def test_short_record_fails(tmp_path):
    write_pair(tmp_path, 1e6)
    assert zclosed.main(["--folder", str(tmp_path), "--frequencies", "1e6", "--stop", "50e-6"]) == 1
