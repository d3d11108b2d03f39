"""Closed-loop output impedance

The driver runs with both envelope loops closed into two loads at each frequency.
Seen from the load it is a Norton source, I_L = I_N Z / (Z + R_L), so the load
current into the two loads gives Z. The two currents differ by well under 0.1%,
so each amplitude is read over whole periods in two windows, and the change of
their difference between the windows bounds the error of the figure.

From the amplitudes alone, with Z taken as real, the figure is the load
regulation that a user sees, and it reads the parallel resistance of Z. From the
phasors, with the phase of each current against its references, it gives the
complex Z, its magnitude and its parallel capacitance.
"""
import argparse
import os
import sys

import numpy as np

from . import measure

NAMES = ["iload", "sinp", "sinn"]
# the two loads' currents may differ by no more than this share
PAIR_SPREAD = 0.01
# the difference may move by no more than this share of itself between windows
WINDOW_AGREEMENT = 0.05


def record_name(label, load):
    """File name of one run's waveform record."""
    return f"zout_{label}_{load:g}.txt"


def frequency_label(frequency):
    """Short name of a frequency, 1m for 1 MHz."""
    return f"{frequency / 1e6:g}m"


def phasor(time, load, reference, frequency, start, periods):
    """Load current's fundamental as a phasor against the references' phase."""
    amplitude, phase_load = measure.fundamental(time, load, frequency, start, periods)
    _, phase_reference = measure.fundamental(time, reference, frequency, start, periods)
    return amplitude * np.exp(1j * np.radians(phase_load - phase_reference))


def amplitude_impedance(small_current, large_current, small_load, large_load):
    """Real Z of a Norton source from the current amplitudes into two loads."""
    if not small_load < large_load:
        raise measure.MeasureError("the first load must be the smaller")
    step = small_current - large_current
    if step <= 0:
        raise measure.MeasureError("the current into the larger load is not the smaller, so the pair shows no Norton source")
    return (large_current * large_load - small_current * small_load) / step


def norton_impedance(small_current, large_current, small_load, large_load):
    """Complex Z of a Norton source from the current phasors into two loads."""
    if not small_load < large_load:
        raise measure.MeasureError("the first load must be the smaller")
    step = small_current - large_current
    if step == 0:
        raise measure.MeasureError("the two currents are equal, so Z is unbounded")
    return (large_current * large_load - small_current * small_load) / step


def window_starts(stop, window, spacing, frequency):
    """Starts of the early and late windows of whole periods, the late one ending at stop."""
    periods = int(round(window * frequency))
    if periods < 1 or spacing < window:
        raise measure.MeasureError("each window needs a whole period, and the windows must not overlap")
    late = stop - periods / frequency
    return periods, (late - spacing, late)


def read_run(folder, label, load):
    time, wave = measure.read_wrdata(os.path.join(folder, record_name(label, load)), NAMES)
    return time, wave["iload"], wave["sinp"] - wave["sinn"]


def closed_impedance(folder, frequency, loads, stop, window, spacing):
    """Figures of one frequency from the two loads' records."""
    small_load, large_load = sorted(loads)
    label = frequency_label(frequency)
    runs = {load: read_run(folder, label, load) for load in (small_load, large_load)}
    for load, (time, _, _) in runs.items():
        if time[-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"{label} into {load:g} ohm ends at {time[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")
    periods, starts = window_starts(stop, window, spacing, frequency)

    # each load's phasor in each window
    readings = []
    for start in starts:
        currents = {load: phasor(time, current, reference, frequency, start, periods)
                    for load, (time, current, reference) in runs.items()}
        small, large = currents[small_load], currents[large_load]
        if abs(abs(small) / abs(large) - 1) > PAIR_SPREAD:
            raise measure.MeasureError(f"{label}: {abs(small) * 1e6:.3f} and {abs(large) * 1e6:.3f} uA are too far apart for one driver")
        readings.append((small, large))
        print(f"{label} from {start * 1e6:.2f} us: {abs(small) * 1e6:.4f} uA into {small_load:g} ohm, "
              f"{abs(large) * 1e6:.4f} uA into {large_load:g} ohm, difference {(abs(small) - abs(large)) * 1e9:.2f} nA",
              flush=True)

    # the difference between windows bounds the error
    (early_small, early_large), (small, large) = readings
    difference = abs(small) - abs(large)
    drift = abs(difference - (abs(early_small) - abs(early_large)))
    if not drift <= WINDOW_AGREEMENT * abs(difference):
        raise measure.MeasureError(f"{label}: the difference moved by {drift * 1e9:.2f} nA between windows, "
                                   f"more than {WINDOW_AGREEMENT:.0%} of {difference * 1e9:.2f} nA")
    print(f"{label}: the difference moved by {drift * 1e9:.2f} nA between windows, "
          f"{drift / abs(difference):.1%} of itself", flush=True)

    # figures from the late window
    resistive = amplitude_impedance(abs(small), abs(large), small_load, large_load)
    complex_z = norton_impedance(small, large, small_load, large_load)
    admittance = 1 / complex_z
    if admittance.real <= 0:
        raise measure.MeasureError(f"{label}: the phasors give a Z with a negative real part")
    return {
        f"iout_{label}_{small_load:g}_ua": abs(small) * 1e6,
        f"iout_{label}_{large_load:g}_ua": abs(large) * 1e6,
        f"difference_{label}_na": difference * 1e9,
        f"window_error_{label}_pct": drift / abs(difference) * 100,
        f"zout_closed_{label}_kohm": resistive / 1e3,
        f"zout_closed_{label}_magnitude_kohm": abs(complex_z) / 1e3,
        f"zout_closed_{label}_parallel_kohm": 1 / admittance.real / 1e3,
        f"cout_closed_{label}_ff": admittance.imag / (2 * np.pi * frequency) * 1e15,
    }


def report(name, value):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder")
    parser.add_argument("--frequencies", type=float, nargs="+", default=[1e6, 4e6])
    parser.add_argument("--loads", type=float, nargs=2, default=[100.0, 1000.0])
    parser.add_argument("--stop", type=float, required=True, help="end of the late window in seconds")
    parser.add_argument("--window", type=float, default=10e-6, help="length of each window in seconds")
    parser.add_argument("--spacing", type=float, default=10e-6, help="time from the early window's start to the late one's")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("no run folder: give --folder or set SIGNOFF_DIR")
        if arguments.loads[0] == arguments.loads[1]:
            raise measure.MeasureError("the two loads must differ")
        for frequency in arguments.frequencies:
            figures = closed_impedance(folder, frequency, arguments.loads, arguments.stop,
                                       arguments.window, arguments.spacing)
            for name, value in figures.items():
                report(name, value)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
