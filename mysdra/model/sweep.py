"""Model sweeps and sigma run

python3 -m mysdra.model.sweep frequency|load|sigma [--folder build]

Each subcommand reads the parameter files that the model benches wrote under the
folder, writes one table in doc/ and one plot in doc/figures/, and exits 1 when a
parameter file is missing or unusable, after writing what it could.
"""

import argparse
import datetime
import math
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize

from . import delay, flatness, impedance, noise
from .parameters import ParameterError, load

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 16
CURRENT = 500e-6
LOAD = 1e3

FREQUENCY_POINTS = 41
TABLE_FREQUENCIES = (100e3, 200e3, 500e3, 1e6, 2e6, 3e6, 4e6, 5e6)
LOADS = tuple(np.linspace(100.0, 1000.0, 10))
LOAD_FREQUENCIES = (1e6, 5e6)
DELAY_FREQUENCY = 2e6
TEST_FREQUENCY = 1e6
SPREAD_FREQUENCY = 1e6

NOMINAL_COMMAND = "signoff sim signoff/mysdra.toml model --corner {corner} --out {folder}/model/{corner}"
SAMPLED_COMMAND = ("signoff sim benches/blocks.toml model_blocks --corner {corner} --samples {samples} -j {jobs}"
                   " --out {folder}/sigma/{corner}")

OFFSETS = (("inphase_offset", "in-phase offset (mV)", 1e3), ("quadrature_offset", "quadrature offset (mV)", 1e3),
           ("multiplier_offset", "multiplier offset (mV)", 1e3), ("edge_delay", "edge delay (ns)", 1e9))

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


class Statistics(NamedTuple):
    count: int
    mean: float
    sigma: float
    low: float
    high: float
    minimum: float
    maximum: float


def statistics(values):
    """Mean, sample sigma, mean -+ 3 sigma, min and max of a set of values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("statistics need at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError("statistics need finite values")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return Statistics(int(values.size), mean, sigma, mean - 3 * sigma, mean + 3 * sigma,
                      float(values.min()), float(values.max()))


def percent_of(value, reference):
    """Deviation of a value from a reference, 100 (value - reference) / reference (%)."""
    return 100 * (value - reference) / reference


# parameter files

def nominal_path(folder, corner):
    return Path(folder) / "model" / corner / "spec" / "model" / corner / "parameters.json"


def sample_path(folder, corner, sample):
    return Path(folder) / "sigma" / corner / "spec" / "model_blocks" / f"{corner}_sample_{sample}" / "parameters.json"


def read(path, corner):
    """One parameter file, checked to belong to its corner."""
    parameters = load(path)
    if parameters.corner != corner:
        raise ParameterError(f"parameter file {path} is for corner {parameters.corner}, not {corner}")
    return parameters


def read_nominal(folder, corners=CORNERS):
    """The nominal parameters of each corner, and the reason for each corner that has none."""
    found, failed = {}, {}
    for corner in corners:
        path = nominal_path(folder, corner)
        print(f"sweep: reading {path}", flush=True)
        try:
            found[corner] = read(path, corner)
        except ParameterError as error:
            print(f"sweep: ERROR {error}", flush=True)
            failed[corner] = str(error)
    return found, failed


def read_samples(folder, corner, samples):
    """Every sample of one corner, and the reason for each sample that has none."""
    found, failed = {}, {}
    for sample in range(1, samples + 1):
        try:
            found[sample] = read(sample_path(folder, corner, sample), corner)
        except ParameterError as error:
            print(f"sweep: ERROR {error}", flush=True)
            failed[sample] = str(error)
    return found, failed


def file_dates(paths):
    """Earliest and latest change time of the files that exist, or None."""
    times = [datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
             for path in map(Path, paths) if path.exists()]
    return (min(times), max(times)) if times else None


# tables

def number(value, digits):
    return f"{value:.{digits}f}"


def frequency_label(frequency):
    if frequency >= 1e6:
        return f"{frequency / 1e6:g} MHz"
    return f"{frequency / 1e3:g} kHz"


def markdown_table(header, rows):
    """A Markdown table, every row as long as the header."""
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"table row {row!r} has {len(row)} cells, not {len(header)}")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def day(moment):
    return f"{moment.day} {moment:%B %Y}"


class CommitError(RuntimeError):
    """No commit to name for a generated file."""


def source_commit(root=ROOT):
    """The commit checked out at root, and whether its circuits, benches or model differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise CommitError(f"git {' '.join(arguments)} failed in {root}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short=12", "HEAD")
    changed = git("status", "--porcelain", "--", "circuits", "benches", "mysdra")
    return commit, bool(changed)


def commit_text(commit):
    """How a generated file names its commit."""
    name, changed = commit
    if changed:
        return f"commit {name} with local changes to its circuits, benches or model"
    return f"commit {name}"


def preamble(title, target, commands, dates, now, commit):
    """Title, the generated-file notice, the commit, the parameter runs and the date."""
    lines = [f"# {title}", "",
             f"This file is generated by `make {target}` (mysdra/model/sweep.py) and must not be edited by hand.",
             f"It was made from {commit_text(commit)}.",
             "", "Parameter runs:", ""]
    lines += [f"    {command}" for command in commands]
    stamp = f"Run on {day(now)} at {now:%H:%M} UTC"
    if dates:
        first, last = dates
        if first.date() == last.date():
            stamp += f", from parameter files written on {day(first)} from {first:%H:%M} to {last:%H:%M} UTC."
        else:
            stamp += (f", from parameter files written from {day(first)} {first:%H:%M} UTC"
                      f" to {day(last)} {last:%H:%M} UTC.")
    else:
        stamp += ", with no parameter file found."
    lines += ["", stamp, ""]
    return "\n".join(lines) + "\n"


def failures(failed):
    """A paragraph that lists what could not be read."""
    if not failed:
        return ""
    lines = ["## Failed", "", "These parameter files could not be used, so this file is incomplete:", ""]
    lines += [f"- {name}: {reason}" for name, reason in failed.items()]
    return "\n".join(lines) + "\n\n"


def nominal_commands(folder, corners=CORNERS):
    return [NOMINAL_COMMAND.format(corner=corner, folder=folder) for corner in corners]


def sampled_commands(folder, samples, jobs=2, corners=CORNERS):
    return [SAMPLED_COMMAND.format(corner=corner, folder=folder, samples=samples, jobs=jobs) for corner in corners]


# plots

def new_figure(rows, columns):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, columns, figsize=(8, 5), dpi=100, squeeze=False)
    return figure, axes


def save_figure(figure, path):
    from matplotlib import pyplot

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"sweep: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


# frequency sweep

def sweep_frequencies():
    """Log-spaced carrier frequencies with the table's frequencies among them."""
    points = np.geomspace(TABLE_FREQUENCIES[0], TABLE_FREQUENCIES[-1], FREQUENCY_POINTS)
    return np.unique(np.round(np.concatenate([points, TABLE_FREQUENCIES])))


def frequency_sweep(parameters, frequencies):
    """Amplitude (uA), closed-loop and test-mode delay (deg), zout (kohm) and noise (pA/rtHz) into 1 kohm.

    The noise is at 1 kHz from the carrier, with both envelope loops' noise in it.
    """
    control = flatness.control_for(parameters, CURRENT)
    rows = []
    for frequency in frequencies:
        rows.append((float(flatness.amplitude(parameters, frequency, LOAD, control)) * 1e6,
                     float(delay.closed_loop_delay(parameters, frequency, LOAD, CURRENT)),
                     float(delay.test_mode_delay(parameters, frequency, LOAD, CURRENT)),
                     float(impedance.output_impedance(parameters, frequency)) / 1e3,
                     float(noise.output_noise(parameters, frequency)) * 1e12))
    columns = np.array(rows).T
    return dict(zip(("amplitude", "delay", "test_delay", "zout", "noise"), columns)), control


def frequency_document(folder, failed, results, now, commit):
    table_rows, summary_rows = [], []
    for corner in CORNERS:
        if corner not in results:
            table_rows.append([corner, "missing", "", "", "", "", ""])
            summary_rows.append([corner, "missing", "", "", ""])
            continue
        frequencies, values, control = results[corner]
        for frequency in TABLE_FREQUENCIES:
            index = int(np.flatnonzero(frequencies == frequency)[0])
            table_rows.append([corner, frequency_label(frequency), number(values["amplitude"][index], 2),
                               number(values["delay"][index], 3), number(values["test_delay"][index], 3),
                               number(values["zout"][index], 0), number(values["noise"][index], 1)])
        amplitude = values["amplitude"]
        summary_rows.append([corner, number(control, 4), number(flatness.spread_pct(amplitude), 3),
                             f"{number(amplitude.min(), 2)} to {number(amplitude.max(), 2)}",
                             number(np.max(np.abs(values["delay"])), 3)])
    count = len(next(iter(results.values()))[0]) if results else 0
    text = preamble("Model frequency sweep", "sweep-frequency", nominal_commands(folder),
                    file_dates(nominal_path(folder, corner) for corner in CORNERS), now, commit)
    text += (f"The model drives 1 kohm from 100 kHz to 5 MHz at {count} log-spaced frequencies, with the control "
             "voltage set for 500 uA at each corner as the benches set it, from the sense resistance alone. The "
             "in-phase offset therefore leaves the current a little under 500 uA, as in the function rows. The delays are taken against the sine "
             "pins, the closed-loop one with both loops running and the test-mode one with the quadrature "
             "correction held at zero. The output impedance is differential, with the servo's legs and loop, "
             "which lower it at the low carriers. The noise is the load current's at 1 kHz from the carrier, the "
             "root-sum-square of the carrier path's own noise and both envelope loops' noise mixed onto it. "
             "The nominal parameters come from the block decks of signoff/mysdra.toml, where mult, iamp and cmfb "
             "are extracted. The plot is doc/figures/sweep_frequency.png.\n\n")
    text += markdown_table(["corner", "frequency", "amplitude (uA)", "closed-loop delay (deg)",
                            "test-mode delay (deg)", "output impedance (kohm)", "noise at 1 kHz offset (pA/rtHz)"], table_rows)
    text += ("\nThe flatness is the spread of the amplitude over every frequency of the sweep against its mean, "
             "as the flatness row defines it.\n\n")
    text += markdown_table(["corner", "control (V)", "flatness (%)", "amplitude range (uA)",
                            "largest closed-loop delay (deg)"], summary_rows)
    return text + "\n" + failures(failed)


def frequency_plot(results, path, commit):
    figure, axes = new_figure(2, 1)
    amplitude_axis, delay_axis = axes[:, 0]
    for corner, (frequencies, values, _) in results.items():
        amplitude_axis.semilogx(frequencies / 1e6, values["amplitude"], color=COLOURS[corner], label=corner)
        delay_axis.semilogx(frequencies / 1e6, values["delay"], color=COLOURS[corner], label=corner)
    amplitude_axis.set_ylabel("amplitude (uA)")
    amplitude_axis.set_title(f"Model into 1 kohm, control set for 500 uA at each corner, {commit_text(commit)}",
                             fontsize="small")
    delay_axis.set_ylabel("closed-loop delay (deg)")
    delay_axis.set_xlabel("frequency (MHz)")
    for axis in (amplitude_axis, delay_axis):
        axis.set_xticks([0.1, 0.2, 0.5, 1, 2, 5], ["0.1", "0.2", "0.5", "1", "2", "5"])
        axis.grid(True, which="both", alpha=0.3)
        if results:
            axis.legend(loc="best", fontsize="small")
    save_figure(figure, path)


def run_frequency(folder, doc, now, commit):
    found, failed = read_nominal(folder)
    results = {}
    frequencies = sweep_frequencies()
    for corner, parameters in found.items():
        print(f"sweep: {corner}, {len(frequencies)} frequencies", flush=True)
        try:
            values, control = frequency_sweep(parameters, frequencies)
        except ValueError as error:
            print(f"sweep: ERROR {corner}: {error}", flush=True)
            failed[corner] = f"the model failed at {corner}: {error}"
            continue
        results[corner] = (frequencies, values, control)
    write(doc / "sweep_frequency.md", frequency_document(folder, failed, results, now, commit))
    frequency_plot(results, doc / "figures" / "sweep_frequency.png", commit)
    return 1 if failed else 0


# load sweep

def load_document(folder, failed, results, now, commit):
    table_rows, summary_rows = [], []
    for corner in CORNERS:
        if corner not in results:
            table_rows.append([corner, "missing", "", "", "", ""])
            summary_rows.append([corner, "missing", "", "", ""])
            continue
        swept = results[corner]
        for index, load_value in enumerate(LOADS):
            row = [corner, number(load_value, 0)]
            for frequency in LOAD_FREQUENCIES:
                amplitudes, delays = swept[frequency]
                row += [number(amplitudes[index], 2), number(delays[index], 3)]
            table_rows.append(row)
        for frequency in LOAD_FREQUENCIES:
            amplitudes, delays = swept[frequency]
            summary_rows.append([corner, frequency_label(frequency), number(flatness.spread_pct(amplitudes), 3),
                                 number(delays.min(), 3), number(delays.max(), 3)])
    text = preamble("Model load sweep", "sweep-load", nominal_commands(folder),
                    file_dates(nominal_path(folder, corner) for corner in CORNERS), now, commit)
    text += ("The model drives a floating load from 100 ohm to 1 kohm at 1 MHz and at 5 MHz, with the control "
             "voltage set for 500 uA into 1 kohm at each corner. The delay is the closed-loop delay against the "
             "sine pins. The nominal parameters come from the block decks of signoff/mysdra.toml, where mult, "
             "iamp and cmfb are extracted. The plot is doc/figures/sweep_load.png.\n\n")
    labels = []
    for frequency in LOAD_FREQUENCIES:
        labels += [f"amplitude at {frequency_label(frequency)} (uA)", f"delay at {frequency_label(frequency)} (deg)"]
    text += markdown_table(["corner", "load (ohm)"] + labels, table_rows)
    text += "\nThe spread is that of the amplitude over the loads against its mean.\n\n"
    text += markdown_table(["corner", "frequency", "amplitude spread (%)", "least delay (deg)",
                            "greatest delay (deg)"], summary_rows)
    return text + "\n" + failures(failed)


def load_plot(results, path, commit):
    figure, axes = new_figure(2, 1)
    amplitude_axis, delay_axis = axes[:, 0]
    styles = dict(zip(LOAD_FREQUENCIES, ("-", "--")))
    for corner, swept in results.items():
        for frequency, (amplitudes, delays) in swept.items():
            label = f"{corner}, {frequency_label(frequency)}"
            amplitude_axis.plot(LOADS, amplitudes, styles[frequency], color=COLOURS[corner], label=label)
            delay_axis.plot(LOADS, delays, styles[frequency], color=COLOURS[corner], label=label)
    amplitude_axis.set_ylabel("amplitude (uA)")
    amplitude_axis.set_title(f"Model against load, control set for 500 uA into 1 kohm, {commit_text(commit)}",
                             fontsize="small")
    delay_axis.set_ylabel("closed-loop delay (deg)")
    delay_axis.set_xlabel("load (ohm)")
    for axis in (amplitude_axis, delay_axis):
        axis.grid(True, alpha=0.3)
    if results:
        delay_axis.legend(loc="best", fontsize="x-small", ncol=3)
    save_figure(figure, path)


def run_load(folder, doc, now, commit):
    found, failed = read_nominal(folder)
    results = {}
    for corner, parameters in found.items():
        print(f"sweep: {corner}, {len(LOADS)} loads at {len(LOAD_FREQUENCIES)} frequencies", flush=True)
        try:
            results[corner] = {frequency: tuple(np.asarray(values) * scale for values, scale in
                                                zip(flatness.load_sweep(parameters, frequency, LOADS, CURRENT),
                                                    (1e6, 1.0)))
                               for frequency in LOAD_FREQUENCIES}
        except ValueError as error:
            print(f"sweep: ERROR {corner}: {error}", flush=True)
            failed[corner] = f"the model failed at {corner}: {error}"
    write(doc / "sweep_load.md", load_document(folder, failed, results, now, commit))
    load_plot(results, doc / "figures" / "sweep_load.png", commit)
    return 1 if failed else 0


# sigma run

def control_for_current(parameters, current=CURRENT):
    """Control voltage that gives a peak current at 1 MHz into 1 kohm in the model (V).

    The benches' rule, flatness.control_for, leaves out the in-phase offset, so the
    model is solved for the current itself.
    """
    guess = flatness.control_for(parameters, current)

    def error(control):
        return float(flatness.amplitude(parameters, SPREAD_FREQUENCY, LOAD, control)) - current

    return optimize.brentq(error, 0.5 * guess, 2 * guess, xtol=1e-12)


def sample_figures(parameters, control):
    """Closed-loop delay at 2 MHz, test-mode delay at 1 MHz (deg) and untrimmed amplitude at 1 MHz (uA).

    The amplitude is nan when there is no control voltage to fix.
    """
    amplitude = math.nan
    if control is not None:
        amplitude = float(flatness.amplitude(parameters, SPREAD_FREQUENCY, LOAD, control)) * 1e6
    return (float(delay.closed_loop_delay(parameters, DELAY_FREQUENCY, LOAD, CURRENT)),
            float(delay.test_mode_delay(parameters, TEST_FREQUENCY, LOAD, CURRENT)), amplitude)


def delay_rows(name, values):
    if len(values) < 2:
        return [[name, str(len(values)), "too few", "", "", "", ""]]
    result = statistics(values)
    return [[name, str(result.count), number(result.mean, 3), number(result.sigma, 3),
             f"{number(result.low, 3)} to {number(result.high, 3)}",
             number(result.minimum, 3), number(result.maximum, 3)]]


def spread_row(name, values):
    if len(values) < 2:
        return [name, str(len(values)), "too few", "", "", ""]
    result = statistics(values)
    reference = CURRENT * 1e6
    return [name, str(result.count),
            f"{number(result.mean, 1)} ({number(percent_of(result.mean, reference), 2)}%)",
            f"{number(3 * result.sigma, 1)} ({number(300 * result.sigma / reference, 2)}%)",
            f"{number(result.minimum, 1)} ({number(percent_of(result.minimum, reference), 2)}%)",
            f"{number(result.maximum, 1)} ({number(percent_of(result.maximum, reference), 2)}%)"]


def offset_row(corner, offsets):
    """Mean and sigma of each sampled block offset at one corner."""
    if len(offsets) < 2:
        return [corner, str(len(offsets))] + ["too few"] * len(OFFSETS)
    cells = []
    for column in np.array(offsets).T:
        result = statistics(column)
        cells.append(f"{number(result.mean, 3)}, {number(result.sigma, 3)}")
    return [corner, str(len(offsets))] + cells


def sigma_document(folder, samples, failed, sampled, offsets, nominal, control, bench_control, now, commit,
                   jobs=2):
    delay_table, test_table, spread_table, offset_table = [], [], [], []
    for corner in CORNERS:
        figures = sampled.get(corner, [])
        delay_table += delay_rows(corner, [values[0] for values in figures])
        test_table += delay_rows(corner, [values[1] for values in figures])
        offset_table.append(offset_row(corner, offsets.get(corner, [])))
    if control is None:
        spread_table.append(["every set", "", "missing, no nominal tt parameters", "", "", ""])
    else:
        spread_table.append(spread_row("nominal corners", [nominal[corner] for corner in CORNERS
                                                           if corner in nominal]))
        pooled = []
        for corner in CORNERS:
            values = [figures[2] for figures in sampled.get(corner, [])]
            pooled += values
            spread_table.append(spread_row(f"{corner} samples", values))
        spread_table.append(spread_row("every sample", pooled))

    paths = [nominal_path(folder, corner) for corner in CORNERS]
    paths += [sample_path(folder, corner, sample) for corner in CORNERS for sample in range(1, samples + 1)]
    text = preamble("Model sigma run", "sigma", nominal_commands(folder) + sampled_commands(folder, samples, jobs),
                    file_dates(paths), now, commit)
    text += (f"Each corner has {samples} fixed-seed mismatch samples of the block decks in benches/blocks.toml, "
             "on the schematics of every block. The delays are taken against the sine pins into 1 kohm with the "
             "control set for 500 uA. Sigma is the sample standard deviation. The plot is "
             "doc/figures/sigma.png.\n\n")
    text += "## Closed-loop delay at 2 MHz\n\n"
    text += markdown_table(["corner", "samples", "mean (deg)", "sigma (deg)", "mean -+ 3 sigma (deg)",
                            "least (deg)", "greatest (deg)"], delay_table)
    text += "\n## Test-mode delay at 1 MHz\n\n"
    text += markdown_table(["corner", "samples", "mean (deg)", "sigma (deg)", "mean -+ 3 sigma (deg)",
                            "least (deg)", "greatest (deg)"], test_table)
    text += "\n## Untrimmed amplitude at 1 MHz\n\n"
    if control is not None:
        text += (f"The control voltage is fixed at {number(control, 5)} V, the value that gives 500 uA with the "
                 "nominal tt parameters, and the load is 1 kohm. The benches' rule, (4/pi) Rs I, would give "
                 f"{number(bench_control, 5)} V, since it leaves out the in-phase offset. The nominal corners "
                 "come from signoff/mysdra.toml with the core extracted. Each figure is followed by its "
                 "deviation from 500 uA, and 3 sigma by its share of 500 uA.\n\n")
    text += markdown_table(["set", "count", "mean (uA)", "3 sigma (uA)", "least (uA)", "greatest (uA)"],
                           spread_table)
    text += ("\n## Sampled block offsets\n\nEach cell gives the mean and the sigma over the samples. The "
             "in-phase offset lowers the current for a fixed control, the quadrature offset and the edge delay "
             "move the closed-loop delay, and the multiplier offset moves the test-mode delay.\n\n")
    text += markdown_table(["corner", "samples"] + [label for _, label, _ in OFFSETS], offset_table)
    return text + "\n" + failures(failed)


def sigma_plot(sampled, nominal, path, commit):
    figure, axes = new_figure(1, 3)
    titles = ("closed-loop delay at 2 MHz (deg)", "test-mode delay at 1 MHz (deg)", "untrimmed amplitude (uA)")
    for column, (axis, title) in enumerate(zip(axes[0], titles)):
        for position, corner in enumerate(CORNERS):
            values = np.array([figures[column] for figures in sampled.get(corner, [])])
            values = values[np.isfinite(values)]
            if values.size == 0:
                continue
            offsets = np.linspace(-0.15, 0.15, values.size)
            axis.plot(position + offsets, values, "o", color=COLOURS[corner], markersize=4, alpha=0.7)
            if values.size >= 2:
                result = statistics(values)
                axis.errorbar(position + 0.3, result.mean, yerr=3 * result.sigma, fmt="_", color="black",
                              capsize=4, markersize=10)
            if column == 2 and corner in nominal:
                axis.plot(position, nominal[corner], "k*", markersize=10)
        axis.set_xticks(range(len(CORNERS)))
        axis.set_xticklabels(CORNERS, fontsize="small")
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
        axis.set_title(title, fontsize="small")
        axis.grid(True, axis="y", alpha=0.3)
    figure.suptitle("Model on mismatch samples, bars at mean -+ 3 sigma, stars at nominal corners, "
                    f"{commit_text(commit)}",
                    fontsize="small")
    save_figure(figure, path)


def run_sigma(folder, doc, now, commit, samples=SAMPLES, jobs=2):
    failed = {}
    nominal_parameters, nominal_failed = read_nominal(folder)
    failed.update({f"nominal {corner}": reason for corner, reason in nominal_failed.items()})

    # control for 500 uA with the nominal tt parameters
    control = None
    if "tt" in nominal_parameters:
        try:
            control = control_for_current(nominal_parameters["tt"])
            print(f"sweep: control fixed at {control:.5f} V", flush=True)
        except ValueError as error:
            failed["nominal tt"] = f"no control gives 500 uA: {error}"
    nominal = {}
    if control is not None:
        for corner, parameters in nominal_parameters.items():
            try:
                nominal[corner] = sample_figures(parameters, control)[2]
            except ValueError as error:
                failed[f"nominal {corner}"] = f"the model failed: {error}"

    sampled, offsets = {}, {}
    for corner in CORNERS:
        print(f"sweep: reading {samples} samples at {corner} under {Path(folder) / 'sigma' / corner}", flush=True)
        found, missing = read_samples(folder, corner, samples)
        failed.update({f"{corner} sample {sample}": reason for sample, reason in missing.items()})
        figures = []
        for sample, parameters in found.items():
            try:
                figures.append(sample_figures(parameters, control))
            except ValueError as error:
                failed[f"{corner} sample {sample}"] = f"the model failed: {error}"
        sampled[corner] = figures
        offsets[corner] = [tuple(getattr(parameters, name) * scale for name, _, scale in OFFSETS)
                           for parameters in found.values()]
        print(f"sweep: {corner}, {len(figures)} of {samples} samples", flush=True)

    bench_control = flatness.control_for(nominal_parameters["tt"], CURRENT) if control is not None else None
    write(doc / "sigma.md", sigma_document(folder, samples, failed, sampled, offsets, nominal, control,
                                           bench_control, now, commit, jobs))
    sigma_plot(sampled, nominal, doc / "figures" / "sigma.png", commit)
    return 1 if failed else 0


# command line

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="utf-8")
    print(f"sweep: wrote {path}", flush=True)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("sweep", choices=("frequency", "load", "sigma"))
    arguments.add_argument("--folder", default="build", help="folder that holds model/ and sigma/")
    arguments.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the table; plots go in its figures/")
    arguments.add_argument("--samples", type=int, default=SAMPLES, help="samples a corner for sigma")
    arguments.add_argument("--jobs", type=int, default=2, help="parallel runs that the sigma run used")
    options = arguments.parse_args(argv)
    now = datetime.datetime.now(datetime.timezone.utc)
    doc = Path(options.doc)
    try:
        commit = source_commit()
    except (CommitError, OSError) as error:
        print(f"sweep: ERROR no commit to name: {error}", flush=True)
        return 1
    print(f"sweep: made from {commit_text(commit)}", flush=True)
    if options.sweep == "frequency":
        status = run_frequency(options.folder, doc, now, commit)
    elif options.sweep == "load":
        status = run_load(options.folder, doc, now, commit)
    else:
        status = run_sigma(options.folder, doc, now, commit, options.samples, options.jobs)
    if status:
        print(f"sweep: {options.sweep} FAILED, parameters are missing or unusable, see the table", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
