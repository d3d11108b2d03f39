"""Model sweep tests"""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from mysdra.model import delay, flatness, noise, parameters, sweep

from mysdra.model.parameters import load

TYPICAL = load(Path(__file__).resolve().parent / "cases" / "typical.json")
SENSE = {"tt": 500.0, "ss_cold": 550.0, "ff_hot": 450.0}


def corner_parameters(corner, **changes):
    return dataclasses.replace(TYPICAL, corner=corner, sense_resistance=SENSE[corner], **changes)


def write_parameters(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    parameters.save(values, path)


def build_folder(root, samples=3, skip=()):
    """Nominal files at every corner and samples whose quadrature offset steps by 0.2 mV."""
    folder = root / "build"
    for corner in sweep.CORNERS:
        if (corner, 0) not in skip:
            write_parameters(sweep.nominal_path(folder, corner), corner_parameters(corner))
        for sample in range(1, samples + 1):
            if (corner, sample) not in skip:
                write_parameters(sweep.sample_path(folder, corner, sample),
                                 corner_parameters(corner, quadrature_offset=0.2e-3 * (sample - 2)))
    return folder


def row_of(text, *cells):
    """The table row that starts with these cells, split into its cells."""
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if parts[:len(cells)] == list(cells):
            return parts
    raise AssertionError(f"no row starting with {cells}")


# statistics

def test_statistics_known_answer():
    print("sweep test: statistics of 1 to 5")
    result = sweep.statistics([1.0, 2.0, 3.0, 4.0, 5.0])
    assert result.count == 5
    assert result.mean == pytest.approx(3.0)
    assert result.sigma == pytest.approx(math.sqrt(2.5), rel=1e-12)
    assert result.low == pytest.approx(3.0 - 3 * math.sqrt(2.5))
    assert result.high == pytest.approx(3.0 + 3 * math.sqrt(2.5))


def test_statistics_of_negative_values_keep_their_sign():
    result = sweep.statistics([-2.0, -4.0])
    assert result.mean == pytest.approx(-3.0)
    assert result.sigma == pytest.approx(math.sqrt(2))
    assert result.low < result.mean < result.high


@pytest.mark.parametrize("values", [[3.0, -1.0, 7.0], [7.0, -1.0, 3.0], [-1.0, 7.0, 3.0]])
def test_statistics_extremes_in_any_order(values):
    result = sweep.statistics(values)
    assert (result.minimum, result.maximum) == (-1.0, 7.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf]])
def test_statistics_refuse_too_few_or_unfinite(values):
    with pytest.raises(ValueError):
        sweep.statistics(values)


def test_percent_of_sign():
    assert sweep.percent_of(450.0, 500.0) == pytest.approx(-10.0)
    assert sweep.percent_of(550.0, 500.0) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[490.0, 510.0], [510.0, 490.0]])
def test_spread_row_in_both_orders(values):
    print("sweep test: untrimmed spread of 490 and 510 uA")
    name, count, mean, three_sigma, least, greatest = sweep.spread_row("set", values)
    assert count == "2"
    assert mean == "500.0 (0.00%)"
    assert three_sigma == f"{3 * math.sqrt(200):.1f} ({300 * math.sqrt(200) / 500:.2f}%)"
    assert least == "490.0 (-2.00%)"
    assert greatest == "510.0 (2.00%)"


@pytest.mark.parametrize("values", [[0.2, 0.6], [0.6, 0.2]])
def test_delay_rows_in_both_orders(values):
    (row,) = sweep.delay_rows("tt", values)
    sigma = math.sqrt(0.08)
    assert row[2] == "0.400"
    assert row[3] == f"{sigma:.3f}"
    assert row[4] == f"{0.4 - 3 * sigma:.3f} to {0.4 + 3 * sigma:.3f}"
    assert row[5:] == ["0.200", "0.600"]


def test_delay_rows_with_one_value_say_so():
    (row,) = sweep.delay_rows("tt", [0.3])
    assert row[2] == "too few"


def test_offset_row_known_answer():
    row = sweep.offset_row("tt", [(1.0, -2.0, 3.0, 0.5), (3.0, -2.0, 1.0, 0.5)])
    assert row == ["tt", "2", f"2.000, {math.sqrt(2):.3f}", "-2.000, 0.000", f"2.000, {math.sqrt(2):.3f}",
                   "0.500, 0.000"]


@pytest.mark.parametrize("offset", [0.0, 2e-3, -2e-3])
def test_control_gives_500_ua(offset):
    print(f"sweep test: control for 500 uA with a {offset * 1e3:g} mV in-phase offset")
    values = corner_parameters("tt", inphase_offset=offset)
    control = sweep.control_for_current(values)
    assert flatness.amplitude(values, 1e6, 1e3, control) == pytest.approx(500e-6, rel=1e-9)

    # a positive offset lowers the current, so it takes more control than the benches' rule
    rule = flatness.control_for(values, 500e-6)
    assert (control - rule) * offset >= 0
    assert control - rule == pytest.approx(offset / values.tap_attenuation, rel=0.05, abs=0.5e-3)


# tables

def test_markdown_table():
    text = sweep.markdown_table(["a", "b"], [[1, 2], ["x", "y"]])
    assert text.splitlines() == ["| a | b |", "|---|---|", "| 1 | 2 |", "| x | y |"]


def test_markdown_table_refuses_a_short_row():
    with pytest.raises(ValueError):
        sweep.markdown_table(["a", "b"], [[1]])


def test_sweep_frequencies_hold_the_table_frequencies():
    frequencies = sweep.sweep_frequencies()
    assert len(frequencies) >= 30
    assert frequencies[0] == 100e3 and frequencies[-1] == 5e6
    assert np.all(np.diff(frequencies) > 0)
    for frequency in sweep.TABLE_FREQUENCIES:
        assert frequency in frequencies


def test_commands_match_the_makefile():
    text = re.sub(r"\s*\\\n\s*", " ", (Path(__file__).resolve().parents[1] / "Makefile").read_text())
    assert sweep.NOMINAL_COMMAND.format(corner="$$corner", folder="build") in text
    assert sweep.SAMPLED_COMMAND.format(corner="$$corner", folder="build", samples="$(SIGMA_SAMPLES)",
                                        jobs="$(SIGMA_JOBS)") in text
    assert f"SIGMA_SAMPLES := {sweep.SAMPLES}" in text
    assert f"MODEL_CORNERS := {' '.join(sweep.CORNERS)}" in text


# parameter files

def test_missing_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="cannot read"):
        sweep.read(tmp_path / "absent.json", "tt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(parameters.ParameterError):
        sweep.read(path, "tt")


def test_file_of_another_corner_fails(tmp_path):
    path = tmp_path / "parameters.json"
    write_parameters(path, corner_parameters("ss_cold"))
    with pytest.raises(parameters.ParameterError, match="not tt"):
        sweep.read(path, "tt")


# whole subcommands

def test_frequency_table(tmp_path):
    print("sweep test: frequency sweep on a made-up folder")
    folder = build_folder(tmp_path, samples=0)
    assert sweep.main(["frequency", "--folder", str(folder), "--doc", str(tmp_path / "doc")]) == 0
    text = (tmp_path / "doc" / "sweep_frequency.md").read_text()
    lines = text.splitlines()
    assert lines[0] == "# Model frequency sweep"
    assert "`make sweep-frequency` (mysdra/model/sweep.py)" in lines[2]
    commit, changed = sweep.source_commit()
    assert re.fullmatch(r"[0-9a-f]{12}", commit)
    assert lines[3].startswith(f"It was made from commit {commit}")
    assert ("with local changes" in lines[3]) == changed
    assert sweep.NOMINAL_COMMAND.format(corner="ss_cold", folder=folder) in text
    assert "Failed" not in text

    # the table against the model itself
    ss_cold = corner_parameters("ss_cold")
    control = flatness.control_for(ss_cold, 500e-6)
    row = row_of(text, "ss_cold", "2 MHz")
    assert float(row[2]) == pytest.approx(flatness.amplitude(ss_cold, 2e6, 1e3, control) * 1e6, abs=0.01)
    assert float(row[3]) == pytest.approx(delay.closed_loop_delay(ss_cold, 2e6, 1e3), abs=1e-3)
    assert float(row[4]) == pytest.approx(delay.test_mode_delay(ss_cold, 2e6, 1e3), abs=1e-3)
    assert float(row[6]) == pytest.approx(noise.output_noise(ss_cold, 2e6) * 1e12, abs=0.1)
    amplitudes = [flatness.amplitude(ss_cold, frequency, 1e3, control) for frequency in sweep.sweep_frequencies()]
    summary = text.split("The flatness is")[1]
    assert float(row_of(summary, "ss_cold")[2]) == pytest.approx(flatness.spread_pct(amplitudes), abs=1e-3)
    assert (tmp_path / "doc" / "figures" / "sweep_frequency.png").stat().st_size < 100_000


def test_load_table(tmp_path):
    folder = build_folder(tmp_path, samples=0)
    assert sweep.main(["load", "--folder", str(folder), "--doc", str(tmp_path / "doc")]) == 0
    text = (tmp_path / "doc" / "sweep_load.md").read_text()
    amplitudes, delays = flatness.load_sweep(corner_parameters("ff_hot"), 5e6, [100.0])
    row = row_of(text, "ff_hot", "100")
    assert float(row[4]) == pytest.approx(amplitudes[0] * 1e6, abs=0.01)
    assert float(row[5]) == pytest.approx(delays[0], abs=1e-3)


@pytest.mark.parametrize("command", ["frequency", "load", "sigma"])
def test_missing_corner_fails_after_writing(tmp_path, command):
    print(f"sweep test: {command} with ff_hot missing")
    folder = build_folder(tmp_path, samples=2, skip={("ff_hot", 0)})
    doc = tmp_path / "doc"
    assert sweep.main([command, "--folder", str(folder), "--doc", str(doc), "--samples", "2"]) == 1
    name = {"frequency": "sweep_frequency", "load": "sweep_load", "sigma": "sigma"}[command]
    text = (doc / f"{name}.md").read_text()
    assert "## Failed" in text
    assert "ff_hot" in text.split("## Failed")[1]
    assert (doc / "figures" / f"{name}.png").exists()


def test_garbled_sample_fails(tmp_path):
    folder = build_folder(tmp_path, samples=3)
    sweep.sample_path(folder, "tt", 2).write_text("not json")
    assert sweep.main(["sigma", "--folder", str(folder), "--doc", str(tmp_path / "doc"), "--samples", "3"]) == 1
    text = (tmp_path / "doc" / "sigma.md").read_text()
    assert "tt sample 2" in text.split("## Failed")[1]


def test_sigma_table(tmp_path):
    print("sweep test: sigma run on a made-up folder")
    folder = build_folder(tmp_path, samples=3)
    assert sweep.main(["sigma", "--folder", str(folder), "--doc", str(tmp_path / "doc"), "--samples", "3"]) == 0
    text = (tmp_path / "doc" / "sigma.md").read_text()
    assert "Failed" not in text

    # delays of the three samples at tt
    delays = [delay.closed_loop_delay(corner_parameters("tt", quadrature_offset=0.2e-3 * (sample - 2)), 2e6, 1e3)
              for sample in (1, 2, 3)]
    closed_loop = text.split("## Closed-loop delay")[1].split("##")[0]
    row = row_of(closed_loop, "tt")
    assert float(row[2]) == pytest.approx(np.mean(delays), abs=1e-3)
    assert float(row[3]) == pytest.approx(np.std(delays, ddof=1), abs=1e-3)
    assert float(row[5]) == pytest.approx(min(delays), abs=1e-3)
    assert float(row[6]) == pytest.approx(max(delays), abs=1e-3)

    # control fixed at tt, so ss_cold's larger sense resistor gives less current
    control = sweep.control_for_current(corner_parameters("tt"))
    expected = flatness.amplitude(corner_parameters("ss_cold"), 1e6, 1e3, control) * 1e6
    assert expected < 480
    spread = text.split("## Untrimmed amplitude")[1]
    least = row_of(spread, "nominal corners")[4]
    assert least == f"{expected:.1f} ({100 * (expected - 500) / 500:.2f}%)"


# commit named by each generated file

def test_commit_text_names_local_changes():
    assert sweep.commit_text(("0123456789ab", False)) == "commit 0123456789ab"
    assert sweep.commit_text(("0123456789ab", True)).startswith("commit 0123456789ab with local changes")


def test_no_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(sweep.CommitError, match="rev-parse"):
        sweep.source_commit(tmp_path)


@pytest.mark.parametrize("command", ["frequency", "load", "sigma"])
def test_every_document_names_its_commit(tmp_path, command):
    folder = build_folder(tmp_path, samples=2)
    doc = tmp_path / "doc"
    assert sweep.main([command, "--folder", str(folder), "--doc", str(doc), "--samples", "2"]) == 0
    name = {"frequency": "sweep_frequency", "load": "sweep_load", "sigma": "sigma"}[command]
    commit, _ = sweep.source_commit()
    assert f"It was made from commit {commit}" in (doc / f"{name}.md").read_text()
