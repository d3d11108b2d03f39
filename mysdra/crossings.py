"""Crossings table

Reads the block, stability and drive bench logs that `make crossings` leaves in a folder,
BENCH.CORNER.log each, and writes their main figures as the table of
doc/crossings.md, between its two marker lines. A run that signoff reports as
failed fills its column with "failed", and the command then writes the table and
exits 1. A missing log or figure, or a line it cannot read, stops it at once.
"""
import argparse
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_passive_low", "ff_hot_4v5", "ff_hot_passive_high",
           "ff_cold_5v5", "ss_cold_5v5"]
LOCK_CORNERS = CORNERS[:3]
FIGURES = {
    "chop": ["edge_ns", "clock_delay_ns"],
    "lpf": ["pole_khz"],
    "bias": ["ib_min_ua", "vcm_error_mv", "idd_ua"],
    "tmux": ["decode_ok", "tap_ratio"],
    "tbuf": ["tbuf_margin_deg", "follower_error_mv"],
    "dda": ["dc_gain_db", "unity_khz", "cmfb_margin_deg", "cm_settle_us", "cm_op_mv"],
    "mult": ["gm_ua_per_v2", "iq_ua", "thd_dbc", "lin_err_pct"],
    "iamp": ["zout_kohm", "phase_2m_deg", "thd_dbc", "iin_low_v", "cm_error_mv"],
    "cmfb": ["cmfb_margin_deg", "cm_dc_mv", "cm_2f_mv"],
    "servo": ["dc_run_ua", "crossover_khz", "margin_deg", "second_dbc", "third_dbc", "servo_noise_pa"],
    "guard": ["limit_ratio", "limit_low_ratio", "release_us"],
    "stability": ["cmfb_margin_deg", "dda_cm_margin_deg", "fvf_margin_deg", "tbuf_margin_deg",
                  "servo_crossover_khz", "servo_margin_deg", "margin_deg"],
    "drive": ["iout_ua", "thd_dbc", "settle_us", "startup_peak_pct", "overshoot_pct", "idd_ma", "dc_peak_ua", "dc_within_us", "started"],
}
BEGIN = "<!-- crossings table, written by make crossings -->"
END = "<!-- end of crossings table -->"


class CrossingsError(Exception):
    pass


class RunFailed(CrossingsError):
    """signoff printed the bench's failure instead of its figures."""


# how signoff reports a run that gave no figures
FAILURE_STARTS = ("ngspice: ", "the post of bench ")


def figures(text, bench, corner):
    """The name=value figures of the line 'BENCH CORNER: ...' in a log."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossingsError(f"{bench} at {corner}: expected one figure line, found {len(lines)}")
    if lines[0].startswith(FAILURE_STARTS):
        raise RunFailed(f"{bench} at {corner}: {lines[0]}")
    values = {}
    for item in lines[0].split(", "):
        name, separator, value = item.partition("=")
        if not separator:
            raise CrossingsError(f"{bench} at {corner}: cannot read '{item}'")
        try:
            values[name] = float(value)
        except ValueError:
            raise CrossingsError(f"{bench} at {corner}: {name} is not one number: '{value}'") from None
    return values


def read(folder, bench, corner):
    path = os.path.join(folder, f"{bench}.{corner}.log")
    if not os.path.isfile(path):
        raise CrossingsError(f"{bench} at {corner}: no log {path}")
    with open(path) as handle:
        return figures(handle.read(), bench, corner)


def table(folder):
    """The table's text and the runs that failed, as (text, failures)."""
    rows = ["| bench | figure | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    failures = []
    for bench, names in FIGURES.items():
        runs = {}
        for corner in CORNERS:
            if bench == "drive" and corner in LOCK_CORNERS:
                continue
            try:
                runs[corner] = read(folder, bench, corner)
            except RunFailed as failure:
                failures.append(str(failure))
                runs[corner] = None
        for name in names:
            cells = []
            for corner in CORNERS:
                if corner not in runs:
                    cells.append("")
                    continue
                if runs[corner] is None:
                    cells.append("failed")
                    continue
                if name not in runs[corner]:
                    raise CrossingsError(f"{bench} at {corner}: no figure {name}")
                cells.append(f"{runs[corner][name]:.4g}")
            rows.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(rows), failures


def replace_table(document, text):
    pattern = re.compile(re.escape(BEGIN) + r"\n.*?" + re.escape(END), re.S)
    if len(pattern.findall(document)) != 1:
        raise CrossingsError("the document needs exactly one pair of crossings table markers")
    return pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", document)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--document", default="doc/crossings.md")
    arguments = parser.parse_args(argv)
    try:
        text, failures = table(arguments.folder)
        with open(arguments.document) as handle:
            document = replace_table(handle.read(), text)
    except (CrossingsError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    with open(arguments.document, "w") as handle:
        handle.write(document)
    print(f"crossings: wrote the table of {arguments.document}", flush=True)
    for failure in failures:
        print(f"crossings: failed run, {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
