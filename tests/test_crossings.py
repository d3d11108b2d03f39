"""Crossings table tests"""
import pytest

from mysdra import crossings


def write_logs(folder, skip=None):
    for bench, names in crossings.FIGURES.items():
        for number, corner in enumerate(crossings.CORNERS):
            if bench == "drive" and corner in crossings.LOCK_CORNERS:
                continue
            if (bench, corner) == skip:
                continue
            items = ", ".join(f"{name}={number + 0.5}" for name in names)
            (folder / f"{bench}.{corner}.log").write_text(f"== run\n{bench} {corner}: extra=1, {items}\nNot a sign-off.\n")


def test_figures_reads_the_bench_line():
    text = "noise\nlpf ss_cold: dc_gain=1, pole_khz=51.5\nlpf tt: pole_khz=55\n"
    assert crossings.figures(text, "lpf", "ss_cold") == {"dc_gain": 1.0, "pole_khz": 51.5}


def test_figures_rejects_a_sampled_range():
    with pytest.raises(crossings.CrossingsError):
        crossings.figures("lpf tt: pole_khz=50..55(sigma 1)\n", "lpf", "tt")


def test_table_puts_each_corner_in_its_column(tmp_path):
    write_logs(tmp_path)
    text, failures = crossings.table(tmp_path)
    rows = text.splitlines()
    assert failures == []
    lpf = next(row for row in rows if row.startswith("| lpf | pole_khz"))
    assert lpf == "| lpf | pole_khz | 0.5 | 1.5 | 2.5 | 3.5 | 4.5 | 5.5 | 6.5 | 7.5 |"
    drive = next(row for row in rows if row.startswith("| drive | iout_ua"))
    assert drive == "| drive | iout_ua |  |  |  | 3.5 | 4.5 | 5.5 | 6.5 | 7.5 |"


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path, skip=("dda", "ff_hot_4v5"))
    with pytest.raises(crossings.CrossingsError, match="dda at ff_hot_4v5"):
        crossings.table(tmp_path)


def test_main_replaces_only_the_marked_table(tmp_path):
    write_logs(tmp_path)
    document = tmp_path / "crossings.md"
    document.write_text(f"# Crossings\n\n{crossings.BEGIN}\nstale table\n{crossings.END}\n\nFindings.\n")
    assert crossings.main([str(tmp_path), "--document", str(document)]) == 0
    text = document.read_text()
    assert "stale table" not in text and text.endswith("Findings.\n") and "| cmfb | cm_2f_mv |" in text


def test_main_fails_without_markers(tmp_path):
    write_logs(tmp_path)
    document = tmp_path / "crossings.md"
    document.write_text("# Crossings\n")
    assert crossings.main([str(tmp_path), "--document", str(document)]) == 1


def test_failed_run_fills_its_column_and_fails_main(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "drive.ff_hot_passive_high.log").write_text(
        "drive ff_hot_passive_high: the post of bench drive exited with 1: error: not settled; see x\n")
    text, failures = crossings.table(tmp_path)
    settle = next(row for row in text.splitlines() if row.startswith("| drive | settle_us"))
    assert settle == "| drive | settle_us |  |  |  | 3.5 | 4.5 | failed | 6.5 | 7.5 |"
    assert len(failures) == 1 and "drive at ff_hot_passive_high" in failures[0]
    document = tmp_path / "crossings.md"
    document.write_text(f"{crossings.BEGIN}\nstale\n{crossings.END}\n")
    assert crossings.main([str(tmp_path), "--document", str(document)]) == 1
    assert "| failed |" in document.read_text()


def test_unknown_line_still_stops_the_table(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "dda.tt.log").write_text("dda tt: something went wrong\n")
    with pytest.raises(crossings.CrossingsError, match="cannot read"):
        crossings.table(tmp_path)
