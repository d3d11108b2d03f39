"""Waveform measurements

Every figure is taken over whole periods of the drive frequency, so leakage
from a partial period never enters an amplitude, a phase or a distortion.
"""
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written as time/value pairs, one pair a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 4:
        raise MeasureError(f"{path} holds only {data.shape[0]} rows")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path} has time points out of order")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def _whole_periods(time, value, frequency, start, periods, points=256):
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and period count must be positive")
    period = 1.0 / frequency
    stop = start + periods * period
    if start < time[0] - 1e-15 or stop > time[-1] + period * 1e-6:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds values that are not finite")
    grid = start + np.arange(points * periods) * (period / points)
    return grid, np.interp(grid, time, value)


def harmonic(time, value, frequency, start, periods, order=1):
    """Amplitude and phase in degrees of one harmonic, as A sin(order w t + phase)."""
    grid, sample = _whole_periods(time, value, frequency, start, periods)
    phasor = 2.0 / len(grid) * np.sum(sample * np.exp(-2j * np.pi * order * frequency * grid))
    return abs(phasor), float(np.degrees(np.angle(phasor)) + 90.0)


def fundamental(time, value, frequency, start, periods):
    """Amplitude and phase in degrees of the fundamental."""
    return harmonic(time, value, frequency, start, periods, 1)


def thd_dbc(time, value, frequency, start, periods, orders=10):
    """Total harmonic distortion of harmonics 2 to orders, in dB below the carrier."""
    carrier, _ = fundamental(time, value, frequency, start, periods)
    if carrier <= 0:
        raise MeasureError("no fundamental to refer the distortion to")
    power = sum(harmonic(time, value, frequency, start, periods, n)[0] ** 2
                for n in range(2, orders + 1))
    return 10.0 * np.log10(max(power, 1e-30) / carrier ** 2)


def wrap_degrees(angle):
    """Wrap an angle to the range -180 to 180 degrees."""
    return (angle + 180.0) % 360.0 - 180.0


def phase_delay(time, signal, reference, frequency, start, periods):
    """Delay of the signal's fundamental behind the reference's, in degrees."""
    _, phase_signal = fundamental(time, signal, frequency, start, periods)
    _, phase_reference = fundamental(time, reference, frequency, start, periods)
    return wrap_degrees(phase_reference - phase_signal)


def period_ends(frequency, start, stop):
    """Ends of the whole periods from start to stop."""
    period = 1.0 / frequency
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole period")
    return start + period * (np.arange(count) + 1)


def envelope(time, value, frequency, start, stop):
    """Fundamental amplitude over each whole period from start to stop."""
    ends = period_ends(frequency, start, stop)
    amplitude = np.array([fundamental(time, value, frequency, end - 1.0 / frequency, 1)[0] for end in ends])
    return ends, amplitude


def period_means(time, value, frequency, start, stop):
    """Mean value over each whole period from start to stop."""
    ends = period_ends(frequency, start, stop)
    means = np.array([np.mean(_whole_periods(time, value, frequency, end - 1.0 / frequency, 1)[1]) for end in ends])
    return ends, means


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError("no values to pick the largest from")
    return float(values[np.argmax(np.abs(values))])


def within_time(ends, values, limit):
    """First period end after which every value stays within plus or minus limit."""
    outside = np.abs(np.asarray(values)) > limit
    if outside[-1]:
        raise MeasureError("the value is still outside its limit at the end of the record")
    if not outside.any():
        return ends[0]
    return ends[np.nonzero(outside)[0][-1] + 1]


def settle_time(ends, amplitude, final, tolerance=0.01):
    """First period end after which the envelope stays within tolerance of final."""
    if final == 0:
        raise MeasureError("final amplitude is zero")
    outside = np.abs(amplitude - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError("the envelope has not settled by the end of the record")
    if not outside.any():
        return ends[0]
    return ends[np.nonzero(outside)[0][-1] + 1]


def overshoot_pct(amplitude, before, after):
    """Largest excursion past the final value, as a share of the step."""
    step = after - before
    if step == 0:
        raise MeasureError("the step has no height")
    beyond = (np.asarray(amplitude) - after) * np.sign(step)
    return max(0.0, float(beyond.max())) / abs(step) * 100.0


def agree(first, second, tolerance):
    """True when two readings differ by no more than tolerance."""
    return abs(first - second) <= tolerance
