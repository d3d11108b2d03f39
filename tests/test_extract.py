"""Tests of the model's block-run reader"""
import pytest

from mysdra.model import extract


def test_figures_are_read_by_name():
    text = "envelope: done\nfilter_pole = 42032\nedge_delay = -3.2e-10\nq_0 = 1 from=2e-6\n"
    figures = extract.parse_figures(text)
    assert figures == {"filter_pole": 42032.0, "edge_delay": -3.2e-10}


def test_the_last_value_of_a_name_counts():
    assert extract.parse_figures("gain = 1\ngain = 2\n")["gain"] == 2.0


def test_a_garbled_figure_is_missing():
    figures = extract.parse_figures("pin_capacitance = \"-2.8E-08\nside = abc\n")
    with pytest.raises(extract.RunError, match="pin_capacitance"):
        extract.require(figures, ["pin_capacitance"], "deck")


def test_a_missing_figure_fails_and_a_present_one_passes():
    figures = {"a": 1.0, "b": float("nan")}
    assert extract.require(figures, ["a"], "deck") == figures
    with pytest.raises(extract.RunError, match="b"):
        extract.require(figures, ["a", "b"], "deck")
    with pytest.raises(extract.RunError, match="c"):
        extract.require(figures, ["c"], "deck")


def test_assembly_inlines_the_top_level_and_drops_leaf_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include circuits/mysdra.spice\n.include circuits/dda.spice\n"
                    ".include benches/stimulus.spice\n.end\n")
    text = extract.assemble(deck, "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert ".subckt mysdra" in text
    assert "circuits/dda.spice" not in text and ".include dda.spice" not in text
    assert f".include {extract.ROOT / 'benches/stimulus.spice'}" in lines


def test_assembly_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include benches/nothing_here.spice\n")
    with pytest.raises(extract.RunError, match="nothing_here"):
        extract.assemble(deck, "h", "n")


def test_outside_signoff_the_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(extract.RunError, match="SIGNOFF_HEADER"):
        extract.environment()
