"""Bench post-processing

Each bench writes its waveforms with wrdata into its run folder; this script
reads them and prints the bench's figures as name = number. Any waveform that
cannot give its figure stops the run with an error, never a default value.
"""
import argparse
import os
import sys

import numpy as np

from . import measure

SETTLE_WINDOW = 10
WINDOW_SPACING = 10e-6
PHASE_AGREEMENT_DEG = 0.03
AMPLITUDE_AGREEMENT = 0.001
FLAT_FREQUENCIES = {"100k": 1e5, "1m": 1e6, "5m": 5e6}
DC_LIMIT = 5e-6
REFERENCE_CM_TOLERANCE = 5e-3


def run_folder(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("no run folder: give --folder or set SIGNOFF_DIR")
    return folder


def report(name, value):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def drive(arguments):
    names = ["iload", "isupply", "xi_p", "xi_n", "xq_p", "xq_n", "outp", "outn", "vcm", "vdd", "sinp", "sinn"]
    time, wave = measure.read_wrdata(os.path.join(run_folder(arguments), "drive.txt"), names)
    frequency, step, stop = arguments.frequency, arguments.step, arguments.stop
    period = 1.0 / frequency
    print(f"drive: {len(time)} points to {time[-1] * 1e6:.1f} us", flush=True)

    # envelope from enable at the full control, at the lower control, and after the step
    dip = arguments.dip if arguments.dip is not None else step / 2
    if not 5e-6 < dip < step < stop:
        raise measure.MeasureError("the control dip must come after enable and before the step")
    ends_startup, startup = measure.envelope(time, wave["iload"], frequency, 5e-6, dip)
    _, before = measure.envelope(time, wave["iload"], frequency, dip, step)
    _, after = measure.envelope(time, wave["iload"], frequency, step, stop)
    amplitude_startup = startup[-SETTLE_WINDOW:].mean()
    amplitude_before = before[-SETTLE_WINDOW:].mean()
    amplitude_after = after[-SETTLE_WINDOW:].mean()
    settle = measure.settle_time(ends_startup, startup, amplitude_startup)
    overshoot = measure.overshoot_pct(after, amplitude_before, amplitude_after)

    # final figures over whole periods
    start = stop - SETTLE_WINDOW * period
    amplitude, _ = measure.fundamental(time, wave["iload"], frequency, start, SETTLE_WINDOW)
    thd = measure.thd_dbc(time, wave["iload"], frequency, start, SETTLE_WINDOW)
    delay = measure.phase_delay(time, wave["iload"], wave["sinp"] - wave["sinn"], frequency, start, SETTLE_WINDOW)
    window = time >= start
    # time-weighted, because the time steps crowd at the clock edges
    supply = -average(time[window], wave["isupply"][window])

    # DC load current from start-up to the end
    # 5 uA is the DC that the electrodes may carry.
    dc_ends, dc_means = measure.period_means(time, wave["iload"], frequency, 5e-6, stop)
    dc_final = float(np.mean(dc_means[-SETTLE_WINDOW:]))
    dc_within = measure.within_time(dc_ends, dc_means, DC_LIMIT)
    dc_peak = measure.largest(dc_means)

    # start-up: DDA outputs at vcm, output common mode at mid-rail
    cm_ready = max(common_mode_ready(time, (wave["xi_p"] + wave["xi_n"]) / 2, wave["vcm"]),
                   common_mode_ready(time, (wave["xq_p"] + wave["xq_n"]) / 2, wave["vcm"]))
    output_cm = np.max(np.abs((wave["outp"] + wave["outn"]) / 2 - wave["vdd"] / 2)[window])
    started = int(cm_ready <= 10e-6 and output_cm <= 0.1 and settle < dip)

    report("iout_ua", amplitude * 1e6)
    report("iout_80_ua", amplitude_before * 1e6)
    report("startup_peak_ua", startup.max() * 1e6)
    report("startup_peak_pct", (startup.max() / amplitude_startup - 1.0) * 100.0)
    report("thd_dbc", thd)
    report("settle_us", settle * 1e6)
    report("overshoot_pct", overshoot)
    report("idd_ma", supply * 1e3)
    report("delay_deg", abs(delay))
    report("dc_ua", dc_final * 1e6)
    report("dc_peak_ua", dc_peak * 1e6)
    report("dc_within_us", dc_within * 1e6)
    report("dda_cm_us", cm_ready * 1e6)
    report("output_cm_mv", output_cm * 1e3)
    report("started", started)


def recovery(arguments):
    """Peak and recovery of the load current after each fault window."""
    names = ["iload", "xi_p", "xi_n", "xq_p", "xq_n"]
    time, wave = measure.read_wrdata(os.path.join(run_folder(arguments), "recovery.txt"), names)
    frequency = arguments.frequency
    faults = arguments.faults
    if len(faults) % 2 or not faults:
        raise measure.MeasureError("fault windows come as start and end pairs")
    windows = list(zip(faults[0::2], faults[1::2]))
    if len(arguments.labels) != len(windows):
        raise measure.MeasureError("give one label for each fault window")
    edges = [start for start, _ in windows] + [time[-1]]
    if any(not 0 < start < end < following for (start, end), following in zip(windows, edges[1:])):
        raise measure.MeasureError("fault windows must be in order and end before the next one")

    # set current over the last whole periods before the first fault
    _, settled = measure.envelope(time, wave["iload"], frequency, windows[0][0] - SETTLE_WINDOW / frequency,
                                  windows[0][0])
    setpoint = float(settled.mean())
    print(f"recovery: set current {setpoint * 1e6:.2f} uA", flush=True)

    ratios = []
    recoveries = []
    for label, (start, end), following in zip(arguments.labels, windows, edges[1:]):
        ends, amplitude = measure.envelope(time, wave["iload"], frequency, start, following)
        after = ends > end
        if not after.any():
            raise measure.MeasureError(f"{label}: no whole period after the fault")
        ratio = float(amplitude.max() / setpoint)
        back = measure.settle_time(ends[after], amplitude[after], setpoint) - end
        window = (time >= start) & (time <= following)
        x_peak = np.max(np.abs(wave["xi_p"] - wave["xi_n"])[window])
        report(f"{label}_peak_ratio", ratio)
        report(f"{label}_recovery_us", back * 1e6)
        report(f"{label}_x_peak_v", x_peak)
        ratios.append(ratio)
        recoveries.append(back)
    report("iout_ua", setpoint * 1e6)
    report("peak_ratio", max(ratios))
    report("recovery_us", max(recoveries) * 1e6)


def steady(time, load, reference, frequency, stop, periods, label):
    """Amplitude and delay over two windows 10 us apart, which must agree."""
    readings = []
    for end in (stop - WINDOW_SPACING, stop):
        start = end - periods / frequency
        amplitude, _ = measure.fundamental(time, load, frequency, start, periods)
        delay = measure.phase_delay(time, load, reference, frequency, start, periods)
        readings.append((amplitude, delay))
    (first_amplitude, first_delay), (amplitude, delay) = readings
    if not measure.agree(first_delay, delay, PHASE_AGREEMENT_DEG):
        raise measure.MeasureError(f"{label}: delay moved from {first_delay:.4f} to {delay:.4f} deg between windows")
    if not measure.agree(first_amplitude / amplitude, 1.0, AMPLITUDE_AGREEMENT):
        raise measure.MeasureError(f"{label}: amplitude moved from {first_amplitude:.6g} to {amplitude:.6g} between windows")
    print(f"{label}: {amplitude * 1e6:.3f} uA, delay {delay:.4f} deg, windows agree", flush=True)
    return amplitude, delay


def phase(arguments):
    names = ["iload", "sinp", "sinn"]
    time, wave = measure.read_wrdata(os.path.join(run_folder(arguments), "phase.txt"), names)
    amplitude, delay = steady(time, wave["iload"], wave["sinp"] - wave["sinn"], arguments.frequency,
                              arguments.stop, arguments.periods, "phase")
    report("delay_deg", abs(delay))
    report("iout_ua", amplitude * 1e6)


def flat(arguments):
    amplitudes = {}
    delays = {}
    distortion = {}
    for label, frequency in FLAT_FREQUENCIES.items():
        names = ["iload", "sinp", "sinn"]
        time, wave = measure.read_wrdata(os.path.join(run_folder(arguments), f"flat_{label}.txt"), names)
        periods = max(1, int(round(arguments.window * frequency)))
        amplitudes[label], delays[label] = steady(time, wave["iload"], wave["sinp"] - wave["sinn"], frequency,
                                                  time[-1], periods, f"flat {label}")
        distortion[label] = measure.thd_dbc(time, wave["iload"], frequency, time[-1] - periods / frequency, periods)

        # DC load current at 100 kHz from the operating point
        if label == "100k":
            dc_ends, dc_means = measure.period_means(time, wave["iload"], frequency, time[0], time[-1])
            dc_within = measure.within_time(dc_ends, dc_means, DC_LIMIT)
            dc_peak = measure.largest(dc_means)
            print(f"flat 100k: DC within 5 uA from {dc_within * 1e6:.1f} us, largest {dc_peak * 1e6:.2f} uA", flush=True)
    values = np.array(list(amplitudes.values()))
    report("flatness_pct", (values.max() - values.min()) / values.mean() * 100.0)
    report("delay_5m_deg", abs(delays["5m"]))
    for label, value in amplitudes.items():
        report(f"iout_{label}_ua", value * 1e6)
    for label, value in distortion.items():
        report(f"thd_{label}_dbc", value)
    report("dc_within_100k_us", dc_within * 1e6)
    report("dc_peak_100k_ua", dc_peak * 1e6)


def testmode(arguments):
    names = ["iload", "sinp", "sinn", "atest"]
    time, wave = measure.read_wrdata(os.path.join(run_folder(arguments), "testmode.txt"), names)
    frequency = arguments.frequency
    periods = arguments.periods
    reference = wave["sinp"] - wave["sinn"]
    readings = {"first": {}, "second": {}}
    delays = []
    for state, end in zip(("01", "10", "11"), arguments.state_ends):
        _, delay = steady(time, wave["iload"], reference, frequency, end, periods, f"test {state}")
        delays.append(delay)
        for label, stop in (("first", end - WINDOW_SPACING), ("second", end)):
            window = (time >= stop - periods / frequency) & (time < stop)
            readings[label][state] = average(time[window], wave["atest"][window])
        print(f"test {state}: atest {readings['second'][state]:.6f} V", flush=True)
    if max(delays) - min(delays) > PHASE_AGREEMENT_DEG:
        raise measure.MeasureError("the uncompensated delay moved between test states")
    first, estimate = (test_mode_delay(readings[label]["01"], readings[label]["10"], readings[label]["11"])
                       for label in ("first", "second"))
    if not measure.agree(first, estimate, PHASE_AGREEMENT_DEG):
        raise measure.MeasureError(f"test estimate moved from {first:.4f} to {estimate:.4f} deg between windows")
    measured = float(np.mean(delays))

    # DC load current over the last state's last whole periods, where the servo has settled
    end = arguments.state_ends[-1]
    window = (time >= end - periods / frequency) & (time <= end)
    direct = average(time[window], wave["iload"][window])
    report("estimate_deg", estimate)
    report("uncompensated_deg", measured)
    report("error_deg", abs(estimate - measured))
    report("dc_ua", direct * 1e6)


def refcm(arguments):
    names = ["iload", "isupply", "outp", "outn", "vdd", "sinp", "sinn", "cosp", "cosn", "xi_p", "xi_n", "xq_p", "xq_n"]
    time, wave = measure.read_wrdata(os.path.join(run_folder(arguments), "refcm.txt"), names)
    frequency, start, dwell, periods = arguments.frequency, arguments.start, arguments.dwell, arguments.periods
    print(f"refcm: {len(time)} points to {time[-1] * 1e6:.1f} us", flush=True)
    middle = wave["vdd"] / 2
    common_modes = {"sine": (wave["sinp"] + wave["sinn"]) / 2 - middle,
                    "cosine": (wave["cosp"] + wave["cosn"]) / 2 - middle}
    output_common_mode = (wave["outp"] + wave["outn"]) / 2 - middle
    x_common_modes = {"sine": (wave["xi_p"] + wave["xi_n"]) / 2 - middle,
                      "cosine": (wave["xq_p"] + wave["xq_n"]) / 2 - middle}

    # whole periods at the end of each level
    amplitudes, distortion, supplies, output_errors = [], [], [], []
    for index, level in enumerate(arguments.levels):
        end = start + (index + 1) * dwell
        first = end - periods / frequency
        amplitude, _ = measure.fundamental(time, wave["iload"], frequency, first, periods)
        thd = measure.thd_dbc(time, wave["iload"], frequency, first, periods)
        window = (time >= first) & (time <= end)
        supply = -average(time[window], wave["isupply"][window])
        output_error = float(np.max(np.abs(output_common_mode[window])))

        # the stimulus must have reached the level on both references
        for label, common_mode in common_modes.items():
            reached = average(time[window], common_mode[window])
            if abs(reached - level * 1e-3) > REFERENCE_CM_TOLERANCE:
                raise measure.MeasureError(f"level {level:g} mV: the {label} reference's common mode is at "
                                           f"{reached * 1e3:.1f} mV")
        x_offsets = {label: average(time[window], x_common_modes[label][window] - common_modes[label][window])
                     for label in common_modes}
        print(f"level {level:+g} mV: {amplitude * 1e6:.3f} uA, THD {thd:.2f} dBc, {supply * 1e3:.3f} mA, "
              f"output cm {output_error * 1e3:.1f} mV, x cm from y cm {x_offsets['sine'] * 1e3:+.1f} "
              f"and {x_offsets['cosine'] * 1e3:+.1f} mV", flush=True)
        amplitudes.append(amplitude)
        distortion.append(thd)
        supplies.append(supply)
        output_errors.append(output_error)
    if not amplitudes:
        raise measure.MeasureError("no common-mode levels to measure")

    report("thd_dbc", max(distortion))
    report("iout_min_ua", min(amplitudes) * 1e6)
    report("iout_max_ua", max(amplitudes) * 1e6)
    report("idd_ma", max(supplies) * 1e3)
    report("output_cm_mv", max(output_errors) * 1e3)


def test_mode_delay(quadrature, inphase, reference):
    """Delay in degrees from the three test readings.

    A current lagging by phi gives a quadrature level of -sin(phi) and an
    in-phase level of cos(phi) on the same scale, so the delay is minus the
    arctangent of their ratio.
    """
    inphase_level = inphase - reference
    if inphase_level <= 0:
        raise measure.MeasureError("the in-phase test level is not positive")
    return float(np.degrees(-np.arctan2(quadrature - reference, inphase_level)))


def average(time, value):
    if len(time) < 2:
        raise measure.MeasureError("an averaging window holds fewer than two points")
    area = np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2
    return float(area / (time[-1] - time[0]))


def common_mode_ready(time, common_mode, reference, tolerance=0.1):
    """Time after which a common mode stays within tolerance of its reference."""
    outside = np.abs(common_mode - reference) > tolerance
    if outside[-1]:
        raise measure.MeasureError("a common mode never reaches its reference")
    if not outside.any():
        return time[0]
    return time[np.nonzero(outside)[0][-1] + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["drive", "phase", "flat", "testmode", "refcm", "recovery"])
    parser.add_argument("--folder")
    parser.add_argument("--frequency", type=float, default=1e6)
    parser.add_argument("--step", type=float, default=120e-6)
    parser.add_argument("--stop", type=float, default=200e-6)
    parser.add_argument("--dip", type=float, help="drive: time of the fall to the lower control, half the step time if not given")
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--window", type=float, default=10e-6, help="flat: window length in seconds")
    parser.add_argument("--state-ends", type=float, nargs=3, default=[60e-6, 90e-6, 120e-6])
    parser.add_argument("--faults", type=float, nargs="+", default=[20e-6, 40e-6, 80e-6, 100e-6],
                        help="recovery: start and end of each fault window")
    parser.add_argument("--labels", nargs="+", default=["open", "clock"], help="recovery: a name for each fault")
    parser.add_argument("--start", type=float, default=20e-6, help="refcm: time at mid-rail before the first level")
    parser.add_argument("--dwell", type=float, default=20e-6, help="refcm: time at each common-mode level")
    parser.add_argument("--levels", type=float, nargs="+", default=[-100.0, -50.0, 50.0, 100.0],
                        help="refcm: reference common-mode levels from mid-rail in mV")
    arguments = parser.parse_args(argv)
    try:
        benches = {"drive": drive, "phase": phase, "flat": flat, "testmode": testmode, "refcm": refcm,
                   "recovery": recovery}
        benches[arguments.bench](arguments)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
